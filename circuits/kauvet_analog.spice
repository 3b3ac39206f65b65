* kauvet_analog: the modulator's analog blocks, with buffers on every logic input
.subckt kauvet_analog vdd vss inp inn vrefp vrefn iref clk bitstream cal_done q
+ cal_a ota_reset_a int_reset_a strobe_en_a cal_done_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a
+ trim_half_a chop_a

* bias and clocks
xbias vdd vss iref vbn vbnc vbp vbpc vcmo bias
xclock vdd vss clk q cal strobe_en phi1 phi2 s1 s1d s1db s2 s2d s2db dacp dacpb dacn dacnb strobe
+ chop cal_done cha chb clockgen

* first integrator, summing nodes at VCMI = vrefn
xint1 vdd vss inp inn vrefp vrefn vrefn x1p x1n out1p out1n s1 s1d s1db s2 s2d s2db
+ dacp dacpb dacn dacnb cal ota_reset int_reset integrator1
xota1 vdd vss x1p x1n out1p out1n vcmo vbn vbnc vbp vbpc phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0
+ trim_half cha chb ota1

* second integrator
xint2 vdd vss out1p out1n vrefp vrefn vrefn vcmo x2p x2n out2p out2n s1 s1d s1db s2 s2d s2db
+ dacp dacpb dacn dacnb int_reset integrator2
xota2 vdd vss x2p x2n out2p out2n vcmo vbn vbnc vbp vbpc phi1 phi2 ota2

* quantizer
xmux vdd vss cal out1p out1n out2p out2n cmpp cmpn calmux
xcmp vdd vss cmpp cmpn strobe q qb comparator

* logic inputs drive the switches only through inverters
xbuf1 vdd vss cal_a cal logicbuf
xbuf2 vdd vss ota_reset_a ota_reset logicbuf
xbuf3 vdd vss int_reset_a int_reset logicbuf
xbuf4 vdd vss strobe_en_a strobe_en logicbuf
xbuf5 vdd vss trim5_a trim5 logicbuf
xbuf6 vdd vss trim4_a trim4 logicbuf
xbuf7 vdd vss trim3_a trim3 logicbuf
xbuf8 vdd vss trim2_a trim2 logicbuf
xbuf9 vdd vss trim1_a trim1 logicbuf
xbuf10 vdd vss trim0_a trim0 logicbuf
xbuf13 vdd vss trim_half_a trim_half logicbuf
xbuf11 vdd vss cal_done_a cal_done logicbuf
xbuf14 vdd vss chop_a chop logicbuf
xbuf12 vdd vss q bitstream logicbuf
.ends kauvet_analog
