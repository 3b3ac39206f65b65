* ota1 loop gain: differential loop in both integrator phases, common-mode loop in every configuration

* Every configuration has its own bias and ota1, so each AC run measures all of them at once.

* The settling transient stalls under KLU at some corners, and on the nearly floating nodes of
* the trim cells that are off at ss_cold. The 1e14 ohm shunts carry under 0.02 pA.
.options sparse rshunt=1e14

.param period=3.90625u vcmi=0.45 state_b=0

Vdd vdd 0 {vdd}
Vcmi vcmi 0 {vcmi}
Vtrim5 trimhi 0 {vdd}
Vtrim0 trimlo 0 0

* chopper held in state A, or in state B with state_b = 1
Vcha cha 0 {vdd*(1-state_b)}
Vchb chb 0 {vdd*state_b}

* clocks for the settling transient, whose dc values later set each copy's phase for op and ac.
* The 20 ns edges are slower than clockgen's, because gear integration stalls on the 5 ns edges
* at ss_cold; the settled operating point does not depend on them.
Vp1hold p1hold 0 dc 0 pulse(0 {vdd} 10n 20n 20n 1.888u {period})
Vp2hold p2hold 0 dc 0 pulse(0 {vdd} 1.963u 20n 20n 1.888u {period})
Vp1int p1int 0 dc 0 pulse(0 {vdd} 10n 20n 20n 1.888u {period})
Vp2int p2int 0 dc 0 pulse(0 {vdd} 1.963u 20n 20n 1.888u {period})
Vp1cal1 p1cal1 0 dc 0 pulse(0 {vdd} 10n 20n 20n 1.888u {period})
Vp2cal1 p2cal1 0 dc 0 pulse(0 {vdd} 1.963u 20n 20n 1.888u {period})
Vp1cal2 p1cal2 0 dc 0 pulse(0 {vdd} 10n 20n 20n 1.888u {period})
Vp2cal2 p2cal2 0 dc 0 pulse(0 {vdd} 1.963u 20n 20n 1.888u {period})

* holding phase: Cf1 on the summing node, Cs2 on the outputs
Irefhold irefhold 0 10u
Crefhold irefhold 0 1p
Xbhold vdd 0 irefhold vbnhold vbnchold vbphold vbpchold vcmohold bias
Xohold vdd 0 iphold inhold ophold onhold vcmohold vbnhold vbnchold vbphold vbpchold p1hold p2hold trimhi trimlo trimlo trimlo trimlo trimlo trimlo cha chb ota1
Vxphold iphold sphold dc 0 ac 0.5
Vxnhold inhold snhold dc 0 ac -0.5
Iiphold 0 iphold dc 0 ac 0
Iinhold 0 inhold dc 0 ac 0
XCfphold onhold sphold sky130_fd_pr__cap_mim_m3_1 w=89.3 l=89.3
XCfnhold ophold snhold sky130_fd_pr__cap_mim_m3_1 w=89.3 l=89.3
XCs2phold ophold vcmi sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCs2nhold onhold vcmi sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
Cwsphold sphold 0 50f
Cwsnhold snhold 0 50f
Cwophold ophold 0 50f
Cwonhold onhold 0 50f
Icphold 0 ophold dc 0 ac 0
Icnhold 0 onhold dc 0 ac 0

* integrating phase: Cs1 joins the summing node
Irefint irefint 0 10u
Crefint irefint 0 1p
Xbint vdd 0 irefint vbnint vbncint vbpint vbpcint vcmoint bias
Xoint vdd 0 ipint inint opint onint vcmoint vbnint vbncint vbpint vbpcint p1int p2int trimhi trimlo trimlo trimlo trimlo trimlo trimlo cha chb ota1
Vxpint ipint spint dc 0 ac 0.5
Vxnint inint snint dc 0 ac -0.5
Iipint 0 ipint dc 0 ac 0
Iinint 0 inint dc 0 ac 0
XCfpint onint spint sky130_fd_pr__cap_mim_m3_1 w=89.3 l=89.3
XCfnint opint snint sky130_fd_pr__cap_mim_m3_1 w=89.3 l=89.3
XCs1pint spint vcmi sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
XCs1nint snint vcmi sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
Cwspint spint 0 50f
Cwsnint snint 0 50f
Cwopint opint 0 50f
Cwonint onint 0 50f
Icpint 0 opint dc 0 ac 0
Icnint 0 onint dc 0 ac 0

* calibration with the CMFB in phase 1: inputs at VCMI, Cf1 floating, comparator and mux load
Irefcal1 irefcal1 0 10u
Crefcal1 irefcal1 0 1p
Xbcal1 vdd 0 irefcal1 vbncal1 vbnccal1 vbpcal1 vbpccal1 vcmocal1 bias
Xocal1 vdd 0 vcmi vcmi opcal1 oncal1 vcmocal1 vbncal1 vbnccal1 vbpcal1 vbpccal1 p1cal1 p2cal1 trimhi trimlo trimlo trimlo trimlo trimlo trimlo cha chb ota1
XCfpcal1 oncal1 fpcal1 sky130_fd_pr__cap_mim_m3_1 w=89.3 l=89.3
XCfncal1 opcal1 fncal1 sky130_fd_pr__cap_mim_m3_1 w=89.3 l=89.3
Cwfpcal1 fpcal1 0 20f
Cwfncal1 fncal1 0 20f
Ccmppcal1 opcal1 0 80f
Ccmpncal1 oncal1 0 80f
Icpcal1 0 opcal1 dc 0 ac 0
Icncal1 0 oncal1 dc 0 ac 0

* calibration with the CMFB in phase 2
Irefcal2 irefcal2 0 10u
Crefcal2 irefcal2 0 1p
Xbcal2 vdd 0 irefcal2 vbncal2 vbnccal2 vbpcal2 vbpccal2 vcmocal2 bias
Xocal2 vdd 0 vcmi vcmi opcal2 oncal2 vcmocal2 vbncal2 vbnccal2 vbpcal2 vbpccal2 p1cal2 p2cal2 trimhi trimlo trimlo trimlo trimlo trimlo trimlo cha chb ota1
XCfpcal2 oncal2 fpcal2 sky130_fd_pr__cap_mim_m3_1 w=89.3 l=89.3
XCfncal2 opcal2 fncal2 sky130_fd_pr__cap_mim_m3_1 w=89.3 l=89.3
Cwfpcal2 fpcal2 0 20f
Cwfncal2 fncal2 0 20f
Ccmppcal2 opcal2 0 80f
Ccmpncal2 oncal2 0 80f
Icpcal2 0 opcal2 dc 0 ac 0
Icncal2 0 oncal2 dc 0 ac 0

* DC holds through 10 MH inductors, open well below the unity-gain frequencies. Each has
* 1 kohm in series, because gear integration stalls at the clock edges on a bare LC loop.
* The summing nodes have no DC path, so a differential servo keeps the outputs balanced.
* cmc is held at the level it settled to in the clocked transient. The weak pull toward
* the settled output common mode only keeps the op from running off on the high CM gain.
Lsphold sphold rsphold 10Meg
Rsphold rsphold hsphold 1k
Lsnhold snhold rsnhold 10Meg
Rsnhold rsnhold hsnhold 1k
Esphold hsphold 0 vol='{vcmi} - 0.5*(V(ophold)-V(onhold))'
Esnhold hsnhold 0 vol='{vcmi} + 0.5*(V(ophold)-V(onhold))'
Lspint spint rspint 10Meg
Rspint rspint hspint 1k
Lsnint snint rsnint 10Meg
Rsnint rsnint hsnint 1k
Espint hspint 0 vol='{vcmi} - 0.5*(V(opint)-V(onint))'
Esnint hsnint 0 vol='{vcmi} + 0.5*(V(opint)-V(onint))'
Lfpcal1 fpcal1 rfpcal1 10Meg
Rfpcal1 rfpcal1 vcmi 1k
Lfncal1 fncal1 rfncal1 10Meg
Rfncal1 rfncal1 vcmi 1k
Lfpcal2 fpcal2 rfpcal2 10Meg
Rfpcal2 rfpcal2 vcmi 1k
Lfncal2 fncal2 rfncal2 10Meg
Rfncal2 rfncal2 vcmi 1k

Vcmhold cmhold 0 0
Vcbhold cbhold 0 0
Vcmint cmint 0 0
Vcbint cbint 0 0
Vcmcal1 cmcal1 0 0
Vcbcal1 cbcal1 0 0
Vcmcal2 cmcal2 0 0
Vcbcal2 cbcal2 0 0
Lcmhold xohold.cmc rcmhold 10Meg
Rcmhold rcmhold hcmhold 1k
Lcmint xoint.cmc rcmint 10Meg
Rcmint rcmint hcmint 1k
Lcmcal1 xocal1.cmc rcmcal1 10Meg
Rcmcal1 rcmcal1 hcmcal1 1k
Lcmcal2 xocal2.cmc rcmcal2 10Meg
Rcmcal2 rcmcal2 hcmcal2 1k
Ecmhold hcmhold 0 vol='V(vbphold) + V(cbhold) + 0.1*((V(ophold)+V(onhold))/2 - V(vcmohold) - V(cmhold))'
Ecmint hcmint 0 vol='V(vbpint) + V(cbint) + 0.1*((V(opint)+V(onint))/2 - V(vcmoint) - V(cmint))'
Ecmcal1 hcmcal1 0 vol='V(vbpcal1) + V(cbcal1) + 0.1*((V(opcal1)+V(oncal1))/2 - V(vcmocal1) - V(cmcal1))'
Ecmcal2 hcmcal2 0 vol='V(vbpcal2) + V(cbcal2) + 0.1*((V(opcal2)+V(oncal2))/2 - V(vcmocal2) - V(cmcal2))'

* AC shorts of cmc, used only for the dead-loop impedance
Cdhold xohold.cmc 0 1e-18
Cdint xoint.cmc 0 1e-18
Cdcal1 xocal1.cmc 0 1e-18
Cdcal2 xocal2.cmc 0 1e-18

.control
set num_threads=1

* settle the clocked CMFB for 24 clocks, then hold cmc where the output common mode settled
tran 10n 95.7u
meas tran op_hold find v(ophold) at=95.65u
meas tran on_hold find v(onhold) at=95.65u
meas tran vcmo_hold find v(vcmohold) at=95.65u
meas tran cmc_hold find v(xohold.cmc) at=95.65u
meas tran vbp_hold find v(vbphold) at=95.65u
meas tran op_cal1 find v(opcal1) at=95.65u
meas tran on_cal1 find v(oncal1) at=95.65u
meas tran vcmo_cal1 find v(vcmocal1) at=95.65u
meas tran cmc_cal1 find v(xocal1.cmc) at=95.65u
meas tran vbp_cal1 find v(vbpcal1) at=95.65u
meas tran op_int find v(opint) at=93.7u
meas tran on_int find v(onint) at=93.7u
meas tran vcmo_int find v(vcmoint) at=93.7u
meas tran cmc_int find v(xoint.cmc) at=93.7u
meas tran vbp_int find v(vbpint) at=93.7u
meas tran op_cal2 find v(opcal2) at=93.7u
meas tran on_cal2 find v(oncal2) at=93.7u
meas tran vcmo_cal2 find v(vcmocal2) at=93.7u
meas tran cmc_cal2 find v(xocal2.cmc) at=93.7u
meas tran vbp_cal2 find v(vbpcal2) at=93.7u
let vddv = v(vdd)[0]
foreach k hold cal1
  alter vp1$k dc = $&vddv
end
foreach k int cal2
  alter vp2$k dc = $&vddv
end
foreach k hold int cal1 cal2
  let dcm = (op_$k + on_$k)/2 - vcmo_$k
  alter vcm$k dc = $&dcm
  let dcb = cmc_$k - vbp_$k
  alter vcb$k dc = $&dcb
  let dcm = 1000*dcm
  echo "cm_offset_mv_$k = $&dcm"
end

* voltage injection
ac dec 20 100 1g
set plotv = $curplot
foreach k hold int
  let tv$k = -(v(sp$k) - v(sn$k))/(v(ip$k) - v(in$k))
end

* current injection
foreach k hold int
  alter vxp$k acmag = 0
  alter vxn$k acmag = 0
  alter iip$k acmag = 0.5
  alter iin$k acmag = -0.5
end
ac dec 20 100 1g
set ploti = $curplot
foreach k hold int
  let iab = -(i(vxp$k) - i(vxn$k))
  let ti$k = -iab/(iab + 1)
end

* common-mode output impedance, loop closed
foreach k hold int
  alter iip$k acmag = 0
  alter iin$k acmag = 0
end
foreach k hold int cal1 cal2
  alter icp$k acmag = 1
  alter icn$k acmag = 1
end
ac dec 20 100 1g
foreach k hold int cal1 cal2
  let zcl$k = (v(op$k) + v(on$k))/2
end
set plotc = $curplot

* the same with cmc shorted at AC, so the CM loop is dead
foreach k hold int cal1 cal2
  alter cd$k = 1
end
ac dec 20 100 1g
foreach k hold int cal1 cal2
  let zd$k = (v(op$k) + v(on$k))/2
end

* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2)
* The CM loop has no break point outside the OTA, so we use Blackman's formula at the outputs:
* Zcl = Zdead/(1 + T), since shorting the outputs kills the loop. Zdead is taken with cmc
* shorted at AC, which differs from a zeroed tail gm only by the sense capacitors' loading.
foreach k hold int
  let tv = {$plotv}.tv$k
  let ti = {$ploti}.ti$k
  let t$k = (tv*ti - 1)/(tv + ti + 2)
end
foreach k hold int cal1 cal2
  let tcm$k = zd$k/{$plotc}.zcl$k - 1
end

* unity-gain frequency and margin of each loop
foreach k thold tint tcmhold tcmint tcmcal1 tcmcal2
  let mag = mag($k)
  let phase = cph($k)*180/pi
  meas ac ugf when mag=1 fall=1
  meas ac phu find phase at=$&ugf
  let pmk = 180 + phu
  let ugfk = ugf/1e6
  let a0k = db(mag[0])
  let pm_$k = pmk
  echo "pm_deg_$k = $&pmk"
  echo "ugf_mhz_$k = $&ugfk"
  echo "gain_db_$k = $&a0k"
end

* worst cases
let pm = pm_thold
if pm_tint < pm
  let pm = pm_tint
end
let cm = pm_tcmhold
if pm_tcmint < cm
  let cm = pm_tcmint
end
if pm_tcmcal1 < cm
  let cm = pm_tcmcal1
end
if pm_tcmcal2 < cm
  let cm = pm_tcmcal2
end
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cm"
.endc

.end
