* integrator1: first integrator's capacitors and switches around OTA1
.subckt integrator1 vdd vss inp inn vrefp vrefn vcmi xp xn outp outn s1 s1d s1db s2 s2d s2db
+ dacp dacpb dacn dacnb cal ota_reset int_reset

* The drawn array also holds a ring of 30 dummy units with both plates on vss, which LVS drops.

* Cs1 = 4 pF per side, sampled kT/C of 3 uVrms in band; four 1 pF units
XCs1p1 sp bp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; 1 pF unit, top plate on the summing side
XCs1p2 sp bp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCs1p3 sp bp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCs1p4 sp bp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCs1n1 sn bn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCs1n2 sn bn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCs1n3 sn bn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCs1n4 sn bn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Cf1 = 16 pF per side, a1 = b1 = Cs1/Cf1 = 0.25
XCf1p1 fp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1p2 fp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1p3 fp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1p4 fp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1p5 fp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1p6 fp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1p7 fp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1p8 fp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1p9 fp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1p10 fp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1p11 fp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1p12 fp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1p13 fp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1p14 fp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1p15 fp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1p16 fp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1n1 fn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1n2 fn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1n3 fn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1n4 fn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1n5 fn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1n6 fn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1n7 fn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1n8 fn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1n9 fn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1n10 fn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1n11 fn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1n12 fn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1n13 fn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1n14 fn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1n15 fn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf1n16 fn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* sampling, phase 1: summing-side plate to VCMI, then the input plate opens (s1d)
XM1p sp s1 vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.45 V node, small injection
XM1n sn s1 vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2p bp s1d inp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; input plate, 0.54 to 1.26 V
XM3p bp s1db inp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; PMOS twice NMOS for mid-rail
XM2n bn s1d inn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM3n bn s1db inn vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* integration, phase 2: Cs1p feeds the inverting input xn, so Cf1p closes on outp
XM4p sp s2 xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4n sn s2 xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DAC: bit 1 puts VREFP on the p plate and VREFN on the n plate
XM5p bp dacpb vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1.35 V, PMOS alone
XM6p bp dacn vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.45 V, NMOS alone
XM5n bn dacnb vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6n bn dacp vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cf1 disconnect at the summing node, open in calibration
XM7p fp calb xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; in the loop, low resistance
XM7n fn calb xp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* calibration short of both inputs to VCMI
XM8p xp cal vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8n xn cal vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset: Cf1 summing plates to VCMI
XM9p fp int_reset vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9n fn int_reset vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset: outputs shorted together, by ota_reset in calibration or int_reset at restart. A short to
* VCMO would let the OTA's common-mode current drag the high-impedance divider, so the CMFB holds
* the common mode instead.
XM10 outp ota_reset outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, it is off while amplifying
XM11 outp ota_resetb outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12 outp int_reset outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 outp int_resetb outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control complements
XM14 calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XM15 calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM16 ota_resetb ota_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM17 ota_resetb ota_reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM18 int_resetb int_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM19 int_resetb int_reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends integrator1
