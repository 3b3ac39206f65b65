Kauvet noise: OTA1 in its integrating phase, input source in series with its gate
.include HEADER
* KLU breaks .noise, so this bench keeps the sparse solver
.options sparse
.include NETLIST

.param tclk=3.90625u

Vsupply vdd 0 {vdd}
Vrefp vrefp 0 1.35
Vrefn vrefn 0 0.45
Iref iref 0 10u
xbias vdd 0 iref vbn vbnc vbp vbpc vcmo bias

* phase 2 held: Cs1 on the summing nodes with its input plates on VREFP and VREFN
Vs1 s1 0 0
Vs1d s1d 0 0
Vs1db s1db 0 {vdd}
Vs2 s2 0 {vdd}
Vs2d s2d 0 {vdd}
Vs2db s2db 0 0
Vdacp dacp 0 {vdd}
Vdacpb dacpb 0 0
Vdacn dacn 0 0
Vdacnb dacnb 0 {vdd}
Vcal cal 0 0
Votar ota_reset 0 0
Vintr int_reset 0 0
Vinp inp 0 0.9
Vinn inn 0 0.9
xint1 vdd 0 inp inn vrefp vrefn vrefn x1p x1n out1p out1n s1 s1d s1db s2 s2d s2db
+ dacp dacpb dacn dacnb cal ota_reset int_reset integrator1

* OTA1 at mid-scale trim, with the noise input in series with its positive gate
Vnoise g1p x1p dc 0 ac 1
xota1 vdd 0 g1p x1n out1p out1n vcmo vbn vbnc vbp vbpc phi1 phi2 vdd 0 0 0 0 0 0 vdd 0 ota1
Cload1p out1p 0 0.5p
Cload1n out1n 0 0.5p

* the CMFB clocks run in the settling run; the small-signal runs see their values at time
* zero, which is phase 2
Vphi1 phi1 0 pulse(0 {vdd} 0 5n 5n {tclk/2-40n} {tclk})
Vphi2 phi2 0 pulse({vdd} 0 0 5n 5n {tclk/2+30n} {tclk})

*@ holds
* floating nodes held at DC through bench inductors that are open across the band
* (1e13 H is 3e13 ohm at 0.5 Hz, against 20 Gohm for Cf1), used only in the small-signal runs;
* OTA1's outputs feed back to its inputs at DC, level-shifted so the inputs stay at VCMI
Bshiftp shiftp 0 V=v(out1p)-v(vcmo)+v(vrefn)
Bshiftn shiftn 0 V=v(out1n)-v(vcmo)+v(vrefn)
Lfeedp shiftp x1n 1e13
Lfeedn shiftn x1p 1e13
Lholdcm xota1.cmc hold 1e13
Vhold hold 0 HOLD
*@ settle
.control
tran 20n 78.125u
meas tran settled avg v(xota1.cmc) from=70.3125u to=74.21875u
echo "settled_cmc = $&settled"
.endc
.end
*@ small
.control
set sqrnoise
* one point a summary keeps every device's contribution in noise1, for the chopped estimate
noise v(out1p,out1n) vnoise dec 20 0.1 1e9 1
setplot noise1
wrdata noise_psd.dat inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise_devices.dat all
unset wr_singlescale
unset wr_vecnames
ac dec 20 0.1 1e9
wrdata noise_gain.dat v(out1p,out1n)
.endc
.end
