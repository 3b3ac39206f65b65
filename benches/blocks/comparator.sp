Kauvet blocks: comparator threshold, strobed by clockgen, found by a search servo
.include HEADER
.include NETLIST
GEAR
* The latch's decision moves by a millivolt or more with the integration error at the
* default reltol. It settles below a microvolt at 1e-5.
.options reltol=1e-5

.param tclk=3.90625u
* the servo starts after the first decision, which comes as clock 0 falls
.param tservo={tclk+0.5u} reach=8m

* bench: supply, references, reference current and clock as in the modulator bench
Vsupply vdd_s 0 {vdd}
Rsupply vdd_s vdd 1
Vrefp vrefp 0 1.35
Vrefn vrefn 0 0.45
Iref iref 0 10u
Vclk clk_s 0 pulse(0 {vdd} {tclk/2} 5n 5n {tclk/2-5n} {tclk})
Rclk clk_s clk 50
Vcal cal_a 0 0
Vstrobeen strobe_en_a 0 {vdd}
xbuf1 vdd 0 cal_a cal logicbuf
xbuf4 vdd 0 strobe_en_a strobe_en logicbuf

* the product's clocks, mux and comparator, with q on clockgen's bit input as in the product
* and chop low
xbias vdd 0 iref vbn vbnc vbp vbpc vcmo bias
xclock vdd 0 clk q cal strobe_en phi1 phi2 s1 s1d s1db s2 s2d s2db dacp dacpb dacn dacnb strobe
+ 0 vdd chaclock chbclock clockgen
xmux vdd 0 cal vcmo vcmo cmpsp cmpsn cmpp cmpn calmux
xcmp vdd 0 cmpp cmpn strobe q qb comparator
xbuf12 vdd 0 q bitstream logicbuf
Cbitstream bitstream 0 50f

* the integrators' switch gates, as clockgen's loads
Cphi1 phi1 0 50f
Cphi2 phi2 0 50f
Cs1 s1 0 150f
Cs1d s1d 0 150f
Cs1db s1db 0 150f
Cs2 s2 0 150f
Cs2d s2d 0 150f
Cs2db s2db 0 150f
Cdacp dacp 0 150f
Cdacpb dacpb 0 150f
Cdacn dacn 0 150f
Cdacnb dacnb 0 150f

* Search servo, a bench instrument. It integrates -q into thr at a rate that halves every clock,
* so each decision moves the input by half the previous step, as in a SAR.
Bsearchp cmpsp 0 V=v(vcmo)+0.5*v(thr)
Bsearchn cmpsn 0 V=v(vcmo)-0.5*v(thr)
Cthr thr 0 1n
Rthr thr 0 1e12
Bthr 0 thr I={1n*reach*ln(2)/tclk}*(time > tservo ? exp(-(time-tservo)*ln(2)/tclk) : 0)*(v(q) > {vdd/2} ? -1 : 1)

.control
tran 20n 48.8u
set wr_singlescale
set wr_vecnames
wrdata comparator.dat v(strobe) v(thr) v(q)
.endc
.end
