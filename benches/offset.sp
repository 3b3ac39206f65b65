Kauvet offset: the product's calibration, then OTA1's offset at the held word in both modes, and at the mid-scale and end codes
.include HEADER
.include NETLIST
.include ROOT/circuits/kauvet_analog.spice

.param tclk=3.90625u tramp=10u
.param trst={tramp+4.25*tclk}
.param tforce={tramp+84*tclk} tseg={SEGCLOCKS*tclk}

* bench: supply, references, reference current and clock as in the modulator bench
Vsupply vdd_s 0 pwl(0 0 {tramp} {vdd})
Rsupply vdd_s vdd 1
Vrefp vrefp_s 0 pwl(0 0 {tramp} 1.35)
Rrefp vrefp_s vrefp 50
Vrefn vrefn_s 0 pwl(0 0 {tramp} 0.45)
Rrefn vrefn_s vrefn 50
Iref iref 0 pwl(0 0 {tramp} 10u)
Vinp inp_s 0 pwl(0 0 {tramp} 0.9)
Rinp inp_s inp 10k
Vinn inn_s 0 pwl(0 0 {tramp} 0.9)
Rinn inn_s inn 10k
Vclk clk_s 0 pulse(0 {vdd} {tramp} 5n 5n {tclk/2-5n} {tclk})
Rclk clk_s clk 50
Vrst rst_s 0 pwl(0 0 {trst} 0 {trst+5n} {vdd})
Rrst rst_s rst_n 50

* the product's analog top level, with OTA1's gates reached by the servo below
xa vdd 0 inp inn vrefp vrefn iref clk bitstream cal_done q
+ cal_a ota_reset_a int_reset_a strobe_en_a cal_done_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a
+ trim_half_a chop_a kauvet_analog
Cbit bitstream 0 50f

* logic: the product's cal_sar through the bench wrapper, which from tforce on holds cal and
* the trim word: the word the search found for three segments, then codes 32, 0 and 63, each
* with the half-LSB unit off as in the held state
.param t1={tforce+tseg} t2={tforce+2*tseg} t3={tforce+3*tseg} t4={tforce+4*tseg} t5={tforce+5*tseg}
Vforce force_a 0 pwl(0 0 {tforce} 0 {tforce+1n} {vdd})
Vkeep keep_a 0 pwl(0 {vdd} {t3} {vdd} {t3+1n} 0)
Vcode5 code5_a 0 pwl(0 {vdd} {t4} {vdd} {t4+1n} 0 {t5} 0 {t5+1n} {vdd})
Vcode4 code4_a 0 pwl(0 0 {t5} 0 {t5+1n} {vdd})

* The chopper runs in the second segment. chop rises and falls half a clock from a clock edge
* and spans one edge more than a segment has clocks, an odd count, so a divider that missed its
* reset would be left in state B.
Vchop chop_a 0 pwl(0 0 {t1-tclk/2} 0 {t1-tclk/2+1n} {vdd} {t2+tclk/2} {vdd} {t2+tclk/2+1n} 0)
Vhalf half_a 0 0
.model offset_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)
.model offset_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)
.model offset_sar d_cosim simulation="ROOT/build/cal_sar_force.so" delay=500p
ain [force_a force_a keep_a half_a code5_a code4_a code4_a code4_a code4_a code4_a rst_n q clk]
+ [force_d hold_cal_d keep_d half_d code5_d code4_d code3_d code2_d code1_d code0_d rst_n_d cmp_d clk_d]
+ offset_in
asar [force_d hold_cal_d keep_d half_d code5_d code4_d code3_d code2_d code1_d code0_d rst_n_d cmp_d clk_d]
+ [cal_done_d strobe_en_d int_reset_d ota_reset_d cal_d trim_half_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] offset_sar
aout [cal_done_d strobe_en_d int_reset_d ota_reset_d cal_d trim_half_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [cal_done_w strobe_en_a int_reset_a ota_reset_a cal_a trim_half_a
+ trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a] offset_out
Cdone cal_done 0 50f

* The wrapper drops cal_done while it holds cal. The bench raises it again from tforce, as
* after calibration, so that the chopper can run with OTA1 in its calibration connection.
Bdone cal_done_a 0 V=max(v(cal_done_w), v(force_a))

* nulling servo, a bench instrument: from tforce it integrates OTA1's output and drives opposite
* currents into OTA1's gates, which the calibration switches tie to VCMI. The offset is read as
* the gate voltage difference, so the switches' resistance does not enter it. A 1 Mohm load
* across the outputs, also from tforce, brings OTA1's gain down to a few hundred, so the loop
* stays linear and settles within a few clocks. It carries no current at the null.
Bload xa.out1p xa.out1n I=(v(force_a) > {0.5*vdd} ? 1 : 0)*v(xa.out1p,xa.out1n)/1e6
Bintegrate servo 0 I=3e-6*(v(force_a) > {0.5*vdd} ? 1 : 0)*v(xa.out1p,xa.out1n)
Cintegrate servo 0 1n
Rintegrate servo 0 1e12 noisy=0
Bgatep 0 xa.x1p I=v(servo)/4e3
Bgaten 0 xa.x1n I=-v(servo)/4e3


.save v(chop_a) v(xa.chb) v(xa.x1p) v(xa.x1n) v(xa.trim5) v(xa.trim4) v(xa.trim3) v(xa.trim2) v(xa.trim1) v(xa.trim0) v(cal_done)
* Solver pivoting: with integrator 1 extracted, KLU at its default relative pivot threshold of
* 1e-3 took a third more Newton iterations on this deck than Sparse 1.3, or than KLU with the
* schematic integrator, for the same time points. A threshold of 0.1 gives those iterations
* back (runs K1 to K5 in the run record); the whole-modulator deck showed no such loss.
.options pivrel=0.1
.tran 100n TEND

.control
run
let gates = v(xa.x1p) - v(xa.x1n)
linearize gates v(xa.chb) v(xa.trim5) v(xa.trim4) v(xa.trim3) v(xa.trim2) v(xa.trim1) v(xa.trim0) v(cal_done)
set wr_singlescale
set wr_vecnames
wrdata offset.dat gates v(xa.chb) v(xa.trim5) v(xa.trim4) v(xa.trim3) v(xa.trim2) v(xa.trim1) v(xa.trim0) v(cal_done)
.endc
.end
