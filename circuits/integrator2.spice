* integrator2: second integrator's capacitors and switches around OTA2
.subckt integrator2 vdd vss inp inn vrefp vrefn vcmi vcmo xp xn outp outn s1 s1d s1db s2 s2d s2db
+ dacp dacpb dacn dacnb int_reset

* Cs2 = 0.5 pF (a2 = 0.5), Cd2 = 0.25 pF (b2 = 0.25), Cf2 = 1 pF per side
XCs2p sp bp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF
XCs2n sn bn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCd2p sp dp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; 0.25 pF, own DAC capacitor
XCd2n sn dn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCf2p xn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; 1 pF
XCf2n xp outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* phase 1: summing-side plates to VCMI, OTA1's output on Cs2, Cd2 plates shorted
XM1p sp s1 vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.45 V node
XM1n sn s1 vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2p bp s1d inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; OTA1 output, 0.5 to 1.3 V
XM3p bp s1db inp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2n bn s1d inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3n bn s1db inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 dp s1d dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; Cd2 plates near 0.9 V
XM5 dp s1db dn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 2: Cs2p and Cd2p into the inverting input xn; Cs2 input plates to VCMO
XM6p sp s2 xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6n sn s2 xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7p bp s2d vcmo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no common-mode charge into OTA2
XM8p bp s2db vcmo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7n bn s2d vcmo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8n bn s2db vcmo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DAC, phase 2: bit 1 puts VREFP on dp and VREFN on dn
XM9p dp dacpb vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10p dp dacn vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XM9n dn dacnb vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10n dn dacp vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* reset at restart: summing nodes to VCMI, outputs shorted together (the CMFB holds their common mode)
XM11p xp int_reset vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11n xn int_reset vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 outp int_reset outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 outp int_resetb outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM14 int_resetb int_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
XM15 int_resetb int_reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* estimated wire loads and MIM bottom plates
Cwsp sp vss 15f
Cwsn sn vss 15f
Cwbp bp vss 25f
Cwbn bn vss 25f
Cwdp dp vss 15f
Cwdn dn vss 15f
Cwxp xp vss 10f
Cwxn xn vss 10f
Cwop outp vss 40f
Cwon outn vss 40f
.ends integrator2
