aucal-expo cal bench: offset before and after start-up calibration, in operation and with the inputs driven alike
* The whole channel (transistors, calibration FSM in d_cosim), one mismatch sample a run.
* Pass 1: column reset level (pixel held in reset); vth = reset level - step.
* Pass 2, offset before calibration: cal_en = 0 locks at mid code 64. The pixel falls at
*   10 nA to vth + 60 mV, then the bench lowers the photocurrent so that col ramps at
*   0.5 mV a clock; the offset is read at the deciding edge.
* Pass 3, offset after calibration, in operation: cal_en = 1; after lock the pixel falls
*   at 10 nA to vth + 20 mV, then ramps at 0.08 mV a clock (<= 0.1, review R6) through
*   the follower to the deciding edge. Gives lock_cycles and trim_code too.
* Pass 4, offset with the inputs driven alike ("shorted"): the same calibration (same
*   sample, same code), then the pixel is deselected and the column pin is driven from a
*   10 kohm source like the threshold's, ramping at 0.08 mV a clock from vth + 10 mV. Both
*   comparator inputs then sit behind equal source impedances, as during calibration,
*   so this offset is the calibration's own residual (quantisation and DNL), and
*   cal_vs_op = |pass 3 - pass 4| is the difference that operation adds (review R1).
* Each slow ramp's photocurrent comes from the fall rate measured just before it.
* The post script (python3 -m aucal.posts cal) prints offset_before_mV, offset_after_mV,
* offset_shorted_mV, cal_vs_op_mV, lock_cycles and trim_code.
.include $ROOT/cells/aucal_channel.spice
.model aucal_cal_model d_cosim simulation="$ROOT/build/cosim/aucal_cal_cosim.so" delay=100p

Vdd vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
Rclk clks clk 100
Vth vths 0 dc 0.8
Rth vths vth 10k
Iib vdd ibias dc 1u
Rib vdd ibias 100Meg
Vrst rsts 0 pwl(0 0 100n 0 100.2n {vdd})
Rrst rsts rst_n 1k
Vcalen calens 0 dc 0
Rcalen calens cal_en 1k
Vpx pxs 0 dc 0
Rpx pxs px_rst 1k
Vsel sels 0 dc {vdd}
Rsel sels sel 1k
Iph pd 0 dc 10n
Cout out 0 5f
* pass 4's column source: 10 kohm like vth's; 1 Tohm (off) in the other passes
Vcols cols 0 dc 0.8
Rcols cols col 1e12
Xch vdd 0 clk vth ibias rst_n cal_en px_rst sel pd out done t6 t5 t4 t3 t2 t1 t0 col
+ aucal_channel
Vstepref nstep 0 {step}
.option klu
.save v(vdd) v(out) v(done) v(col) v(vth) v(vths) v(clk) v(rst_n) v(nstep)
+ v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* pass 1
tran 0.1n 90n
meas tran colr find v(col) at=85n
let stepv = v(nstep)[0]
let vthv = colr - stepv
* vectors belong to their plot: keep the threshold as a variable for the later passes
set vthset = $&vthv
echo "col_reset_V = $&colr"
alter vth dc = vthv

* Each pass stops in steps; nothing is read before lock. The comparator kicks its input
* lines at each clock edge, so levels and the fall rate are read where the comparator
* reads them, 0.3 ns before an evaluating (rising) edge: a coarse stop at vth + 0.25 V (a
* kick can only bring it early), two reads 200 ns apart give the fall rate at 10 nA, the
* pass then runs on to where the column reaches the start of the slow ramp, and the
* photocurrent is lowered to give the slow ramp's rate; then the decision (out high)
* and the end of its out pulse.
* pass 2: before calibration (mid code), ramp 0.5 mV a clock over the last 60 mV
alter vcalen dc = 0
alter iph dc = 10n
let lvc = $vthset + 0.25
set lvcs = $&lvc
stop when v(done) > 0.9
tran 1n 8u
delete all
stop when v(col) < $lvcs
resume
delete all
let ta = time[length(time) - 1]
let tr1 = 20e-9 * (floor(ta / 20e-9) + 1) + 9.7e-9
let tr2 = tr1 + 200e-9
set tr2s = $&tr2
stop when time > $tr2s
resume
delete all
meas tran c1 find v(col) at=$&tr1
meas tran c2 find v(col) at=$&tr2
let slope = (c1 - c2) / 200e-9
let tnext = tr2 + (c2 - ($vthset + 0.06)) / slope
set tns = $&tnext
stop when time > $tns
resume
delete all
let islow = 10e-9 * (0.5e-3 / 20e-9) / slope
alter iph dc = islow
stop when v(out) > 0.9
resume
delete all
stop when v(out) < 0.9
resume
delete all
wrdata cal_before.txt v(rst_n) v(out) v(done) v(col) v(vth) v(vths) v(clk) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)

* pass 3: after calibration, in operation: 0.08 mV a clock over the last 20 mV
let vddv = v(vdd)[0]
alter vcalen dc = vddv
alter iph dc = 10n
let lvc = $vthset + 0.25
set lvcs = $&lvc
stop when v(done) > 0.9
tran 1n 12u
delete all
stop when v(col) < $lvcs
resume
delete all
let ta = time[length(time) - 1]
let tr1 = 20e-9 * (floor(ta / 20e-9) + 1) + 9.7e-9
let tr2 = tr1 + 200e-9
set tr2s = $&tr2
stop when time > $tr2s
resume
delete all
meas tran c1 find v(col) at=$&tr1
meas tran c2 find v(col) at=$&tr2
let slope = (c1 - c2) / 200e-9
let tnext = tr2 + (c2 - ($vthset + 0.02)) / slope
set tns = $&tnext
stop when time > $tns
resume
delete all
let islow = 10e-9 * (0.08e-3 / 20e-9) / slope
alter iph dc = islow
stop when v(out) > 0.9
resume
delete all
stop when v(out) < 0.9
resume
delete all
wrdata cal_after.txt v(rst_n) v(out) v(done) v(col) v(vth) v(vths) v(clk) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)

* pass 4: the same calibration, then the column from a 10 kohm source, ramping
* 0.08 mV a clock from vth + 10 mV (the source starts at vth + 30 mV; the sink drops
* 20 mV across the 10 kohm) from 0.9 us on, after lock. The column stays low after the
* decision, so the pass stops at the second clock edge after out rises.
alter vsel dc = 0
alter iph dc = 0
alter rcols r = 10k
let vhi = $vthset + 0.03
let vlo = $vthset - 0.05
alter @vcols[pulse] = [ $&vhi $&vlo 0.9u 20u 1n 1u 50u ]
stop when v(done) > 0.9
tran 1n 8u
delete all
stop when v(out) < 0.9
resume
delete all
stop when v(out) > 0.9
resume
delete all
stop when v(clk) < 0.5
resume
delete all
stop when v(clk) > 0.9
resume
delete all
wrdata cal_shorted.txt v(rst_n) v(out) v(done) v(col) v(vth) v(vths) v(clk) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
