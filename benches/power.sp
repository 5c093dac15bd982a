aucal-expo power bench: analog supply power over 25 clocks of integration at 3 nA, after lock
.include $ROOT/cells/aucal_channel.spice
.model aucal_cal_model d_cosim simulation="$ROOT/build/cosim/aucal_cal_cosim.so" delay=100p

.param tsweep = 1.47u
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vddk vddk 0 {vdd}
Vddb vddb 0 {vdd}
Vddl vddl 0 {vdd}
* clock; cken = 0 holds it low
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
Xch vdd vddc vddk vddb vddl 0 clk vth ibias rst_n cal_en px_rst sel pd out done
+ tr6 tr5 tr4 tr3 tr2 tr1 tr0 col rst_b aucal_channel_pwr
Vstepref nstep 0 {step}
Vtsw tswn 0 {tsweep}

* node sweep: triangles A at tsweep, B 30 ns later; each node's source
* runs Ve -> Vf -> Ve along A or B (Vsa<node> picks)
Vtria tria 0 pulse(0 1 {tsweep} 10n 10n 1n 1)
Vtrib trib 0 pulse(0 1 {tsweep + 30n} 10n 10n 1n 1)
Vswon swon 0 pulse(0 1 {tsweep - 5n} 0.1n 0.1n 1 2)
Vedip edip 0 dc 0
Vfdip fdip 0 dc 0
Vsadip sadip 0 dc 0
Bfdip fadip 0 V = v(edip) + (v(fdip) - v(edip)) * (v(sadip) * v(tria) + (1 - v(sadip)) * v(trib))
Vadip fadip fbdip 0
Bsdip fbdip xch.xcmp.dip I = (v(fbdip) - v(xch.xcmp.dip)) * v(swon)
Vedin edin 0 dc 0
Vfdin fdin 0 dc 0
Vsadin sadin 0 dc 0
Bfdin fadin 0 V = v(edin) + (v(fdin) - v(edin)) * (v(sadin) * v(tria) + (1 - v(sadin)) * v(trib))
Vadin fadin fbdin 0
Bsdin fbdin xch.xcmp.din I = (v(fbdin) - v(xch.xcmp.din)) * v(swon)
Veoutp eoutp 0 dc 0
Vfoutp foutp 0 dc 0
Vsaoutp saoutp 0 dc 0
Bfoutp faoutp 0 V = v(eoutp) + (v(foutp) - v(eoutp)) * (v(saoutp) * v(tria) + (1 - v(saoutp)) * v(trib))
Vaoutp faoutp fboutp 0
Bsoutp fboutp xch.outp I = (v(fboutp) - v(xch.outp)) * v(swon)
Veoutn eoutn 0 dc 0
Vfoutn foutn 0 dc 0
Vsaoutn saoutn 0 dc 0
Bfoutn faoutn 0 V = v(eoutn) + (v(foutn) - v(eoutn)) * (v(saoutn) * v(tria) + (1 - v(saoutn)) * v(trib))
Vaoutn faoutn fboutn 0
Bsoutn fboutn xch.outn I = (v(fboutn) - v(xch.outn)) * v(swon)
Ves es 0 dc 0
Vfs fs 0 dc 0
Vsas sas 0 dc 0
Bfs fas 0 V = v(es) + (v(fs) - v(es)) * (v(sas) * v(tria) + (1 - v(sas)) * v(trib))
Vas fas fbs 0
Bss fbs xch.xcmp.s I = (v(fbs) - v(xch.xcmp.s)) * v(swon)

.option klu
.save v(vdd) v(tswn) i(vdd) i(vddc) i(vddk) i(vddb) i(vddl) v(done) v(out) v(col) v(nstep)
+ v(xch.xcmp.dip) v(xch.xcmp.din) v(xch.outp) v(xch.outn) v(xch.xcmp.s) v(xch.xcmp.nt)
+ i(vadip) i(vadin) i(vaoutp) i(vaoutn) i(vas) v(tr6) v(tr5) v(tr4) v(tr3) v(tr2) v(tr1) v(tr0)

.control
set num_threads=1
* reset level and threshold, FSM held in reset
stop when time > 90n
tran 1n 1.57u 0 0.2n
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
* windows: 25 clocks, 50 ns settle, 0.1 us static
let t1 = 20e-9 * (floor((tdone - 10e-9) / 20e-9) + 2) + 10e-9
let t2 = t1 + 0.5e-6
let t3 = t2 + 0.05e-6
let t4 = t3 + 0.1e-6
let tsw = v(tswn)[0]
if t4 > tsw - 10e-9
  echo "error: the static window ends after the sweep starts (late lock)"
  quit 1
end
set t2s = $&t2
stop when time > $t2s
resume
delete all
alter vcken dc = 0
* settled levels: read before the switches close
let tread = tsw - 6e-9
set treads = $&tread
stop when time > $treads
resume
delete all
let n_dip = v(xch.xcmp.dip)
let n_din = v(xch.xcmp.din)
let n_outp = v(xch.outp)
let n_outn = v(xch.outn)
let n_s = v(xch.xcmp.s)
* e: reset level; f: level at the window's last evaluation,
* or the extreme in the window for a node that ends near e
let tend = t2 - 10.1e-9
foreach nd dip din outp outn s
  meas tran vlo min n_$nd from=$&t1 to=$&t2
  meas tran vhi max n_$nd from=$&t1 to=$&t2
  meas tran vend find n_$nd at=$&tend
  let nv = n_$nd
  let ve = nv[length(nv) - 1]
  let vf = vend
  let sa_$nd = 1
  if abs(vend - ve) < vhalf
    let sa_$nd = 0
    let vf = vlo
    if (vhi - ve) > (ve - vlo)
      let vf = vhi
    end
  end
  let sg_$nd = 1
  if vf < ve
    let sg_$nd = -1
  end
  alter ve$nd dc = ve
  alter vf$nd dc = vf
  alter vsa$nd dc = sa_$nd
end
let tb = tsw + 52e-9
set tbs = $&tb
stop when time > $tbs
resume
delete all
* per supply: (clocked - static) current x 20 ns
let qsw = 0
let iavg = 0
foreach sup vdd vddc vddk vddb vddl
  meas tran ion avg i($sup) from=$&t1 to=$&t2
  meas tran ioff avg i($sup) from=$&t3 to=$&t4
  let q_$sup = (ioff - ion) * 20e-9 * 1e15
  let qsw = qsw + q_$sup
  let iavg = iavg + ion
end
let istat = iavg + qsw * 1e-15 / 20e-9
* per node: half the difference of the source's charge out and back
foreach nd dip din outp outn s
  let ta = tsw - 1e-9 + 30e-9 * (1 - sa_$nd)
  let tm = ta + 11.5e-9
  let tb = tm + 11.5e-9
  meas tran qgo integ i(va$nd) from=$&ta to=$&tm
  meas tran qret integ i(va$nd) from=$&tm to=$&tb
  let q_$nd = sg_$nd * (qgo - qret) / 2 * 1e15
end
meas tran outmax max v(out) from=$&t1 to=$&t2
let analog_uw = -iavg * vddv * 1e6
let static_uw = -istat * vddv * 1e6
let csw = qsw / vddv
let qint = q_dip + q_din
let qout = q_outp + q_outn
let qtail = q_s
let qrem = qsw - qint - qout - qtail - q_vddk - q_vddb - q_vddl - q_vdd
echo "analog_uW = $&analog_uw"
echo "static_uW = $&static_uw"
echo "switched_charge_fC = $&qsw"
echo "switched_cap_fF = $&csw"
echo "q_int_fC = $&qint"
echo "q_out_fC = $&qout"
echo "q_tail_fC = $&qtail"
echo "q_clock_fC = $&q_vddk"
echo "q_bus_fC = $&q_vddb"
echo "q_latch_fC = $&q_vddl"
echo "q_rest_fC = $&q_vdd"
echo "q_core_fC = $&q_vddc"
echo "q_remainder_fC = $&qrem"
echo "out_max_V = $&outmax"
* the calibrated code, from the trim pins at the end
let code = 0
foreach b tr6 tr5 tr4 tr3 tr2 tr1 tr0
  let lv = v($b)
  let code = 2 * code
  if lv[length(lv) - 1] > vhalf
    let code = code + 1
  end
end
echo "trim_code = $&code"
.endc
.end
