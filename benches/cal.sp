aucal-expo cal bench: offset before and after start-up calibration
* The whole channel (transistors, calibration FSM in d_cosim), one mismatch sample and
* ONE transient a run (review R12). v(ph) marks the phases for the post script:
*  0  pixel held in reset by px_rst; col read once a clock until it settles, vth = it -
*     step; reset release 95 ns later (mid clock-low), cal_en = 1: calibration, lock
*  1  in operation, through pixel and follower: 100 nA to vth + 150 mV, 20 nA to
*     vth + 12 mV, then a coarse ramp of 1 mV a clock to the decision (the pixel
*     resets itself)
*  2  the same approach to 20 mV above the coarse decision, then 1 mV a clock to 5 mV
*     above it
*  3  fine ramp 0.1 mV a clock (review R6) to the decision: offset_after
*  4  inputs driven alike: pixel deselected, col from a 10 kohm source like vth's,
*     coarse ramp 1 mV a clock from about vth + 7 mV
*  5  fine ramp 0.1 mV a clock from 2.5 mV above the coarse decision: offset_shorted
*  6  FSM reset again with cal_en = 0 (lock at mid code 64), inputs driven alike, col
*     held at vth + 20 mV, then a coarse ramp of 2 mV a clock
*  7  ramp 0.25 mV a clock from 4 mV above that decision: offset_before
* Each slow stretch is long enough for the column to settle from the faster one before
* it (the follower's and the input network's lag grow with the rate). Levels are read
* as the comparator reads them, 0.3 ns before a rising clock edge, once a clock; the
* photocurrents for the ramps come from the column's fall at 100 nA. The source ramps
* are a bench B-source whose start, rate and start time are altered.
* The post script (python3 -m aucal.posts cal) prints offset_before_mV, offset_after_mV,
* offset_shorted_mV, cal_vs_op_mV, lock_cycles, trim_code and the fine ramps' rates.
.include $ROOT/cells/aucal_channel.spice
.model aucal_cal_model d_cosim simulation="$ROOT/build/cosim/aucal_cal_cosim.so" delay=100p

Vdd vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
Rclk clks clk 100
Vth vths 0 dc 0.8
Rth vths vth 10k
Iib vdd ibias dc 1u
Rib vdd ibias 100Meg
* control pins: 1 kohm drivers; rst_n and px_rst stepped by the control block
Vrst rsts 0 dc 0
Rrst rsts rst_n 1k
Crst rst_n 0 100f
Vcalen calens 0 dc {vdd}
Rcalen calens cal_en 1k
Vpx pxs 0 dc {vdd}
Rpx pxs px_rst 1k
Vsel sels 0 dc {vdd}
Rsel sels sel 1k
Iph pd 0 dc 100n
Cout out 0 5f
* column source of phases 4-7: ramp = start - rate (mV a clock) x (time - t0 in us),
* through 10 kohm like vth's; 1 Tohm (off) before
Vra ra 0 dc 0.8
Vrr rr 0 dc 0
Vrt rt 0 dc 0
Bcol cols 0 V = v(ra) - v(rr) * 5e4 * max(time - v(rt) * 1e-6, 0)
Rcols cols col 1e12
Xch vdd 0 clk vth ibias rst_n cal_en px_rst sel pd out done t6 t5 t4 t3 t2 t1 t0 col
+ aucal_channel
* bench probes: the step, and the phase marker
Vstepref nstep 0 {step}
Vph ph 0 dc 0
.option klu
.save v(vdd) v(out) v(done) v(col) v(vth) v(vths) v(cols) v(clk) v(rst_n) v(xch.rst_b) v(ph)
+ v(nstep) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* One transient; each stretch ends at a stop, a read loop or an out edge. Levels are
* read 0.3 ns before a rising clock edge (mid level at 10.1 ns + k x 20 ns).
* Time steps of at most 0.2 ns: with the 1 ns default the decisions near the threshold
* scattered over about 3 mV (doc/failures.md).
* phase 0: reset level (col read once a clock until it moves less than 0.1 mV a clock,
* at most 50 reads), threshold, release 95.2 ns after that read (mid clock-low), calibration
let tr = 89.8e-9
set trs = $&tr
stop when time > $trs
tran 1n 12u 0 0.2n
delete all
meas tran cprev find v(col) at=$&tr
let vddv = v(vdd)[0]
* logic levels judged at vdd / 2, as the post script judges them
let vhalf = vddv / 2
set vh = $&vhalf
let going = 0
let nread = 0
while nread < 50
  let tr = tr + 20e-9
  set trs = $&tr
  stop when time > $trs
  resume
  delete all
  meas tran colr find v(col) at=$&tr
  if abs(colr - cprev) < 0.1e-3
    let going = 1
    break
  end
  let cprev = colr
  let nread = nread + 1
end
if going = 0
  echo "cal bench: the column reset level did not settle in 50 clocks; no record"
end
if going
let vthv = colr - v(nstep)[0]
echo "col_reset_V = $&colr"
alter vth dc = vthv
let trel = tr + 95.2e-9
set trels = $&trel
stop when time > $trels
resume
delete all
alter vrst dc = vddv
alter vpx dc = 0
stop when v(done) > $vh
resume
delete all

* phase 1: in operation, 100 nA to vth + 150 mV (the last two reads give the column's
* fall per ampere), 20 nA to vth + 12 mV, then 1 mV a clock to the decision
alter vph dc = 1
let tr = 20e-9 * (floor((time[length(time) - 1] - 10.1e-9) / 20e-9) + 1) + 9.8e-9
let lvl = vthv + 0.15
let cprev = 10
while 1
  set trs = $&tr
  stop when time > $trs
  resume
  delete all
  meas tran cr find v(col) at=$&tr
  let tr = tr + 20e-9
  if cr < lvl
    break
  end
  let cprev = cr
end
let kcol = (cprev - cr) / 20e-9 / 100e-9
let icoarse = 1e-3 / 20e-9 / kcol
let ifine = 0.1e-3 / 20e-9 / kcol
alter iph dc = 20n
let lvl = vthv + 0.012
while 1
  set trs = $&tr
  stop when time > $trs
  resume
  delete all
  meas tran cr find v(col) at=$&tr
  let tr = tr + 20e-9
  if cr < lvl
    break
  end
end
alter iph dc = icoarse
stop when v(out) > $vh
resume
delete all
* the deciding edge: the last rising edge before out rose
let te = 20e-9 * floor((time[length(time) - 1] - 10.1e-9) / 20e-9) + 9.8e-9
meas tran dco find v(col) at=$&te
let dfire = dco - vthv
stop when v(out) < $vh
resume
delete all

* phase 2: the pixel restarts from reset: the same approach to 20 mV above the coarse
* decision (20 nA falls about 9 mV a clock, and the column lags by up to 6 mV more), then
* 1 mV a clock to 5 mV above it (the coarse decision lies up to 1 mV below the threshold)
alter vph dc = 2
alter iph dc = 100n
let tr = 20e-9 * (floor((time[length(time) - 1] - 10.1e-9) / 20e-9) + 1) + 9.8e-9
let lvl = vthv + 0.15
while 1
  set trs = $&tr
  stop when time > $trs
  resume
  delete all
  meas tran cr find v(col) at=$&tr
  let tr = tr + 20e-9
  if cr < lvl
    break
  end
end
alter iph dc = 20n
let lvl = vthv + dfire + 0.020
while 1
  set trs = $&tr
  stop when time > $trs
  resume
  delete all
  meas tran cr find v(col) at=$&tr
  let tr = tr + 20e-9
  if cr < lvl
    break
  end
end
alter iph dc = icoarse
let lvl = vthv + dfire + 5e-3
while 1
  set trs = $&tr
  stop when time > $trs
  resume
  delete all
  meas tran cr find v(col) at=$&tr
  let tr = tr + 20e-9
  if cr < lvl
    break
  end
end

* phase 3: fine ramp to the decision and the end of its out pulse
alter vph dc = 3
alter iph dc = ifine
stop when v(out) > $vh
resume
delete all
stop when v(out) < $vh
resume
delete all

* phase 4: inputs driven alike, 1 mV a clock from about vth + 7 mV (the sink drops
* about 20 mV across the 10 kohm)
alter vph dc = 4
alter vsel dc = 0
alter iph dc = 0
let tnow = time[length(time) - 1]
let vstart = vthv + 0.027
alter vra dc = vstart
alter vrr dc = 1
alter vrt dc = tnow * 1e6
alter rcols r = 10k
stop when v(out) > $vh
resume
delete all
let te = 20e-9 * floor((time[length(time) - 1] - 10.1e-9) / 20e-9) + 9.8e-9
meas tran dco find v(col) at=$&te
meas tran sco find v(cols) at=$&te
let drop = sco - dco

* phase 5: the source steps to 2.5 mV above the coarse decision; once out has cleared,
* 0.1 mV a clock to one clock past the decision
let vstart = sco + 2.5e-3
alter vra dc = vstart
alter vrr dc = 0
stop when v(out) < $vh
resume
delete all
alter vph dc = 5
let tnow = time[length(time) - 1]
alter vrr dc = 0.1
alter vrt dc = tnow * 1e6
stop when v(out) > $vh
resume
delete all
stop when v(clk) < $vh
resume
delete all
stop when v(clk) > $vh
resume
delete all

* phase 6: before calibration: the FSM reset with cal_en = 0 (locks at mid code), col
* held at vth + 20 mV to three clocks past done (the inputs settle), then 2 mV a clock
alter vph dc = 6
alter vcalen dc = 0
alter vrst dc = 0
let vstart = vthv + 0.02 + drop
alter vra dc = vstart
alter vrr dc = 0
let trel = 20e-9 * floor((time[length(time) - 1] - 10.1e-9) / 20e-9) + 10.1e-9 + 35e-9
set trels = $&trel
stop when time > $trels
resume
delete all
alter vrst dc = vddv
stop when v(done) > $vh
resume
delete all
let thold = time[length(time) - 1] + 60e-9
set tholds = $&thold
stop when time > $tholds
resume
delete all
let tnow = time[length(time) - 1]
alter vrr dc = 2
alter vrt dc = tnow * 1e6
stop when v(out) > $vh
resume
delete all
let te = 20e-9 * floor((time[length(time) - 1] - 10.1e-9) / 20e-9) + 9.8e-9
meas tran sco find v(cols) at=$&te

* phase 7: the source steps to 4 mV above that decision; once out has cleared,
* 0.25 mV a clock to one clock past the decision
let vstart = sco + 4e-3
alter vra dc = vstart
alter vrr dc = 0
stop when v(out) < $vh
resume
delete all
alter vph dc = 7
let tnow = time[length(time) - 1]
alter vrr dc = 0.25
alter vrt dc = tnow * 1e6
stop when v(out) > $vh
resume
delete all
stop when v(clk) < $vh
resume
delete all
stop when v(clk) > $vh
resume
delete all
wrdata cal.txt v(rst_n) v(xch.rst_b) v(out) v(done) v(col) v(vth) v(vths) v(clk) v(ph) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
end
.endc
.end
