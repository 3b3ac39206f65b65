* ota2: quarter-current folded-cascode OTA with switched-capacitor CMFB
.subckt ota2 vdd vss inp inn outp outn vcmo vbn vbnc vbp vbpc phi1 phi2

* input pair in its own well, each side in four units of a common-centroid row (ABBABAAB)
* between two dummies
XM1_1 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=25 l=1 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 ; 100 wide in all, for weak inversion, area for offset and flicker
XM1_2 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=25 l=1 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 ; unit 2 of 4
XM1_3 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=25 l=1 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 ; unit 3 of 4
XM1_4 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=25 l=1 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 ; unit 4 of 4
XM2_1 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=25 l=1 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 ; matches XM1
XM2_2 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=25 l=1 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 ; unit 2 of 4
XM2_3 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=25 l=1 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 ; unit 3 of 4
XM2_4 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=25 l=1 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 ; unit 4 of 4

XMD1 tail tail tail tail sky130_fd_pr__pfet_01v8 w=25 l=1 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 ; a pair unit, off, at the row's left end so that both end units see a neighbour
XMD2 tail tail tail tail sky130_fd_pr__pfet_01v8 w=25 l=1 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 ; a pair unit at the right end

* tail, driven by the CMFB
XM3 tail cmc vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 nf=6 ad=7.25 as=9.6667 pd=51.74 ps=68.9867 ; 6 uA at the vbp density, so cmc settles near vbp

* folding current sources
XM4 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=16 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 6 uA, long for low flicker and low gm
XM5 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=16 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches XM4

* cascodes
XM6 outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; wide for low saturation voltage at the bottom of the swing
XM7 outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches XM6
XM8 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wide for low saturation voltage at the top of the swing
XM9 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches XM8

* output current sources
XM10 topp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=4 nf=3 ad=4.8333 as=4.8333 pd=34.4933 ps=34.4933 ; 3 uA, long for low flicker
XM11 topn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=4 nf=3 ad=4.8333 as=4.8333 pd=34.4933 ps=34.4933 ; matches XM10

* output load for the holding and calibration phases
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; sets the loop bandwidth when the integrator load is light
XC2 outn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; matches XC1

* CMFB clock complements
XM12 phi1b phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load
XM13 phi1b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, light load
XM14 phi2b phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load
XM15 phi2b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, light load

* CMFB sense capacitors
XC3 outp cmc sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; small against the load
XC4 outn cmc sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; matches XC3

* CMFB refresh capacitors, charged to vcmo - vbp in phase 1
XC5 rfpt rfpb sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; twice XC3, for a fast refresh at start-up
XC6 rfnt rfnb sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; matches XC5

* CMFB switches
* The output-side switches pass mid-rail, where a minimum gate is nearly off at ss_cold.
XM16 rfpt phi1 vcmo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide, mid-rail signal at low supply
XM17 rfpt phi1b vcmo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide, mid-rail signal at low supply
XM18 rfpb phi1 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, keeps charge injection on cmc small
XM19 rfpb phi1b vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, keeps charge injection on cmc small
XM20 rfnt phi1 vcmo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide, mid-rail signal at low supply
XM21 rfnt phi1b vcmo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide, mid-rail signal at low supply
XM22 rfnb phi1 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, keeps charge injection on cmc small
XM23 rfnb phi1b vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, keeps charge injection on cmc small
XM24 rfpt phi2 outp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide, mid-rail signal at low supply
XM25 rfpt phi2b outp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide, mid-rail signal at low supply
XM26 rfpb phi2 cmc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, keeps charge injection on cmc small
XM27 rfpb phi2b cmc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, keeps charge injection on cmc small
XM28 rfnt phi2 outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide, mid-rail signal at low supply
XM29 rfnt phi2b outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide, mid-rail signal at low supply
XM30 rfnb phi2 cmc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, keeps charge injection on cmc small
XM31 rfnb phi2b cmc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, keeps charge injection on cmc small

.ends ota2
