Kauvet model agreement: the whole modulator from reset with the trim word forced
.include HEADER
.include NETLIST
.include ROOT/circuits/kauvet_analog.spice

.param tclk=3.90625u tramp=10u vin=VIN
.param trst={tramp+8.25*tclk}
.param tstop={tramp+TCLOCKS*tclk}

* bench: supply, references, reference current, input and clock as in the modulator bench
Vsupply vdd_s 0 pwl(0 0 {tramp} {vdd})
Rsupply vdd_s vdd 1
Vrefp vrefp_s 0 pwl(0 0 {tramp} 1.35)
Rrefp vrefp_s vrefp 50
Vrefn vrefn_s 0 pwl(0 0 {tramp} 0.45)
Rrefn vrefn_s vrefn 50
Iref iref 0 pwl(0 0 {tramp} 10u)
Vinp inp_s 0 pwl(0 0 {tramp} {0.9+vin/2})
Rinp inp_s inp 10k
Vinn inn_s 0 pwl(0 0 {tramp} {0.9-vin/2})
Rinn inn_s inn 10k
Vclk clk_s 0 pulse(0 {vdd} {tramp} 5n 5n {tclk/2-5n} {tclk})
Rclk clk_s clk 50
Vrst rst_s 0 pwl(0 0 {trst} 0 {trst+5n} {vdd})
Rrst rst_s rst_n 50

xa vdd 0 inp inn vrefp vrefn iref clk bitstream cal_done q
+ cal_a ota_reset_a int_reset_a strobe_en_a cal_done_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a
+ kauvet_analog
Cbit bitstream 0 50f
Cdone cal_done 0 50f

* logic: the product's cal_sar through the bench wrapper, forced from the start to convert with
* the given word; the integrators are held until the first rising clock edge after rst_n rises
Vforce force_a 0 {vdd}
Vzero zero_a 0 0
Vcode5 code5_a 0 CODE5
Vcode4 code4_a 0 CODE4
Vcode3 code3_a 0 CODE3
Vcode2 code2_a 0 CODE2
Vcode1 code1_a 0 CODE1
Vcode0 code0_a 0 CODE0
.model agree_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)
.model agree_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)
.model agree_sar d_cosim simulation="ROOT/build/cal_sar_force.so" delay=500p
ain [force_a zero_a zero_a code5_a code4_a code3_a code2_a code1_a code0_a rst_n q clk]
+ [force_d cal_d0 keep_d code5_d code4_d code3_d code2_d code1_d code0_d rst_n_d cmp_d clk_d] agree_in
asar [force_d cal_d0 keep_d code5_d code4_d code3_d code2_d code1_d code0_d rst_n_d cmp_d clk_d]
+ [cal_done_d strobe_en_d int_reset_d ota_reset_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] agree_sar
aout [cal_done_d strobe_en_d int_reset_d ota_reset_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [cal_done_a strobe_en_a int_reset_a ota_reset_a cal_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a] agree_out

.save v(clk) v(rst_n) v(bitstream) v(cal_done) v(vdd) v(vrefp) v(vrefn)
.save v(xa.out1p) v(xa.out1n) v(xa.out2p) v(xa.out2n) v(xa.vcmo) v(int_reset_a)
.tran 100n {tstop}

.control
run
linearize v(clk) v(rst_n) v(bitstream) v(cal_done) v(vdd) v(vrefp) v(vrefn) v(xa.out1p) v(xa.out1n) v(xa.out2p) v(xa.out2n) v(xa.vcmo) v(int_reset_a)
set wr_singlescale
set wr_vecnames
wrdata agreement.dat v(clk) v(rst_n) v(bitstream) v(cal_done) v(vdd) v(vrefp) v(vrefn) v(xa.out1p) v(xa.out1n) v(xa.out2p) v(xa.out2n) v(xa.vcmo) v(int_reset_a)
.endc
.end
