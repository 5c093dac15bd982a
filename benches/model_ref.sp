aucal-expo model bench, transistor reference: calibration, then one crossing at 3 nA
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
* photocurrent, 3 nA
Iph pd 0 dc 3n
* out load: readout gate, wire
Cout out 0 5f
Xch vdd 0 clk vth ibias rst_n cal_en px_rst sel pd out done t6 t5 t4 t3 t2 t1 t0 col
+ aucal_channel
.csparam stepv = {step}
.option klu
.save v(vdd) v(rst_n) v(out) v(done) v(col) v(vth) v(vths) v(clk) v(xch.rst_b)
+ v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* caps: 1.5 x an estimate of 45 fF x step / 0.75 V at 3 nA
let est3 = 45e-15 * (stepv / 0.75) / 3e-9
let tstop = 1.2e-6 + 1e-6 + 1.5 * est3
set tstops = $&tstop
* reset level, read 0.3 ns before a rising edge (as channel.sp)
let tr = 89.8e-9
set trs = $&tr
stop when time > $trs
* steps of at most 0.2 ns (R14)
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
  let vthv = colr - stepv
  alter vth dc = vthv
  let trel = tr + 95.2e-9
  set trels = $&trel
  stop when time > $trels
  resume
  delete all
  alter vrst dc = vddv
else
  echo "model_ref: the column reset level did not settle"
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
    echo "model_ref: no lock by the cap"
    let going = 0
  end
  let tprev = time[n]
end
* integration start, then the crossing, then out high
if going
  let tcap = tprev + 60e-9
  set tcaps = $&tcap
  stop when v(xch.rst_b) > $vh
  stop when time > $tcaps
  resume
  delete all
  let n = length(time) - 1
  if v(xch.rst_b)[n] < vhalf
    echo "model_ref: the pixel did not start integrating"
    let going = 0
  end
end
if going
  let tcap = time[n] + 1.5 * est3
  set tcaps = $&tcap
  stop when v(out) > $vh
  stop when time > $tcaps
  resume
  delete all
  let n = length(time) - 1
  if v(out)[n] < vhalf
    echo "model_ref: no crossing by the cap"
    let going = 0
  end
end
* a few ns more: out's whole rise in the record
if going
  let tend = time[n] + 2e-9
  set tends = $&tend
  stop when time > $tends
  resume
end
wrdata ref.txt v(rst_n) v(xch.rst_b) v(out) v(done) v(col) v(vth) v(vths) v(clk) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
