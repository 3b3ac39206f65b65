* ota1: folded-cascode OTA with switched-capacitor CMFB and 6-bit offset trim
.subckt ota1 vdd vss inp inn outp outn vcmo vbn vbnc vbp vbpc phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0 trim_half
+ cha chb

* input pair in its own well, each side in four units of a common-centroid row (ABBABAAB) between two dummies
XM1_1 foldn g1 tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 ; 400 wide in all, for weak inversion, area for offset and flicker
XM1_2 foldn g1 tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 ; unit 2 of 4
XM1_3 foldn g1 tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 ; unit 3 of 4
XM1_4 foldn g1 tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 ; unit 4 of 4
XM2_1 foldp g2 tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 ; matches XM1
XM2_2 foldp g2 tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 ; unit 2 of 4
XM2_3 foldp g2 tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 ; unit 3 of 4
XM2_4 foldp g2 tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 ; unit 4 of 4

XMD1 tail tail tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 ; a 100-wide pair unit, off, at the row's left end so that both end units see a neighbour
XMD2 tail tail tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 ; a 100-wide pair unit at the right end

* input chopper, between OTA1's inputs and the pair's gates; cha holds state A (the calibrated
* one), chb state B. NMOS alone: the inputs sit at VCMI = 0.45 V, where a PMOS does not conduct
* at 1.62 V.
XM70 g1 cha inp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.65 kohm at ss_cold against 0.8 allowed, so its pole with 1.2 pF of gate sits ten times above the crossover
XM71 g2 cha inn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; matches XM70
XM72 g1 chb inn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; matches XM70, state B
XM73 g2 chb inp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; matches XM70, state B

* output chopper, between the folding nodes and the cascodes' sources, so that the pair, the
* folding sources and the trim DAC are inside it and the cascodes and XM10, XM11 outside
XM74 foldp cha srcp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; under 0.5 kohm at ss_cold, small beside the cascode's 1/gm
XM75 foldn cha srcn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XM74
XM76 foldp chb srcn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XM74, state B
XM77 foldn chb srcp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XM74, state B

* tail, driven by the CMFB
XM3 tail cmc vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 nf=12 ad=14.5 as=16.9167 pd=103.48 ps=120.7267 ; 24 uA at the vbp density, short so that its gate does not swamp the CMFB sense capacitors

* folding current sources
XM4 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=77 l=16 nf=4 ad=11.165 as=16.7475 pd=78.16 ps=117.24 ; 23 uA, long for low flicker and low gm, trim DAC adds about 1 uA
XM5 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=77 l=16 nf=4 ad=11.165 as=16.7475 pd=78.16 ps=117.24 ; matches XM4

* cascodes
XM6 outp vbnc srcp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; wide for low saturation voltage at the bottom of the swing
XM7 outn vbnc srcn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches XM6
XM8 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 ; wide for low saturation voltage at the top of the swing
XM9 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 ; matches XM8

* output current sources
XM10_1 topp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=62.5 l=10 nf=5 ad=10.875 as=10.875 pd=76.74 ps=76.74 ; 12 uA at the vbp density, four units cross-coupled with those of XM11, outside the chopper: six times the area for about 0.1 mV of offset at the input
XM10_2 topp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=62.5 l=10 nf=5 ad=10.875 as=10.875 pd=76.74 ps=76.74 ; unit 2 of 4
XM10_3 topp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=62.5 l=10 nf=5 ad=10.875 as=10.875 pd=76.74 ps=76.74 ; unit 3 of 4
XM10_4 topp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=62.5 l=10 nf=5 ad=10.875 as=10.875 pd=76.74 ps=76.74 ; unit 4 of 4
XM11_1 topn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=62.5 l=10 nf=5 ad=10.875 as=10.875 pd=76.74 ps=76.74 ; matches XM10_1
XM11_2 topn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=62.5 l=10 nf=5 ad=10.875 as=10.875 pd=76.74 ps=76.74 ; unit 2 of 4
XM11_3 topn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=62.5 l=10 nf=5 ad=10.875 as=10.875 pd=76.74 ps=76.74 ; unit 3 of 4
XM11_4 topn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=62.5 l=10 nf=5 ad=10.875 as=10.875 pd=76.74 ps=76.74 ; unit 4 of 4

* output load for the holding and calibration phases
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; sets the loop bandwidth when the integrator load is light
XC2 outn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; matches XC1

* CMFB clock complements
XM12 phi1b phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load
XM13 phi1b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, light load
XM14 phi2b phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load
XM15 phi2b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, light load

* CMFB sense capacitors
XC3 outp cmc sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; small against the load
XC4 outn cmc sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; matches XC3

* CMFB refresh capacitors, charged to vcmo - vbp in phase 1
XC5 rfpt rfpb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; twice XC3, for a fast refresh at start-up
XC6 rfnt rfnb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; matches XC5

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

* trim DAC bias, about 32 nA per unit
XM32 dacb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; narrow, about 0.29 uA
XM33_1 dacb dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 1 of 9, repeated rather than multiplied so that each unit draws its own mismatch
XM33_2 dacb dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 2 of 9
XM33_3 dacb dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 3 of 9
XM33_4 dacb dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 4 of 9
XM33_5 dacb dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 5 of 9
XM33_6 dacb dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 6 of 9
XM33_7 dacb dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 7 of 9
XM33_8 dacb dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 8 of 9
XM33_9 dacb dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 9 of 9

* trim complements
XM34 trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives one switch gate
XM35 trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, drives one switch gate
XM36 trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives one switch gate
XM37 trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, drives one switch gate
XM38 trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives one switch gate
XM39 trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, drives one switch gate
XM40 trim3b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives one switch gate
XM41 trim3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, drives one switch gate
XM42 trim4b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives one switch gate
XM43 trim4b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, drives one switch gate
XM44 trim5b trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives one switch gate
XM45 trim5b trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, drives one switch gate

* trim cells, a set bit steers its current to foldn
XM46 cell0 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 unit
XM47 foldn trim0 cell0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, same switch on both folding nodes
XM48 foldp trim0b cell0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, same switch on both folding nodes
XM49_1 cell1 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 1 of 2, repeated rather than multiplied so that each unit draws its own mismatch
XM49_2 cell1 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 2 of 2
XM50 foldn trim1 cell1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, same switch on both folding nodes
XM51 foldp trim1b cell1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, same switch on both folding nodes
XM52_1 cell2 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 1 of 4, repeated rather than multiplied so that each unit draws its own mismatch
XM52_2 cell2 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 2 of 4
XM52_3 cell2 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 3 of 4
XM52_4 cell2 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 4 of 4
XM53 foldn trim2 cell2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, same switch on both folding nodes
XM54 foldp trim2b cell2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, same switch on both folding nodes
XM55_1 cell3 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 1 of 8, repeated rather than multiplied so that each unit draws its own mismatch
XM55_2 cell3 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 2 of 8
XM55_3 cell3 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 3 of 8
XM55_4 cell3 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 4 of 8
XM55_5 cell3 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 5 of 8
XM55_6 cell3 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 6 of 8
XM55_7 cell3 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 7 of 8
XM55_8 cell3 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 8 of 8
XM56 foldn trim3 cell3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, same switch on both folding nodes
XM57 foldp trim3b cell3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, same switch on both folding nodes
XM58_1 cell4 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 1 of 16, repeated rather than multiplied so that each unit draws its own mismatch
XM58_2 cell4 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 2 of 16
XM58_3 cell4 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 3 of 16
XM58_4 cell4 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 4 of 16
XM58_5 cell4 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 5 of 16
XM58_6 cell4 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 6 of 16
XM58_7 cell4 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 7 of 16
XM58_8 cell4 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 8 of 16
XM58_9 cell4 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 9 of 16
XM58_10 cell4 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 10 of 16
XM58_11 cell4 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 11 of 16
XM58_12 cell4 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 12 of 16
XM58_13 cell4 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 13 of 16
XM58_14 cell4 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 14 of 16
XM58_15 cell4 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 15 of 16
XM58_16 cell4 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 16 of 16
XM59 foldn trim4 cell4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, same switch on both folding nodes
XM60 foldp trim4b cell4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, same switch on both folding nodes
XM61_1 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 1 of 32, repeated rather than multiplied so that each unit draws its own mismatch
XM61_2 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 2 of 32
XM61_3 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 3 of 32
XM61_4 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 4 of 32
XM61_5 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 5 of 32
XM61_6 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 6 of 32
XM61_7 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 7 of 32
XM61_8 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 8 of 32
XM61_9 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 9 of 32
XM61_10 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 10 of 32
XM61_11 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 11 of 32
XM61_12 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 12 of 32
XM61_13 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 13 of 32
XM61_14 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 14 of 32
XM61_15 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 15 of 32
XM61_16 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 16 of 32
XM61_17 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 17 of 32
XM61_18 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 18 of 32
XM61_19 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 19 of 32
XM61_20 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 20 of 32
XM61_21 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 21 of 32
XM61_22 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 22 of 32
XM61_23 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 23 of 32
XM61_24 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 24 of 32
XM61_25 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 25 of 32
XM61_26 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 26 of 32
XM61_27 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 27 of 32
XM61_28 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 28 of 32
XM61_29 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 29 of 32
XM61_30 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 30 of 32
XM61_31 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 31 of 32
XM61_32 cell5 dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 32 of 32
XM62 foldn trim5 cell5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, same switch on both folding nodes
XM63 foldp trim5b cell5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, same switch on both folding nodes

* constant unit on foldp balances code 32
XM64 cellc dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one unit
XM65 foldn vss cellc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; always off, keeps foldn loading equal
XM66 foldp vdd cellc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; always on

* half unit on foldp while the search runs
* Taken off once the word is held, so the held word sits half an LSB above the tested one.
XM67 cellh dacb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one unit
XM68 foldp trim_half cellh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, on while the search runs
XM69 foldn vss cellh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; always off, keeps foldn loading equal

.ends ota1
