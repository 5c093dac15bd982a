aucal-expo channel bench: calibration lock, then one crossing each at 10, 3 and 1 nA
* The whole channel as transistors with its calibration logic in d_cosim.
* Pass 1 measures the column reset level (the FSM held in reset keeps the pixel in
* reset); the threshold is then set to reset level - step (step from aucal_bias.spice).
* Passes 2-4: reset release, calibration, then the pixel integrates at 10, 3 and 1 nA;
* each pass stops once the first out pulse after lock has ended, capped at 1.5x the
* bench's own estimate of the crossing (10 nA: 45 fF over step/0.75 at the pd node; 3 and 1 nA:
* the 10 nA crossing scaled by the current).
* The deck prints col_reset_V; the post script (python3 -m aucal.posts channel) reads
* the waveforms this deck writes and prints works, t_cross_*_us, inv_tsat_nonlin_pct,
* lock_cycles, trim_code, col_min_V and short_pulses.
.include $ROOT/cells/aucal_channel.spice
.model aucal_cal_model d_cosim simulation="$ROOT/build/cosim/aucal_cal_cosim.so" delay=100p

Vdd vdd 0 {vdd}
* clock: 50 MHz, 200 ps edges, 100 ohm source
Vclk clks 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
Rclk clks clk 100
* threshold: a 10 kohm source; its value is set after pass 1
Vth vths 0 dc 0.8
Rth vths vth 10k
* bias reference: 1 uA with 100 Mohm of output resistance, from the supply
Iib vdd ibias dc 1u
Rib vdd ibias 100Meg
* control pins from the array's drivers (1 kohm); reset released at 100 ns
Vrst rsts 0 pwl(0 0 100n 0 100.2n {vdd})
Rrst rsts rst_n 1k
Vcalen calens 0 dc {vdd}
Rcalen calens cal_en 1k
Vpx pxs 0 dc 0
Rpx pxs px_rst 1k
Vsel sels 0 dc {vdd}
Rsel sels sel 1k
* photocurrent, pd to ground (the junction's own current is in the pixel)
Iph pd 0 dc 10n
* out drives the array's readout: a gate and its wire
Cout out 0 5f
Xch vdd 0 clk vth ibias rst_n cal_en px_rst sel pd out done t6 t5 t4 t3 t2 t1 t0 col
+ aucal_channel
* bench probes (measurement only, they drive nothing of the IP)
Vstepref nstep 0 {step}
.option klu
.save v(rst_n) v(out) v(done) v(col) v(vth) v(clk) v(xch.rst_b) v(nstep)
+ v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* pass 1: the column reset level
tran 0.1n 90n
meas tran colr find v(col) at=85n
let stepv = v(nstep)[0]
let vthv = colr - stepv
echo "col_reset_V = $&colr"
alter vth dc = vthv
* passes 2-4: each stops in steps: lock (done), integration start (rst_b high),
* the crossing (out high), and the end of the out pulse (out low again at the next
* evaluation), so the record holds the whole out pulse; capped at tcap.
* pass 2: 10 nA
alter iph dc = 10n
let est = 45e-15 * (stepv / 0.75) / 10e-9
let tcap = 1.0e-6 + 1.5 * est
stop when v(done) > 0.9
tran 1n $&tcap
delete all
stop when v(xch.rst_b) > 0.9
resume
delete all
stop when v(out) > 0.9
resume
delete all
stop when v(out) < 0.9
resume
delete all
meas tran tdone when v(done)=0.9 rise=1
meas tran tout when v(out)=0.9 rise=last
* lock to crossing: the integration time plus at most a clock (an upper estimate)
let t10 = tout - tdone
set t10s = $&t10
wrdata ch_10n.txt v(rst_n) v(xch.rst_b) v(out) v(done) v(col) v(vth) v(clk) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
* pass 3: 3 nA
alter iph dc = 3n
let tcap = 1.0e-6 + 1.5 * $t10s * 10 / 3
stop when v(done) > 0.9
tran 1n $&tcap
delete all
stop when v(xch.rst_b) > 0.9
resume
delete all
stop when v(out) > 0.9
resume
delete all
stop when v(out) < 0.9
resume
delete all
wrdata ch_3n.txt v(rst_n) v(xch.rst_b) v(out) v(done) v(col) v(vth) v(clk) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
* pass 4: 1 nA
alter iph dc = 1n
let tcap = 1.0e-6 + 1.5 * $t10s * 10
stop when v(done) > 0.9
tran 1n $&tcap
delete all
stop when v(xch.rst_b) > 0.9
resume
delete all
stop when v(out) > 0.9
resume
delete all
stop when v(out) < 0.9
resume
delete all
wrdata ch_1n.txt v(rst_n) v(xch.rst_b) v(out) v(done) v(col) v(vth) v(clk) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
