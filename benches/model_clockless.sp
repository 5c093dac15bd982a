aucal-expo model bench, clockless reference: pixel, follower and sink from reset release to col = vth, 1 pA to 10 nA
.include $ROOT/cells/aucal_channel.spice

Vdd vdd 0 {vdd}
Vstep stepn 0 {step}
Rstep stepn 0 1meg
Ib vdd ib 1u
Rb vdd ib 100meg
Xb vdd 0 ib vbp aucal_bias
Xs vdd 0 ib col colsink
* C_col as in the channel
Xccol col 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* reset released at 20 ns
Vpx pxs 0 pulse({vdd} 0 20n 200p 200p 1 2)
Rpx pxs px 100
Xnor px 0 0 0 0 vdd vdd rst_b sky130_fd_sc_hd__nor3_1
Rsel vdd sel 1k
Xpix vdd 0 rst_b sel col pd pixel
Iph pd 0 dc 1p
.save v(col) v(rst_b) v(pd) v(vdd) v(stepn)

.control
set num_threads=1
option noinit
* gmin 1e-15 S: the default 1e-12 S puts ~1 pA at pd (doc/failures.md)
option gmin=1e-15
op
let vthv = v(col) - v(stepn)
set vth_s = "$&vthv"
let vhalf = v(vdd) / 2
set vh_s = "$&vhalf"
echo "vth_V = $vth_s"
let amps = vector(6)
let amps[0] = 1e-12
let amps[1] = 1e-11
let amps[2] = 1e-10
let amps[3] = 1e-9
let amps[4] = 3e-9
let amps[5] = 1e-8
let k = 0
while k < 6
  let ia = amps[k]
  set ia_s = "$&ia"
  alter iph dc = $ia_s
* 1.5 x an estimate of 45 fF x 0.4 V / I; steps of at most 1/2000 of it
  let tstop = 20e-9 + 1.5 * 45e-15 * 0.4 / ia
  let tmax = tstop / 2000
  set tstop_s = "$&tstop"
  set tmax_s = "$&tmax"
  stop when v(col) < $vth_s
  tran $tmax_s $tstop_s 0 $tmax_s
  meas tran t_rel when v(rst_b)=$vh_s rise=1
  meas tran t_x when v(col)=$vth_s fall=1
  let tc = t_x - t_rel
  echo "clockless_point $ia_s $&tc"
  destroy
  let k = k + 1
end
.endc
.end
