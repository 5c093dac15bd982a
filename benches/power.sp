aucal-expo power bench: analog supply power over 50 clocks of integration at 3 nA, after lock
* The whole channel with its 50 MHz clock, one transient. The FSM is held in reset while
* the column's reset level is read and the threshold set (col reset - step); then reset
* is released, the channel calibrates and the pixel integrates at 3 nA. analog_uW: the
* average supply power over the 50 clock periods that start two periods after done rises
* (the 1 uA bias reference is fed from the same supply; the bench's clock driver is not).
* Then the clock is held low for 1 us: static_uW is the power without the clock, and
* switched_charge_fC = (clocked - static supply current) x 20 ns, the charge the
* comparator, its clock buffer and the output latch draw a cycle (switched_cap_fF = that
* over vdd; R8).
.include $ROOT/cells/aucal_channel.spice
.model aucal_cal_model d_cosim simulation="$ROOT/build/cosim/aucal_cal_cosim.so" delay=100p

Vdd vdd 0 {vdd}
* clock: 50 MHz, 200 ps edges, 100 ohm; cken = 0 holds it low
Vclk ck0 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
Vcken cken 0 dc 1
Bclk clks 0 V = v(ck0) * v(cken)
Rclk clks clk 100
Vth vths 0 dc 0.8
Rth vths vth 10k
Iib vdd ibias dc 1u
Rib vdd ibias 100Meg
Vrst rsts 0 dc 0
Rrst rsts rst_n 1k
Vcalen calens 0 dc {vdd}
Rcalen calens cal_en 1k
Vpx pxs 0 dc 0
Rpx pxs px_rst 1k
Vsel sels 0 dc {vdd}
Rsel sels sel 1k
Iph pd 0 dc 3n
Cout out 0 5f
Xch vdd 0 clk vth ibias rst_n cal_en px_rst sel pd out done t6 t5 t4 t3 t2 t1 t0 col
+ aucal_channel
Vstepref nstep 0 {step}
.option klu
.save v(vdd) i(vdd) v(done) v(out) v(col) v(nstep)

.control
set num_threads=1
* reset level and threshold, FSM held in reset
stop when time > 90n
tran 1n 4u
delete all
meas tran colr find v(col) at=85n
let vthv = colr - v(nstep)[0]
let vddv = v(vdd)[0]
let vhalf = vddv / 2
set vh = $&vhalf
alter vth dc = vthv
stop when time > 105n
resume
delete all
alter vrst dc = vddv
stop when v(done) > $vh
resume
delete all
let tdone = time[length(time) - 1]
* 50 clocks from two periods after done, then 1.2 us with the clock held low
let t1 = 20e-9 * (floor((tdone - 10e-9) / 20e-9) + 2) + 10e-9
let t2 = t1 + 1e-6
let t3 = t2 + 0.2e-6
let t4 = t3 + 1e-6
set t2s = $&t2
set t4s = $&t4
stop when time > $t2s
resume
delete all
alter vcken dc = 0
stop when time > $t4s
resume
delete all
meas tran iavg avg i(vdd) from=$&t1 to=$&t2
meas tran istat avg i(vdd) from=$&t3 to=$&t4
meas tran outmax max v(out) from=$&t1 to=$&t2
let analog_uw = -iavg * vddv * 1e6
let static_uw = -istat * vddv * 1e6
let qsw = (istat - iavg) * 20e-9 * 1e15
let csw = qsw / vddv
echo "analog_uW = $&analog_uw"
echo "static_uW = $&static_uw"
echo "switched_charge_fC = $&qsw"
echo "switched_cap_fF = $&csw"
echo "out_max_V = $&outmax"
.endc
.end
