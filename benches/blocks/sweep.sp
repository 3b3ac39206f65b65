Kauvet blocks: DC transfer of both OTAs in their integrators held in phase 2, as a transient staircase
.include HEADER
.include NETLIST
GEAR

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

* the product's chain
xint1 vdd 0 inp inn vrefp vrefn vrefn x1p x1n out1p out1n s1 s1d s1db s2 s2d s2db
+ dacp dacpb dacn dacnb cal ota_reset int_reset integrator1
xota1 vdd 0 x1p x1n out1p out1n vcmo vbn vbnc vbp vbpc phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0
+ 0 vdd 0 ota1
xint2 vdd 0 out1p out1n vrefp vrefn vrefn vcmo x2p x2n out2p out2n s1 s1d s1db s2 s2d s2db
+ dacp dacpb dacn dacnb int_reset integrator2
xota2 vdd 0 x2p x2n out2p out2n vcmo vbn vbnc vbp vbpc phi1 phi2 ota2
xmux vdd 0 cal out1p out1n out2p out2n cmpp cmpn calmux
xcmp vdd 0 cmpp cmpn strobe q qb comparator
Cbitin q 0 10f
xbuf12 vdd 0 q bitstream logicbuf
Cbitstream bitstream 0 50f

* Each OTA's output feeds back to its inputs differentially through a bench source, so its
* output follows lev and its inputs stay at VCMI. With both OTAs in the circuit, ngspice's DC
* sweep falls back on gmin stepping at every point, which takes minutes. Instead lev steps in a
* transient, and each step settles for 1 us, about 20 loop time constants, before it is read.
Bfb1p x1p 0 V=v(vrefn) + 0.5*(v(lev) - v(out1p,out1n))
Bfb1n x1n 0 V=v(vrefn) - 0.5*(v(lev) - v(out1p,out1n))
Bfb2p x2p 0 V=v(vrefn) + 0.5*(v(lev) - v(out2p,out2n))
Bfb2n x2n 0 V=v(vrefn) - 0.5*(v(lev) - v(out2p,out2n))
Vlev lev 0 pwl(STAIRCASE)

* Each CMFB node follows its output common mode with the offset it settled to in the clocked
* run, which is what the sense capacitors hold at DC.
Bcm1 xota1.cmc 0 V=0.5*(v(out1p) + v(out1n)) + DELTA1
Bcm2 xota2.cmc 0 V=0.5*(v(out2p) + v(out2n)) + DELTA2

.control
tran 100n TEND
let level1 = v(out1p) - v(out1n)
let input1 = v(x1p) - v(x1n)
let level2 = v(out2p) - v(out2n)
let input2 = v(x2p) - v(x2n)
set wr_singlescale
set wr_vecnames
wrdata sweep.dat level1 input1 level2 input2
.endc
.end
