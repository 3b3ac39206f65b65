Kauvet blocks: the chain clocked by clockgen, for the integrator steps and the settled CMFB levels
.include HEADER
.include NETLIST
GEAR

* Clock k rises at (k+0.5)*tclk, and its phase 2 runs from (k+1)*tclk. Both integrators leave
* reset in clock 5, and the bit stays 0. In the phase 2 of clock 5 the input of -0.3 V takes
* integrator 1 to +0.15 V, and the DAC takes integrator 2 to +0.225 V. In the phase 2 of clock 6,
* from 7*tclk, the input of +0.7 V steps integrator 1 by +0.4 V, and the DAC with the +0.15 V
* that integrator 2 sampled steps it by +0.3 V. This last phase 2 is the one measured.
.param tclk=3.90625u
.param trelease={5.5*tclk+0.3u}
.param tinput={6*tclk+1u}

* bench: supply, references, reference current and clock as in the modulator bench
Vsupply vdd_s 0 {vdd}
Rsupply vdd_s vdd 1
Vrefp vrefp_s 0 1.35
Rrefp vrefp_s vrefp 50
Vrefn vrefn_s 0 0.45
Rrefn vrefn_s vrefn 50
Iref iref 0 10u
Vclk clk_s 0 pulse(0 {vdd} {tclk/2} 5n 5n {tclk/2-5n} {tclk})
Rclk clk_s clk 50
Vinp inp_s 0 pwl(0 0.75 {tinput} 0.75 {tinput+5n} 1.25)
Rinp inp_s inp 10k
Vinn inn_s 0 pwl(0 1.05 {tinput} 1.05 {tinput+5n} 0.55)
Rinn inn_s inn 10k

* logic inputs, through the product's buffers
Vbit bit_a 0 0
Vcal cal_a 0 0
Votareset ota_reset_a 0 0
Vintreset int_reset_a 0 pwl(0 {vdd} {trelease} {vdd} {trelease+1n} 0)
Vstrobeen strobe_en_a 0 {vdd}
Vtrim5 trim5_a 0 TRIM5
Vtrim4 trim4_a 0 TRIM4
Vtrim3 trim3_a 0 TRIM3
Vtrim2 trim2_a 0 TRIM2
Vtrim1 trim1_a 0 TRIM1
Vtrim0 trim0_a 0 TRIM0
xbuf1 vdd 0 cal_a cal logicbuf
xbuf2 vdd 0 ota_reset_a ota_reset logicbuf
xbuf3 vdd 0 int_reset_a int_reset logicbuf
xbuf4 vdd 0 strobe_en_a strobe_en logicbuf
xbuf5 vdd 0 trim5_a trim5 logicbuf
xbuf6 vdd 0 trim4_a trim4 logicbuf
xbuf7 vdd 0 trim3_a trim3 logicbuf
xbuf8 vdd 0 trim2_a trim2 logicbuf
xbuf9 vdd 0 trim1_a trim1 logicbuf
xbuf10 vdd 0 trim0_a trim0 logicbuf
xbuf11 vdd 0 bit_a bit logicbuf

* the product's chain, with chop low so that the chopper stays in state A
xbias vdd 0 iref vbn vbnc vbp vbpc vcmo bias
xclock vdd 0 clk bit cal strobe_en phi1 phi2 s1 s1d s1db s2 s2d s2db dacp dacpb dacn dacnb strobe
+ 0 vdd chaclock chbclock clockgen
xint1 vdd 0 inp inn vrefp vrefn vrefn x1p x1n out1p out1n s1 s1d s1db s2 s2d s2db
+ dacp dacpb dacn dacnb cal ota_reset int_reset integrator1
xota1 vdd 0 x1p x1n out1p out1n vcmo vbn vbnc vbp vbpc phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0
+ 0 vdd 0 ota1
xint2 vdd 0 out1p out1n vrefp vrefn vrefn vcmo x2p x2n out2p out2n s1 s1d s1db s2 s2d s2db
+ dacp dacpb dacn dacnb int_reset integrator2
xota2 vdd 0 x2p x2n out2p out2n vcmo vbn vbnc vbp vbpc phi1 phi2 ota2
xmux vdd 0 cal out1p out1n out2p out2n cmpp cmpn calmux
xcmp vdd 0 cmpp cmpn strobe q qb comparator

* q's loads in the product: clockgen's bit input (about 10 fF of gates) and the bitstream buffer
Cbitin q 0 10f
xbuf12 vdd 0 q bitstream logicbuf
Cbitstream bitstream 0 50f

* Both CMFB nodes are held during the operating point only, at the level the SC loop settles
* to without charge injection, so the loops start nearly settled. The hold opens at 10 ns.
Ecm1 cm1 0 vol='(v(out1p) + v(out1n))/2'
Ecm2 cm2 0 vol='(v(out2p) + v(out2n))/2'
Bcmhold1 0 xota1.cmc I=(time < 10n ? 1m : 0)*(v(vbp) + v(cm1) - v(vcmo) - v(xota1.cmc))
Bcmhold2 0 xota2.cmc I=(time < 10n ? 1m : 0)*(v(vbp) + v(cm2) - v(vcmo) - v(xota2.cmc))

* Breakpoints every 5 ns through the measured phase 2. The settling tail needs them, and a
* global step limit would triple the run time.
Vgrid grid 0 pwl(TIMEGRID)
Rgrid grid 0 1k

.control
tran 20n 29.7u
let l1 = v(out1p) - v(out1n)
let l2 = v(out2p) - v(out2n)
let cmc1 = v(xota1.cmc)
let cmc2 = v(xota2.cmc)
set wr_singlescale
set wr_vecnames
wrdata clocked.dat l1 l2 v(cm1) v(cm2) cmc1 cmc2 v(s2) v(int_reset)
.endc
.end
