* bias: cascode current references for ota1 and ota2, and the output common-mode voltage
.subckt bias vdd vss iref vbn vbnc vbp vbpc vcmo

* reference diode, 10 uA from the iref pin
XM1 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=83.333 l=4 nf=10 ad=12.0833 as=14.4999 pd=86.233 ps=103.4796 ; same density and length as the OTA output sources
XR3 iref vbp vss sky130_fd_pr__res_high_po w=0.35 l=2 ; a few kohm, joins the pin to vbp and filters it

* vbn, wide-swing NMOS cascode diode
XM2 vbn iref vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 nf=6 ad=7.25 as=9.6667 pd=51.74 ps=68.9867 ; 6 uA
XM3 vbn vbnc nc vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode density, sets nc like the folding nodes
XM4 nc vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=16 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; folding source density and length

* vbnc, self-cascode stack
XM5 vbnc iref vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=4 nf=3 ad=4.8333 as=4.8333 pd=34.4933 ps=34.4933 ; 3 uA
XM6 vbnc vbnc ns vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; cascode density
XM7 ns vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sets ns, the folding node target

* vbpc, self-cascode stack
XM8 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 3 uA
XM9 vbpc vbpc ps vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; PMOS cascode density
XM10 ps vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; sets ps, the output source drain target

* vcmo divider
XR1 vdd vcmo vss sky130_fd_pr__res_high_po w=0.35 l=700 ; about 0.65 Mohm, at most 2 uA through the divider
XR2 vcmo vss vss sky130_fd_pr__res_high_po w=0.35 l=700 ; matches XR1
XC1 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; about 3 pF, holds vcmo against the CMFB refresh

.ends bias
