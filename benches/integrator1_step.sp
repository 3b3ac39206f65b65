Kauvet integrator1: charge-transfer coefficient a1 from a clocked input step

* Clock k runs from k*tclk, with phase 1 in its first half and phase 2 in its second. Reset is
* released in phase 1 of clock 1, and the bit is held at 1, so every phase 2 puts VREFP on the
* p input plate and VREFN on the n plate. Each clock then moves the differential output by
* a1 (vin - 0.9 V) plus a constant from charge injection. The input steps from vlow to vhigh
* in phase 2 of clock 4, so clocks 2 to 4 and 5 to 7 each give three increments.
.param tclk=3.90625u edge=5n
.param trelease={tclk+1u} tstep={4.5*tclk+0.5u}
.param vlow=0.54 vhigh=1.26 again=1e5
.csparam tclk={tclk} vlow={vlow} vhigh={vhigh}

Vdd vdd 0 {vdd}
Vrefp vrefp 0 1.35
Vrefn vrefn 0 0.45
Vcmi vcmi 0 0.45
Vcmo cmo 0 {vdd/2}
Vinp inp 0 pwl(0 {0.9+vlow/2} {tstep} {0.9+vlow/2} {tstep+edge} {0.9+vhigh/2})
Vinn inn 0 pwl(0 {0.9-vlow/2} {tstep} {0.9-vlow/2} {tstep+edge} {0.9-vhigh/2})

* phases: s1d opens 20 ns after s1, and phase 2 starts 40 ns after s1d
Vs1 s1 0 pulse(0 {vdd} 20n {edge} {edge} {tclk/2-65n} {tclk})
Vs1d s1d 0 pulse(0 {vdd} 20n {edge} {edge} {tclk/2-45n} {tclk})
Vs1db s1db 0 pulse({vdd} 0 20n {edge} {edge} {tclk/2-45n} {tclk})
Vs2 s2 0 pulse(0 {vdd} {tclk/2+20n} {edge} {edge} {tclk/2-65n} {tclk})
Vs2d s2d 0 pulse(0 {vdd} {tclk/2+20n} {edge} {edge} {tclk/2-45n} {tclk})
Vs2db s2db 0 pulse({vdd} 0 {tclk/2+20n} {edge} {edge} {tclk/2-45n} {tclk})

* bit fixed at 1: dacp follows s2d and dacn stays low
Vdacp dacp 0 pulse(0 {vdd} {tclk/2+20n} {edge} {edge} {tclk/2-45n} {tclk})
Vdacpb dacpb 0 pulse({vdd} 0 {tclk/2+20n} {edge} {edge} {tclk/2-45n} {tclk})
Vdacn dacn 0 0
Vdacnb dacnb 0 {vdd}

Vcal cal 0 0
Votareset ota_reset 0 0
Vintreset int_reset 0 pwl(0 {vdd} {trelease} {vdd} {trelease+edge} 0)

xdut vdd 0 inp inn vrefp vrefn vcmi xp xn outp outn s1 s1d s1db s2 s2d s2db
+ dacp dacpb dacn dacnb cal ota_reset int_reset integrator1

* Bench-only amplifier, with xn the inverting input of outp and the output common mode at VCMO.
* The 1 Gohm output resistance lets the reset switches short the outputs as they do on OTA1,
* where a stiff source would hold the charge of Cf1 through reset.
Eoutp outpi cmo xp xn {again/2}
Eoutn outni cmo xn xp {again/2}
Routp outpi outp 1G
Routn outni outn 1G

.control
let tstop = 8*tclk
tran 5n $&tstop

* differential output at the end of each phase 2, while s2 is still closed
let vout = v(outp) - v(outn)
foreach k 1 4 7
  let at = ($k + 1)*tclk - 60n
  meas tran out$k find vout at=$&at
end
let before = (out4 - out1)/3
let after = (out7 - out4)/3
let a1 = (after - before)/(vhigh - vlow)
* The schematic gives Cs1/Cf1 = 4/16 to within 0.01% on this bench, so the drawn block is
* compared with 0.25.
let error = 100*(a1/0.25 - 1)
let before = 1000*before
let after = 1000*after
echo "increment_before_mv = $&before"
echo "increment_after_mv = $&after"
echo "a1 = $&a1"
echo "a1_error_pct = $&error"
.endc

.end
