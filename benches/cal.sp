aucal-expo cal bench: offset before and after start-up calibration
.include $ROOT/cells/aucal_channel.spice
.model aucal_cal_model d_cosim simulation="$ROOT/build/cosim/aucal_cal_cosim.so" delay=100p

Vdd vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
Rclk clks clk 100
Vth vths 0 dc 0.8
* threshold source; make threshold_line sweeps it (R16)
.param rth = 10k
Rth vths vth {rth}
Iib vdd ibias dc 1u
Rib vdd ibias 100Meg
* control pins: 1 kohm drivers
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
* column source, phases 4-7: start - rate (mV a clock) x (t - t0 in us)
* through 10 kohm like vth's; 1 Tohm (off) before
Vra ra 0 dc 0.8
Vrr rr 0 dc 0
Vrt rt 0 dc 0
Bcol cols 0 V = v(ra) - v(rr) * 5e4 * max(time - v(rt) * 1e-6, 0)
Rcols cols col 1e12
Xch vdd 0 clk vth ibias rst_n cal_en px_rst sel pd out done t6 t5 t4 t3 t2 t1 t0 col
+ aucal_channel
* probes: step, phase marker
Vstepref nstep 0 {step}
* phases 6 and 7 (offset before calibration) with --at cal_before=1 (make corners)
.param cal_before = 0
Vbefore nbefore 0 {cal_before}
Vph ph 0 dc 0
.option klu
.save v(vdd) v(out) v(done) v(col) v(vth) v(vths) v(cols) v(clk) v(rst_n) v(xch.rst_b) v(ph)
+ v(nstep) v(nbefore) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* reads 0.3 ns before a rising edge (mid level at 10.1 ns + k x 20 ns)
* steps <= 0.2 ns: at 1 ns decisions scattered over ~3 mV (doc/failures.md)
* phase 0: reset level, vth, release mid clock-low, calibration
let tr = 89.8e-9
set trs = $&tr
stop when time > $trs
tran 1n 12u 0 0.2n
delete all
meas tran cprev find v(col) at=$&tr
let vddv = v(vdd)[0]
* vdd/2: the post script's logic level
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

* phase 1: 100 nA, 20 nA, then 1 mV a clock to the decision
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
* col's fall per ampere, from the last two reads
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
* deciding edge: last rising edge before out
let te = 20e-9 * floor((time[length(time) - 1] - 10.1e-9) / 20e-9) + 9.8e-9
meas tran dco find v(col) at=$&te
let dfire = dco - vthv
stop when v(out) < $vh
resume
delete all

* phase 2: to 20 mV above the coarse decision (20 nA: ~9 mV a clock, the column
* lagging up to 6 mV more), then 1 mV a clock to 5 mV above it (the coarse decision
* lies up to 1 mV below vth)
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

* phase 3: fine ramp to the decision
alter vph dc = 3
alter iph dc = ifine
stop when v(out) > $vh
resume
delete all
stop when v(out) < $vh
resume
delete all

* phase 4: inputs alike, from ~vth + 7 mV (sink drops ~20 mV on 10 kohm)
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

* phase 5: fine ramp from 2.5 mV above the decision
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

if v(nbefore)[0] > 0.5
* phase 6: cal_en = 0 (mid code); col held 3 clocks past done (inputs settle)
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

* phase 7: ramp from 4 mV above that decision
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
end
wrdata cal.txt v(rst_n) v(xch.rst_b) v(out) v(done) v(col) v(vth) v(vths) v(clk) v(ph) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
end
.endc
.end
