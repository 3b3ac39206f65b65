Kauvet modulator: whole circuit, calibration then a +0.4 V conversion
.include $ROOT/circuits/kauvet_analog.spice
.include $ROOT/circuits/kauvet.spice

.param tclk=3.90625u tramp=10u vin=0.4 chop=0
.param trst={tramp+4.25*tclk}
.param tstop={tramp+344*tclk}

* supply and references ramp together, then hold
Vsupply vdd_s 0 pwl(0 0 {tramp} {vdd})
Rsupply vdd_s vdd 1
Vrefp vrefp_s 0 pwl(0 0 {tramp} 1.35)
Rrefp vrefp_s vrefp 50
Vrefn vrefn_s 0 pwl(0 0 {tramp} 0.45)
Rrefn vrefn_s vrefn 50
Iref iref 0 pwl(0 0 {tramp} 10u)

* differential input behind 10 kohm on each side
Vinp inp_s 0 pwl(0 0 {tramp} {0.9+vin/2})
Rinp inp_s inp 10k
Vinn inn_s 0 pwl(0 0 {tramp} {0.9-vin/2})
Rinn inn_s inn 10k

* 256 kHz clock with 5 ns edges from the end of the ramp, reset released 4 clocks later
Vclk clk_s 0 pulse(0 {vdd} {tramp} 5n 5n {tclk/2-5n} {tclk})
Rclk clk_s clk 50
Vrst rst_s 0 pwl(0 0 {trst} 0 {trst+5n} {vdd})
Rrst rst_s rst_n 50

* chop = 1 selects the chopped mode from power-up. chop = 2 changes mode four times early in the
* 256 decisions that follow cal_done (near clock 80): unchopped from clock 87.25, chopped from
* 93.25, unchopped from 96.25 and chopped from 100.25 to the end, each a quarter clock into
* phase 1. Both falls find the chopper in state B.
.param chopped={min(chop, 1)*vdd} moving={max(chop-1, 0)*vdd}
Vchop chop_s 0 pwl(0 0 {tramp} {chopped} {tramp+87.25*tclk} {chopped}
+ {tramp+87.25*tclk+1n} {chopped-moving} {tramp+93.25*tclk} {chopped-moving}
+ {tramp+93.25*tclk+1n} {chopped} {tramp+96.25*tclk} {chopped}
+ {tramp+96.25*tclk+1n} {chopped-moving} {tramp+100.25*tclk} {chopped-moving}
+ {tramp+100.25*tclk+1n} {chopped})
Rchop chop_s chop 50

xk vdd 0 inp inn vrefp vrefn iref clk rst_n chop bitstream cal_done kauvet
Cbit bitstream 0 50f
Cdone cal_done 0 50f


.save v(clk) v(rst_n) v(bitstream) v(cal_done) v(vdd) v(vrefp) v(vrefn)
.save v(xk.xa.out1p) v(xk.xa.out1n) v(xk.xa.out2p) v(xk.xa.out2n) v(xk.xa.vcmo)
.save v(chop) v(xk.xa.cha) v(xk.xa.chb)
.save v(xk.xa.trim5) v(xk.xa.trim4) v(xk.xa.trim3) v(xk.xa.trim2) v(xk.xa.trim1) v(xk.xa.trim0)
.save i(vsupply)
.tran 100n {tstop}

.control
run
* conversion window, from reset release plus 100 clocks to the end
meas tran supply_current avg i(vsupply) from=416.25u to=1353.75u
meas tran supply_voltage avg v(vdd) from=416.25u to=1353.75u
let power = -supply_current*supply_voltage*1e6
echo "power_uw = $&power"
set wr_singlescale
set wr_vecnames
wrdata modulator.dat v(clk) v(rst_n) v(bitstream) v(cal_done) v(vdd) v(vrefp) v(vrefn) v(xk.xa.out1p) v(xk.xa.out1n) v(xk.xa.out2p) v(xk.xa.out2n) v(xk.xa.vcmo) v(xk.xa.trim5) v(xk.xa.trim4) v(xk.xa.trim3) v(xk.xa.trim2) v(xk.xa.trim1) v(xk.xa.trim0) v(chop) v(xk.xa.chb)
.endc
.end
