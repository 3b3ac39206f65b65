* clockgen: non-overlapping phases, delayed phases, DAC gating, comparator strobe and chopper
.subckt clockgen vdd vss clk bit cal strobe_en phi1 phi2 s1 s1d s1db s2 s2d s2db
+ dacp dacpb dacn dacnb strobe chop cal_done cha chb

* clock input, squared before it reaches the gates
XMclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; light load on the bench clock
XMclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light load on the bench clock
XMclkdp clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives the s2 and strobe gates
XMclkdn clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; drives the s2 and strobe gates

* phase 1 delay node, fast fall and slow rise
* The rise waits until s2d has fallen. This interlock keeps s1 from overlapping s2d.
XMd1p1 d1mid clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up sets the non-overlap delay
XMd1p2 d1 s2d d1mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up sets the non-overlap delay
XMd1n1 d1 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; ends phase 1 quickly
XMd1n2 d1 s2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds phase 1 off while s2d is high
XCd1 d1 vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 ; delay capacitor

* phase 2 delay node
XMd2p1 d2mid clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up sets the non-overlap delay
XMd2p2 d2 s1d d2mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up sets the non-overlap delay
XMd2n1 d2 clkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; ends phase 2 quickly
XMd2n2 d2 s1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds phase 2 off while s1d is high
XCd2 d2 vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 ; delay capacitor

* squaring inverters
XMa1p a1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the phi1 and s1 gates
XMa1n a1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives the phi1 and s1 gates
XMa2p a2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the phi2 and s2 gates
XMa2n a2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives the phi2 and s2 gates

* CMFB phases, free running
XMphi1p phi1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 50 fF load
XMphi1n phi1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; 50 fF load
XMphi2p phi2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 50 fF load
XMphi2n phi2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; 50 fF load

* integrator phases, held low by cal
* s2 also takes the clock because cal may be released late in the clock edge, which would
* otherwise leave a runt on s2.
XMs1p1 s1mid cal vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; two in series, 150 fF load
XMs1p2 s1 a1 s1mid vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; two in series, 150 fF load
XMs1n1 s1 a1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 150 fF load
XMs1n2 s1 cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 150 fF load
XMs2p1 s2mid1 clkd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; three in series, 150 fF load
XMs2p2 s2mid2 cal s2mid1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; three in series, 150 fF load
XMs2p3 s2 a2 s2mid2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; three in series, 150 fF load
XMs2n1 s2 a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 150 fF load
XMs2n2 s2 cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 150 fF load
XMs2n3 s2 clkd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 150 fF load

* delayed phases, falling edge held back by a slow-rise stage
XMe1p e1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up sets the s1 to s1d delay
XMe1n e1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; s1d follows a rising s1 quickly
XCe1 e1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; delay capacitor
XMf1p f1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; squares the slow edge
XMf1n f1 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; squares the slow edge
XMs1dbp s1db f1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 150 fF load
XMs1dbn s1db f1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 150 fF load
XMs1dp s1d s1db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 150 fF load
XMs1dn s1d s1db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 150 fF load
XMe2p e2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up sets the s2 to s2d delay
XMe2n e2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; s2d follows a rising s2 quickly
XCe2 e2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; delay capacitor
XMf2p f2 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; squares the slow edge
XMf2n f2 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; squares the slow edge
XMs2dbp s2db f2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 150 fF load
XMs2dbn s2db f2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 150 fF load
XMs2dp s2d s2db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 150 fF load
XMs2dn s2d s2db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 150 fF load

* comparator strobe, a pulse from the falling clock edge until phase 2 starts
* The pulse is keyed to clkd and not to s1, because cal holds s1 low through the whole search,
* and it ends when the free-running phi2 rises, so the StrongARM is in precharge before either
* integrator moves. The SR latch alone holds the bit through phase 2.

* phi2 is squared again before it ends the pulse. A slow strobe fall leaves the StrongARM's tail
* on while its precharge devices open, and the losing side then pulls the winner over.
XMstopbp stopb phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; light load on phi2
XMstopbn stopb phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light load on phi2
XMstopp stop stopb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sharp edge into the stack
XMstopn stop stopb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sharp edge into the stack

* The stack has stop next to the output and strobe_en next to vdd. Charge stored between the
* devices then cannot reach strobe when strobe_en rises.
XMenbp enb strobe_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMenbn enb strobe_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMstbp1 stb1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series, comparator clock load
XMstbp2 stb2 clkd stb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series, comparator clock load
XMstbp3 strobe stop stb2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series, comparator clock load
XMstbn1 strobe clkd vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; resets the comparator quickly
XMstbn2 strobe stop vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ends the pulse in well under a nanosecond
XMstbn3 strobe enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* DAC phases, s2d gated by the decision
XMbitp bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMbitn bitb bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMdpbp1 dacpb s2d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 150 fF load
XMdpbp2 dacpb bit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 150 fF load
XMdpbn1 dacpb s2d dpb1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series, 150 fF load
XMdpbn2 dpb1 bit vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series, 150 fF load
XMdpp dacp dacpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 150 fF load
XMdpn dacp dacpb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 150 fF load
XMdnbp1 dacnb s2d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 150 fF load
XMdnbp2 dacnb bitb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 150 fF load
XMdnbn1 dacnb s2d dnb1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series, 150 fF load
XMdnbn2 dnb1 bitb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series, 150 fF load
XMdnp dacn dacnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 150 fF load
XMdnn dacn dacnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 150 fF load

* chopper clock: a divide by two that advances on the falling edge of phi2, which ends phase 2,
* so the chopper changes state in the gap before phase 1 starts and holds through the clock.
* It is reset to state A (chq low) whenever chop or cal_done is low. cal_done is low whenever
* cal is high, so calibration runs in state A and chop low always leaves the calibrated state.
* The reset is asserted at once but released only while phi1 is high: cal_done rises just
* after the clock edge, together with phi2's fall, and a release there would race the divider.
XMchrnp1 runb chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND of chop and cal_done
XMchrnp2 runb cal_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND
XMchrnn1 runb chop rn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND, two in series
XMchrnn2 rn1 cal_done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND, two in series
XMchrip run runb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; run request
XMchrin run runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; run request
XMchp1p p1b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; local complement of phi1
XMchp1n p1b phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; local complement of phi1

* release latch, open while phi1 is high
XMchl1n la phi1 run vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; input gate
XMchl1p la p1b run vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; input gate
XMchl2p lb la vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; latch inverter
XMchl2n lb la vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; latch inverter
XMchl3p lf lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; latch inverter
XMchl3n lf lb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; latch inverter
XMchl4n la p1b lf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback gate, closed while phi1 is low
XMchl4p la phi1 lf vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; feedback gate

* reset, high unless chop, cal_done and the latched release are all high
XMchrsp1 chrst chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND of three
XMchrsp2 chrst cal_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND of three
XMchrsp3 chrst lf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND of three
XMchrsn1 chrst chop rs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND, three in series
XMchrsn2 rs1 cal_done rs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND, three in series
XMchrsn3 rs2 lf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND, three in series
XMchgp chgo chrst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; run signal for the master
XMchgn chgo chrst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; run signal for the master
XMchckp p2b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; local complement of phi2 for the transmission gates
XMchckn p2b phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; local complement of phi2

* master: follows D = not chq while phi2 is high, holds from its fall. The reset sets mb high,
* so that the open slave already holds state A when the reset is released in phase 1.
XMcht1n ma phi2 chqb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; input gate, open while phi2 is high
XMcht1p ma p2b chqb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; input gate
XMchm1p1 mb ma vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND of ma and the run signal
XMchm1p2 mb chgo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND, reset sets mb
XMchm1n1 mb ma mn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND, two in series
XMchm1n2 mn1 chgo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND, two in series
XMchm2p mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; feedback inverter
XMchm2n mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback inverter
XMcht2n ma p2b mf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback gate, closed while phi2 is low
XMcht2p ma phi2 mf vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; feedback gate

* slave clock: high from the fall of phi2 until the clock falls. The slave then closes at the
* falling clock edge, one non-overlap delay before phi2 rises and opens the master, so the two
* latches are never open together (with the slave on phi2 alone, a slow phi2 rise at ss_cold
* opened both at once and the divider toggled a second time within the clock).
XMsckp1 sckm phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; NOR of phi2 and clkb, two in series
XMsckp2 sck clkb sckm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; NOR, two in series
XMsckn1 sck phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NOR, phi2 closes the slave at once
XMsckn2 sck clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NOR, the falling clock closes the slave
XMsckbp sckb sck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; complement for the transmission gates
XMsckbn sckb sck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; complement for the transmission gates

* slave: takes mb while sck is high, so chq = D from the falling edge of phi2
XMcht3n sa sck mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; input gate, open while sck is high
XMcht3p sa sckb mb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; input gate
XMchs1p1 sn1 sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NOR of sa and the reset, two in series
XMchs1p2 chq chrst sn1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NOR
XMchs1n1 chq sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NOR
XMchs1n2 chq chrst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NOR, reset clears chq: state A
XMchs2p chqb chq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; feedback inverter, and D of the master
XMchs2n chqb chq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback inverter
XMcht4n sa sckb chqb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback gate, closed while sck is low
XMcht4p sa sck chqb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; feedback gate

* chopper gate drivers: chb follows chq, cha its complement, two stages each
XMchb1p chx chq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; first stage
XMchb1n chx chq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; first stage
XMchb2p chb chx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives 12 um of switch gate and the wire to OTA1
XMchb2n chb chx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the switch gates
XMchb3p chy chqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; first stage
XMchb3n chy chqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; first stage
XMchb4p cha chy vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives 12 um of switch gate and the wire to OTA1
XMchb4n cha chy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the switch gates

.ends clockgen
