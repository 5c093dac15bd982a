aucal-expo power bench: analog supply power over 50 clocks of integration at 3 nA, after lock
* The whole channel with its 50 MHz clock. After pass 1 (column reset level, threshold
* set as in operation) the channel calibrates and the pixel integrates at 3 nA; the
* average supply power is taken over the 50 clock periods that start two periods after
* done rises. The 1 uA bias reference is fed from the same supply, so its power
* (1 uA x vdd) is in the figure. The clock source's own power (the bench's driver) is
* not; the clock buffer's is.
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
tran 0.1n 90n
meas tran colr find v(col) at=85n
let stepv = v(nstep)[0]
let vthv = colr - stepv
alter vth dc = vthv
tran 1n 2.2u
meas tran tdone when v(done)=0.9 rise=1
let t1 = tdone + 40n
let t2 = t1 + 1u
meas tran iavg avg i(vdd) from=$&t1 to=$&t2
meas tran outmax max v(out) from=$&t1 to=$&t2
let vddv = v(vdd)[0]
let analog_uw = -iavg * vddv * 1e6
echo "analog_uW = $&analog_uw"
echo "out_max_V = $&outmax"
.endc
.end
