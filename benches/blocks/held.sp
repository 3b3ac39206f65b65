Kauvet blocks: both integrators held in phase 2, for integrator 2's capacitors and the OTAs' noise
.include HEADER
.include NETLIST
GEAR
* KLU breaks .noise
.options sparse

Vsupply vdd 0 {vdd}
Vrefp vrefp 0 1.35
Vrefn vrefn 0 0.45
Iref iref 0 10u
Vinp inp 0 0.9
Vinn inn 0 0.9
xbias vdd 0 iref vbn vbnc vbp vbpc vcmo bias

* phase 2 held: both integrators integrating, the CMFB refresh capacitors across the outputs,
* the DAC at bit 1 and the comparator strobe low, which keeps the latch out of the operating point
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
Vphi1 phi1 0 0
Vphi2 phi2 0 {vdd}
Vstrobe strobe 0 0

* logic levels, held
Vcal cal 0 0
Votareset ota_reset 0 0
Vintreset int_reset 0 0
Vtrim5 trim5 0 TRIM5
Vtrim4 trim4 0 TRIM4
Vtrim3 trim3 0 TRIM3
Vtrim2 trim2 0 TRIM2
Vtrim1 trim1 0 TRIM1
Vtrim0 trim0 0 TRIM0
* OTA1's choppers, state A; chb is the complement of cha
Vcha cha 0 {vdd}
Echb chb 0 vdd cha 1

* the product's chain, with a noise input in series with each OTA's positive gate
xint1 vdd 0 inp inn vrefp vrefn vrefn x1p x1n out1p out1n s1 s1d s1db s2 s2d s2db
+ dacp dacpb dacn dacnb cal ota_reset int_reset integrator1
Vnoise1 g1p x1p dc 0 ac 1
xota1 vdd 0 g1p x1n out1p out1n vcmo vbn vbnc vbp vbpc phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0
+ 0 cha chb ota1
xint2 vdd 0 out1p out1n vrefp vrefn vrefn vcmo x2p x2n out2p out2n s1 s1d s1db s2 s2d s2db
+ dacp dacpb dacn dacnb int_reset integrator2
Vnoise2 g2p x2p dc 0 ac 0
xota2 vdd 0 g2p x2n out2p out2n vcmo vbn vbnc vbp vbpc phi1 phi2 ota2
xmux vdd 0 cal out1p out1n out2p out2n cmpp cmpn calmux
xcmp vdd 0 cmpp cmpn strobe q qb comparator
Cbitin q 0 10f
xbuf12 vdd 0 q bitstream logicbuf
Cbitstream bitstream 0 50f

* Holds, bench instruments through inductors that are open across the noise band (1e13 H is
* 6e12 ohm at 0.1 Hz, against 1e11 ohm for Cf1 and 1.6e12 ohm for Cf2). Each OTA's output feeds
* back to its inputs differentially, so it sits at its offset with its inputs at VCMI.
Bfb1p fb1p 0 V=v(vrefn) - 0.5*v(out1p,out1n)
Bfb1n fb1n 0 V=v(vrefn) + 0.5*v(out1p,out1n)
Lfb1p fb1p x1p 1e13
Lfb1n fb1n x1n 1e13
Bfb2p fb2p 0 V=v(vrefn) - 0.5*v(out2p,out2n)
Bfb2n fb2n 0 V=v(vrefn) + 0.5*v(out2p,out2n)
Lfb2p fb2p x2p 1e13
Lfb2n fb2n x2n 1e13

* Each CMFB node follows its output common mode with the offset it settled to in the clocked
* run, which is what the sense capacitors hold at DC.
Bcm1 hcm1 0 V=0.5*(v(out1p) + v(out1n)) + DELTA1
Lcm1 hcm1 xota1.cmc 1e13
Bcm2 hcm2 0 V=0.5*(v(out2p) + v(out2n)) + DELTA2
Lcm2 hcm2 xota2.cmc 1e13

.control
op
let cs2 = (@c.xint2.xcs2p.c1[capacitance] + @c.xint2.xcs2n.c1[capacitance])/2
let cd2 = (@c.xint2.xcd2p.c1[capacitance] + @c.xint2.xcd2n.c1[capacitance])/2
let cf2 = (@c.xint2.xcf2p.c1[capacitance] + @c.xint2.xcf2n.c1[capacitance])/2
echo "cs2_f = $&cs2"
echo "cd2_f = $&cd2"
echo "cf2_f = $&cf2"
let cm1 = 0.5*(v(out1p) + v(out1n)) - v(vcmo)
let cm2 = 0.5*(v(out2p) + v(out2n)) - v(vcmo)
echo "held_cm1_v = $&cm1"
echo "held_cm2_v = $&cm2"
let input1 = v(g1p) - v(x1n)
let input2 = v(g2p) - v(x2n)
echo "held_input1_v = $&input1"
echo "held_input2_v = $&input2"

set wr_singlescale
set wr_vecnames
set sqrnoise
* one point a summary keeps every device's contribution, to split OTA1 at its choppers
noise v(out1p,out1n) vnoise1 dec 10 0.1 1e9 1
setplot previous
wrdata noise1.dat inoise_spectrum
wrdata noise1_devices.dat all
noise v(out2p,out2n) vnoise2 dec 10 0.1 1e9
setplot previous
wrdata noise2.dat inoise_spectrum

ac dec 10 0.1 1e9
let gain = v(out1p,out1n)
wrdata gain1.dat real(gain) imag(gain)
alter vnoise1 acmag=0
alter vnoise2 acmag=1
ac dec 10 0.1 1e9
let gain = v(out2p,out2n)
wrdata gain2.dat real(gain) imag(gain)

* OTA1's choppers in state B, for the part of its offset inside them
alter vcha dc=0
op
let input1b = v(g1p) - v(x1n)
let chb1 = v(chb)
echo "held_input1_b_v = $&input1b"
echo "held_chb_v = $&chb1"
.endc
.end
