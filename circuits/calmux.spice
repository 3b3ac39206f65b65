* calmux: comparator input select, OTA1 while cal is high and OTA2 otherwise
.subckt calmux vdd vss cal ota1p ota1n ota2p ota2n cmpp cmpn

* cal complement
XMcalbp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMcalbn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* OTA1 path, on in calibration
XM1pn ota1p cal cmpp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size for little charge injection
XM1pp ota1p calb cmpp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size for little charge injection
XM1nn ota1n cal cmpn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size for little charge injection
XM1np ota1n calb cmpn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size for little charge injection

* OTA2 path, on in conversion
XM2pn ota2p calb cmpp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches the OTA1 path
XM2pp ota2p cal cmpp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches the OTA1 path
XM2nn ota2n calb cmpn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches the OTA1 path
XM2np ota2n cal cmpn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches the OTA1 path

.ends calmux
