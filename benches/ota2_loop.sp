* ota2 loop gain: differential and common-mode loops in both integrator phases

* Each phase has its own bias and ota2, so each AC run measures both at once.

.param period=3.90625u vcmi=0.45

Vdd vdd 0 {vdd}
Vcmi vcmi 0 {vcmi}

* clocks for the settling transient, whose dc values later set each copy's phase for op and ac.
* The 20 ns edges are slower than clockgen's, because gear integration stalls on the 5 ns edges
* at ss_cold; the settled operating point does not depend on them.
Vp1hold p1hold 0 dc 0 pulse(0 {vdd} 10n 20n 20n 1.888u {period})
Vp2hold p2hold 0 dc 0 pulse(0 {vdd} 1.963u 20n 20n 1.888u {period})
Vp1int p1int 0 dc 0 pulse(0 {vdd} 10n 20n 20n 1.888u {period})
Vp2int p2int 0 dc 0 pulse(0 {vdd} 1.963u 20n 20n 1.888u {period})

* holding phase: Cf2 on the summing node, comparator and mux on the outputs
Irefhold irefhold 0 10u
Crefhold irefhold 0 1p
Xbhold vdd 0 irefhold vbnhold vbnchold vbphold vbpchold vcmohold bias
Xohold vdd 0 iphold inhold ophold onhold vcmohold vbnhold vbnchold vbphold vbpchold p1hold p2hold ota2
Vxphold iphold sphold dc 0 ac 0.5
Vxnhold inhold snhold dc 0 ac -0.5
Iiphold 0 iphold dc 0 ac 0
Iinhold 0 inhold dc 0 ac 0
XCfphold onhold sphold sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCfnhold ophold snhold sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Ccmpphold ophold 0 80f
Ccmpnhold onhold 0 80f
Cwsphold sphold 0 20f
Cwsnhold snhold 0 20f
Cwophold ophold 0 50f
Cwonhold onhold 0 50f
Icphold 0 ophold dc 0 ac 0
Icnhold 0 onhold dc 0 ac 0

* integrating phase: Cs2 and Cd2 join the summing node
Irefint irefint 0 10u
Crefint irefint 0 1p
Xbint vdd 0 irefint vbnint vbncint vbpint vbpcint vcmoint bias
Xoint vdd 0 ipint inint opint onint vcmoint vbnint vbncint vbpint vbpcint p1int p2int ota2
Vxpint ipint spint dc 0 ac 0.5
Vxnint inint snint dc 0 ac -0.5
Iipint 0 ipint dc 0 ac 0
Iinint 0 inint dc 0 ac 0
XCfpint onint spint sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCfnint opint snint sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCs2pint spint vcmi sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCs2nint snint vcmi sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCd2pint spint vcmi sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XCd2nint snint vcmi sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
Ccmppint opint 0 80f
Ccmpnint onint 0 80f
Cwspint spint 0 20f
Cwsnint snint 0 20f
Cwopint opint 0 50f
Cwonint onint 0 50f
Icpint 0 opint dc 0 ac 0
Icnint 0 onint dc 0 ac 0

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

Vcmhold cmhold 0 0
Vcbhold cbhold 0 0
Vcmint cmint 0 0
Vcbint cbint 0 0
Lcmhold xohold.cmc rcmhold 10Meg
Rcmhold rcmhold hcmhold 1k
Lcmint xoint.cmc rcmint 10Meg
Rcmint rcmint hcmint 1k
Ecmhold hcmhold 0 vol='V(vbphold) + V(cbhold) + 0.1*((V(ophold)+V(onhold))/2 - V(vcmohold) - V(cmhold))'
Ecmint hcmint 0 vol='V(vbpint) + V(cbint) + 0.1*((V(opint)+V(onint))/2 - V(vcmoint) - V(cmint))'

* AC shorts of cmc, used only for the dead-loop impedance
Cdhold xohold.cmc 0 1e-18
Cdint xoint.cmc 0 1e-18

.control
set num_threads=1

* settle the clocked CMFB for 24 clocks, then hold cmc where the output common mode settled
tran 10n 95.7u
meas tran op_hold find v(ophold) at=95.65u
meas tran on_hold find v(onhold) at=95.65u
meas tran vcmo_hold find v(vcmohold) at=95.65u
meas tran cmc_hold find v(xohold.cmc) at=95.65u
meas tran vbp_hold find v(vbphold) at=95.65u
meas tran op_int find v(opint) at=93.7u
meas tran on_int find v(onint) at=93.7u
meas tran vcmo_int find v(vcmoint) at=93.7u
meas tran cmc_int find v(xoint.cmc) at=93.7u
meas tran vbp_int find v(vbpint) at=93.7u
let vddv = v(vdd)[0]
foreach k hold
  alter vp1$k dc = $&vddv
end
foreach k int
  alter vp2$k dc = $&vddv
end
foreach k hold int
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
foreach k hold int
  alter icp$k acmag = 1
  alter icn$k acmag = 1
end
ac dec 20 100 1g
foreach k hold int
  let zcl$k = (v(op$k) + v(on$k))/2
end
set plotc = $curplot

* the same with cmc shorted at AC, so the CM loop is dead
foreach k hold int
  alter cd$k = 1
end
ac dec 20 100 1g
foreach k hold int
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
foreach k hold int
  let tcm$k = zd$k/{$plotc}.zcl$k - 1
end

* unity-gain frequency and margin of each loop
foreach k thold tint tcmhold tcmint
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
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cm"
.endc

.end
