aucal-expo channel bench: calibration lock, then one crossing each at 10, 3 and 1 nA
.include $ROOT/cells/aucal_channel.spice
.model aucal_cal_model d_cosim simulation="$ROOT/build/cosim/aucal_cal_cosim.so" delay=100p

Vdd vdd 0 {vdd}
* clock, 50 MHz
Vclk clks 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
Rclk clks clk 100
* threshold: 10 kohm source
Vth vths 0 dc 0.8
Rth vths vth 10k
* bias reference, 1 uA
Iib vdd ibias dc 1u
Rib vdd ibias 100Meg
* control pins: 1 kohm drivers
Vrst rsts 0 dc 0
Rrst rsts rst_n 1k
Crst rst_n 0 100f
Vcalen calens 0 dc {vdd}
Rcalen calens cal_en 1k
Vpx pxs 0 dc 0
Rpx pxs px_rst 1k
Vsel sels 0 dc {vdd}
Rsel sels sel 1k
* photocurrent: v(iph) in nA
Viph iph 0 dc 10
Bph pd 0 I = v(iph) * 1e-9
* out load: readout gate, wire
Cout out 0 5f
Xch vdd 0 clk vth ibias rst_n cal_en px_rst sel pd out done t6 t5 t4 t3 t2 t1 t0 col
+ aucal_channel
* the step, for .control
.csparam stepv = {step}
.option klu
.save v(vdd) v(rst_n) v(out) v(done) v(col) v(vth) v(vths) v(clk) v(xch.rst_b) v(iph)
+ v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* estimates; tstop only bounds the caps' sum
let est10 = 45e-15 * (stepv / 0.75) / 10e-9
let tstop = 1.2e-6 + 1e-6 + 1.5 * 1.5 * est10 * (1 + 10 / 3 + 10) + 1e-6
set tstops = $&tstop
* reset level, read 0.3 ns before a rising edge
* release mid clock-low (as cal.sp: 89.8 ns -> 185 ns)
let tr = 89.8e-9
set trs = $&tr
stop when time > $trs
* steps of at most 0.2 ns: decisions near the threshold scatter at 1 ns (R14)
tran 1n $tstops 0 0.2n
delete all
meas tran cprev find v(col) at=$&tr
let vddv = v(vdd)[0]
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
if going
  echo "col_reset_V = $&colr"
  let tus = tr * 1e6
  echo "progress: column reset level $&colr V at $&tus us; threshold set"
  let vthv = colr - stepv
  alter vth dc = vthv
  let trel = tr + 95.2e-9
  set trels = $&trel
  stop when time > $trels
  resume
  delete all
  alter vrst dc = vddv
else
  echo "channel bench: the column reset level did not settle"
end
* lock capped 1 us after the release
if going
  let tcap = trel + 1e-6
  set tcaps = $&tcap
  stop when v(done) > $vh
  stop when time > $tcaps
  resume
  delete all
  let n = length(time) - 1
  if v(done)[n] < vhalf
    echo "channel bench: no lock by the cap"
    let going = 0
  end
  let tdone = time[n]
  let tus = tdone * 1e6
  let code = 64*floor(v(t6)[n]/vddv + 0.5) + 32*floor(v(t5)[n]/vddv + 0.5) + 16*floor(v(t4)[n]/vddv + 0.5) + 8*floor(v(t3)[n]/vddv + 0.5) + 4*floor(v(t2)[n]/vddv + 0.5) + 2*floor(v(t1)[n]/vddv + 0.5) + floor(v(t0)[n]/vddv + 0.5)
  echo "progress: calibrated, trim code $&code, at $&tus us"
  let tprev = time[n]
end
* each integration: start, crossing, reset (current steps), pulse end
let iseq = vector(4)
let iseq[0] = 10
let iseq[1] = 3
let iseq[2] = 1
let iseq[3] = 0
let k = 0
let t10 = 0
while k < 3
  let icur = iseq[k]
  let inext = iseq[k + 1]
  if going
* start within 3 clocks; out at lock may hold the last
* calibration decision, not this crossing
    let tcap = time[length(time) - 1] + 60e-9
    set tcaps = $&tcap
    stop when v(xch.rst_b) > $vh
    stop when time > $tcaps
    resume
    delete all
    let n = length(time) - 1
    if v(xch.rst_b)[n] < vhalf
      echo "channel bench: the pixel did not start integrating"
      let going = 0
    end
  end
  if going
    if k eq 0
      let tcap = tprev + 1.5 * est10
    else
      let tcap = tprev + 1.5 * t10 * 10 / icur
    end
    set tcaps = $&tcap
    stop when v(out) > $vh
    stop when time > $tcaps
    resume
    delete all
    let n = length(time) - 1
    if v(out)[n] < vhalf
      echo "channel bench: no crossing by the cap"
      let going = 0
    end
    if k eq 0
      let t10 = time[n] - tdone
    end
  end
  if going
    let tus = time[n] * 1e6
    echo "progress: crossing at $&icur nA, at $&tus us"
  end
  if going
    let tcap = time[length(time) - 1] + 60e-9
    set tcaps = $&tcap
    stop when v(xch.rst_b) < $vh
    stop when time > $tcaps
    resume
    delete all
    let n = length(time) - 1
    if v(xch.rst_b)[n] > vhalf
      echo "channel bench: the pixel did not enter reset"
      let going = 0
    end
  end
  if going
    if inext > 0
      alter viph dc = inext
    end
    stop when v(out) < $vh
    stop when time > $tcaps
    resume
    delete all
    let n = length(time) - 1
    if v(out)[n] > vhalf
      echo "channel bench: the out pulse did not end"
      let going = 0
    end
    let tprev = time[n]
  end
  if time[length(time) - 1] >= tstop
    let going = 0
  end
  let k = k + 1
end
wrdata ch.txt v(rst_n) v(xch.rst_b) v(out) v(done) v(col) v(vth) v(vths) v(clk) v(iph) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
