* comparator alone: offset from a slow ramp in both directions, decision time at 1 mV

* strobe k rises at ts0 + k*tclk. Strobe 0 clears q, strobes 1 to 8 see +-1 mV alternating,
* 9 to 149 ramp up through zero to +32 mV and 150 to 290 ramp back down to -32 mV. The ramps
* take 1 mV steps beyond 2 mV and 0.05 mV steps within it, so that the switching points are
* found to 25 uV, and an offset up to twice the row's limit is still found.
* Every corner of the input lies half a clock away from the strobe edges: a corner on an edge
* differs from it by rounding alone, and the time step then collapses.
.param tclk=3.90625u ts0=1u vcm=0.9 rin=1k
.param nstrobe=291 nalternate=8 tstop={ts0+nstrobe*tclk}
.csparam tclk={tclk}
.csparam ts0={ts0}
.csparam nstrobe={nstrobe}
.csparam nalternate={nalternate}

* At the configuration's reltol of 3e-4, gear takes steps long enough to hold the latch at its
* balance point for a whole strobe with 1 mV across it, and the decision moves by a few tenths
* of a millivolt from strobe to strobe. At 1e-5 neither is seen.
.options reltol=1e-5

Vdd vdd 0 {vdd}

* the product's short strobe pulse, 10 ns long with edges of 0.2 ns, as clockgen gives at ss_cold
Vstrobe strobe 0 pulse(0 {vdd} {ts0} 0.2n 0.2n 10n {tclk})

* differential input d, held flat across each strobe in the alternating part
Vd d 0 pwl(0 -20m
+ {ts0+0.5*tclk} -20m {ts0+0.5*tclk+1n} 1m
+ {ts0+1.5*tclk} 1m {ts0+1.5*tclk+1n} -1m
+ {ts0+2.5*tclk} -1m {ts0+2.5*tclk+1n} 1m
+ {ts0+3.5*tclk} 1m {ts0+3.5*tclk+1n} -1m
+ {ts0+4.5*tclk} -1m {ts0+4.5*tclk+1n} 1m
+ {ts0+5.5*tclk} 1m {ts0+5.5*tclk+1n} -1m
+ {ts0+6.5*tclk} -1m {ts0+6.5*tclk+1n} 1m
+ {ts0+7.5*tclk} 1m {ts0+7.5*tclk+1n} -1m
+ {ts0+8.5*tclk} -1m {ts0+8.5*tclk+1n} -32m
+ {ts0+38.5*tclk} -2m {ts0+118.5*tclk} 2m {ts0+148.5*tclk} 32m
+ {ts0+149.5*tclk} 32m {ts0+179.5*tclk} 2m {ts0+259.5*tclk} -2m {ts0+289.5*tclk} -32m)

* inputs about the OTA output common mode, each through a mux switch's resistance, so that
* kickback reaches them
Vcm cm 0 {vcm}
Einp inp_s cm d 0 0.5
Einn inn_s cm d 0 -0.5
Rinp inp_s inp {rin}
Rinn inn_s inn {rin}

* q drives clockgen's bit input and the bitstream buffer, about 10 fF of gate and 5 fF of wire;
* qb drives nothing
xcmp vdd 0 inp inn strobe q qb comparator
Cq q 0 15f

.save v(vdd) v(strobe) v(d) v(q) v(qb) v(xcmp.set) v(xcmp.reset)
.tran 100n {tstop}

.control
run
let half = 0.5 * v(vdd)[0]

* Decision at every strobe, read 200 ns after its edge while the SR latch holds it. A failed
* measure keeps its old value, so each one starts from a value that no run can give, and a
* run with any of them left over prints no figure that depends on them.
let missing = 0
let vin = vector(nstrobe)
let bit = vector(nstrobe)
let k = 0
while k lt nstrobe
  let tin = ts0 + k * tclk + 1n
  let tbit = ts0 + k * tclk + 200n
  let vnow = 1
  let qnow = -1
  meas tran vnow find v(d) at=$&tin
  meas tran qnow find v(q) at=$&tbit
  if (vnow eq 1) | (qnow lt 0)
    let missing = missing + 1
  end
  let vin[k] = vnow
  let bit[k] = qnow gt half
  let k = k + 1
end

* q must follow the sign of any input of 1 mV or more
let wrong = 0
let k = 1
while k lt nstrobe
  if abs(vin[k]) gt 0.99m
    if (vin[k] gt 0) ne bit[k]
      let wrong = wrong + 1
    end
  end
  let k = k + 1
end

* Switching points. Each is the middle of the span between the first decision of the new sign
* and the last of the old one, which are neighbours unless the ramp flips more than once.
let first = nalternate + 1
let turn = first + 141
let flips_up = 0
let flips_down = 0
let k = first + 1
while k lt nstrobe
  if bit[k] ne bit[k - 1]
    if k lt turn
      let flips_up = flips_up + 1
      if bit[k] & (flips_up eq 1)
        let up_new = vin[k]
      end
      if bit[k - 1] eq 0
        let up_old = vin[k - 1]
      end
    end
    if k gt turn
      let flips_down = flips_down + 1
      if (bit[k] eq 0) & (flips_down eq 1)
        let down_new = vin[k]
      end
      if bit[k - 1]
        let down_old = vin[k - 1]
      end
    end
  end
  let k = k + 1
end
let ends_right = (bit[first] eq 0) & bit[turn - 1] & bit[turn] & (bit[nstrobe - 1] eq 0)

* decision times of the alternating strobes, to the later of q and qb and to set or reset; a
* strobe whose outputs have not both moved by the time its bit is read has no decision time
let decision = 0
let latch = 0
let untimed = 0
let k = 1
while k le nalternate
  let tfrom = ts0 + k * tclk - 2n
  let tedge = -1
  let tq = -1
  let tqb = -1
  let tlatch = -1
  meas tran tedge when v(strobe)=$&half rise=1 td=$&tfrom
  meas tran tq when v(q)=$&half cross=1 td=$&tedge
  meas tran tqb when v(qb)=$&half cross=1 td=$&tedge
  if k % 2
    meas tran tlatch when v(xcmp.set)=$&half rise=1 td=$&tedge
  else
    meas tran tlatch when v(xcmp.reset)=$&half rise=1 td=$&tedge
  end
  if (tedge lt 0) | (tq lt 0) | (tqb lt 0) | (tlatch lt 0)
    let untimed = untimed + 1
  else
    if max(tq, tqb) gt tedge + 200n
      let untimed = untimed + 1
    end
  end
  let decision = max(decision, max(tq, tqb) - tedge)
  let latch = max(latch, tlatch - tedge)
  let k = k + 1
end

echo "missing_measures = $&missing"
echo "untimed_decisions = $&untimed"
if missing eq 0
  echo "wrong_decisions = $&wrong"
  echo "flips_up = $&flips_up"
  echo "flips_down = $&flips_down"
end
if (missing eq 0) & ends_right & (flips_up gt 0) & (flips_down gt 0)
  let up = 0.5 * (up_new + up_old)
  let down = 0.5 * (down_new + down_old)
  let offset = 1000 * 0.5 * (up + down)
  let offset_abs = abs(offset)
  let hysteresis = 1000 * (up - down)
  echo "offset_mv = $&offset"
  echo "offset_abs_mv = $&offset_abs"
  echo "hysteresis_mv = $&hysteresis"
end
if (missing eq 0) & (untimed eq 0)
  let decision_ns = 1e9 * decision
  let latch_ns = 1e9 * latch
  echo "decision_ns = $&decision_ns"
  echo "set_reset_ns = $&latch_ns"
end
.endc
.end
