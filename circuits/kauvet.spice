* kauvet: second-order switched-capacitor delta-sigma modulator, top level
.subckt kauvet vdd vss inp inn vrefp vrefn iref clk rst_n chop bitstream cal_done

xa vdd vss inp inn vrefp vrefn iref clk bitstream cal_done q
+ cal_a ota_reset_a int_reset_a strobe_en_a cal_done_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a
+ trim_half_a chop kauvet_analog

* calibration logic
.model kauvet_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)
.model kauvet_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)
.model kauvet_sar d_cosim simulation="$ROOT/build/cal_sar_cosim.so" delay=500p
ain [rst_n q clk] [rst_n_d cmp_d clk_d] kauvet_in
asar [rst_n_d cmp_d clk_d] [cal_done_d strobe_en_d int_reset_d ota_reset_d cal_d trim_half_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] kauvet_sar
aout [cal_done_d strobe_en_d int_reset_d ota_reset_d cal_d trim_half_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [cal_done_a strobe_en_a int_reset_a ota_reset_a cal_a trim_half_a
+ trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a] kauvet_out
.ends kauvet
