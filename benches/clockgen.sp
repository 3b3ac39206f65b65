Kauvet clockgen: comparator strobe and chopper clock through calibration and conversion
.include $ROOT/circuits/kauvet_analog.spice

.param tclk=3.90625u tramp=10u
.param trst={tramp+4.25*tclk}
.param tstop={tramp+100*tclk} tchop={tramp+93.5*tclk}

* supply ramp, then the clock with 5 ns edges and reset released 4 clocks later
Vsupply vdd_s 0 pwl(0 0 {tramp} {vdd})
Rsupply vdd_s vdd 1
Vclk clk_s 0 pulse(0 {vdd} {tramp} 5n 5n {tclk/2-5n} {tclk})
Rclk clk_s clk 50
Vrst rst_s 0 pwl(0 0 {trst} 0 {trst+5n} {vdd})
Rrst rst_s rst_n 50

* comparator inputs step by 40 mV each clock, so that every decision while converting differs
* from the one before; 20 mV stays clear of the few mV that the integration itself can move
* the StrongARM's threshold
Vcmpp cmpp 0 pulse({0.9-20m} {0.9+20m} {tramp} 1n 1n {tclk-1n} {2*tclk})
Vcmpn cmpn 0 {0.9}

* the blocks under test, their logic buffers and the comparator that the strobe clocks
xclock vdd 0 clk q cal strobe_en phi1 phi2 s1 s1d s1db s2 s2d s2db dacp dacpb dacn dacnb strobe
+ chop_b cal_done cha chb clockgen
xcmp vdd 0 cmpp cmpn strobe q qb comparator
xbufcal vdd 0 cal_a cal logicbuf
xbufen vdd 0 strobe_en_a strobe_en logicbuf

* chop is high from the supply ramp, so the chopper must wait for cal_done, and falls half a
* clock before an edge, 13 or 14 clocks after cal_done
Vchop chop_s 0 pwl(0 0 {tramp} {vdd} {tchop} {vdd} {tchop+1n} 0)
Rchop chop_s chop 50
xbufchop vdd 0 chop chop_b logicbuf

* switch gates of both integrators and both CMFB circuits as lumped loads
Cphi1 phi1 0 100f
Cphi2 phi2 0 100f
Ccha cha 0 60f
Cchb chb 0 60f
Cs1 s1 0 300f
Cs1d s1d 0 300f
Cs1db s1db 0 300f
Cs2 s2 0 300f
Cs2d s2d 0 300f
Cs2db s2db 0 300f
Cdacp dacp 0 150f
Cdacpb dacpb 0 150f
Cdacn dacn 0 150f
Cdacnb dacnb 0 150f

* the product's cal_sar through d_cosim
.model clk_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)
.model clk_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)
.model clk_sar d_cosim simulation="$ROOT/build/cal_sar_cosim.so" delay=500p
ain [rst_n q clk] [rst_n_d cmp_d clk_d] clk_in
asar [rst_n_d cmp_d clk_d] [cal_done_d strobe_en_d int_reset_d ota_reset_d cal_d trim_half_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] clk_sar
aout [cal_done_d strobe_en_d cal_d] [cal_done strobe_en_a cal_a] clk_out
Cdone cal_done 0 50f

.save v(clk) v(rst_n) v(cal_done) v(vdd) v(strobe) v(q) v(cal) v(s2) v(cmpp) v(cmpn)
.save v(s1) v(chop) v(cha) v(chb)
.tran 10n {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata clockgen.dat v(clk) v(rst_n) v(cal_done) v(vdd) v(strobe) v(q) v(cal) v(s2) v(cmpp) v(cmpn) v(s1) v(chop) v(cha) v(chb)
.endc
.end
