aucal-expo power-up bench: supply ramp, calibration after a wait, a 10 nA crossing, then a calibration with a settled bias
.include $ROOT/cells/aucal_channel.spice
.model aucal_cal_model d_cosim simulation="$ROOT/build/cosim/aucal_cal_cosim.so" delay=100p

* rst_n released wait_us + 15 ns after vdd is up (mid clock-low); the
* reference ref_us + 15 ns after it, or 1 us after rst_n falls if later
.param wait_us = 10
.param ref_us = 14
* supply: 0 to vdd in 100 ns from 10 ns, no initial condition
Vdd vdd 0 pwl(0 0 10n 0 110n {vdd})
* clock, 50 MHz, running from the start
Vclk clks 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
Rclk clks clk 100
* threshold: 10 kohm source, set before each release
Vth vths 0 dc 0.8
Rth vths vth 10k
* bias reference, 1 uA from the start
Iib vdd ibias dc 1u
Rib vdd ibias 100Meg
* control pins: 1 kohm drivers; cal_en and sel tied to vdd
Vrst rsts 0 dc 0
Rrst rsts rst_n 1k
Crst rst_n 0 100f
Rcalen vdd cal_en 1k
Rpx 0 px_rst 1k
Rsel vdd sel 1k
* photocurrent, 10 nA once the supply is up
Iph pd 0 pwl(0 0 10n 0 110n 10n)
* out load: readout gate, wire
Cout out 0 5f
Xch vdd 0 clk vth ibias rst_n cal_en px_rst sel pd out done t6 t5 t4 t3 t2 t1 t0 col
+ aucal_channel
.csparam stepv = {step}
.csparam vddp = {vdd}
.csparam waitv = {wait_us * 1e-6}
.csparam refv = {ref_us * 1e-6}
.option klu
.save v(vdd) v(rst_n) v(out) v(done) v(col) v(vth) v(clk) v(xch.rst_b) v(xch.xpwr.vbp)
+ v(ibias) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vhalf = vddp / 2
set vh = $&vhalf
* releases: 125 ns = 110 ns (vdd up) + 15 ns, mid clock-low
let trel1 = 125e-9 + waitv
let trel2 = 125e-9 + refv
* tstop bounds the run; the reference may move later (below)
let tbound = refv
if tbound < waitv + 8e-6
  let tbound = waitv + 8e-6
end
let tstop = 125e-9 + tbound + 1.2e-6
set tstops = $&tstop
* threshold from the reset column 20 ns before the release
let tr = trel1 - 20e-9
set trs = $&tr
stop when time > $trs
* steps of at most 0.2 ns: decisions near the threshold scatter at 1 ns (R14)
tran 1n $tstops 0 0.2n uic
delete all
meas tran colr find v(col) at=$&tr
let vthv = colr - stepv
alter vth dc = vthv
set trs = $&trel1
stop when time > $trs
resume
delete all
alter vrst dc = vddp
let tus = trel1 * 1e6
echo "progress: rst_n released at $&tus us"
* power-up calibration, capped 1 us after the release
let tcap = trel1 + 1e-6
set tcaps = $&tcap
stop when v(done) > $vh
stop when time > $tcaps
resume
delete all
let n = length(time) - 1
let tus = time[n] * 1e6
echo "progress: first calibration ended at $&tus us"
* the pixel's release, then its 10 nA crossing (capped 4 us)
let tcap = time[n] + 60e-9
set tcaps = $&tcap
stop when v(xch.rst_b) > $vh
stop when time > $tcaps
resume
delete all
let n = length(time) - 1
let tcap = time[n] + 4e-6
set tcaps = $&tcap
stop when v(out) > $vh
stop when time > $tcaps
resume
delete all
let n = length(time) - 1
* the out pulse's reset of the pixel, then rst_n low
let tcap = time[n] + 100e-9
set tcaps = $&tcap
stop when time > $tcaps
resume
delete all
let tus = time[length(time) - 1] * 1e6
echo "progress: crossing phase ended at $&tus us; rst_n low"
alter vrst dc = 0
* the reference calibration, the same way, at least 1 us after rst_n fell
let tlow = time[length(time) - 1]
if trel2 < tlow + 1e-6
  let trel2 = 125e-9 + 20e-9 * ceil((tlow + 1e-6 - 125e-9) / 20e-9)
end
let tend = trel2 + 1.2e-6
set tends = $&tend
let tr = trel2 - 20e-9
set trs = $&tr
stop when time > $trs
resume
delete all
meas tran colr find v(col) at=$&tr
let vthv = colr - stepv
alter vth dc = vthv
set trs = $&trel2
stop when time > $trs
resume
delete all
alter vrst dc = vddp
let tus = trel2 * 1e6
echo "progress: rst_n released at $&tus us"
stop when time > $tends
resume
wrdata pu.txt v(vdd) v(rst_n) v(xch.rst_b) v(out) v(done) v(col) v(vth) v(clk) v(xch.xpwr.vbp) v(ibias) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
