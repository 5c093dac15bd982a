aucal-expo model bench, pixel blocks: column levels, C(V) and leakage at pd, reset release
.include $ROOT/cells/aucal_channel.spice

Vdd vdd 0 {vdd}
Vstep stepn 0 {step}
Rstep stepn 0 1meg

* A: pixel in reset on its sink: column reset level
Iba vdd iba 1u
Rba vdd iba 100meg
Xba vdd 0 iba vbpa aucal_bias
Xsa vdd 0 iba cola colsink
Xnora pxa 0 0 0 0 vdd vdd rstba sky130_fd_sc_hd__nor3_1
Rpxa vdd pxa 1k
Rsela vdd sela 1k
Xpa vdd 0 rstba sela cola pda pixel
Xcca cola 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* B: pd forced, reset off: col(pd), C(V) and leakage at pd
Ibb vdd ibb 1u
Rbb vdd ibb 100meg
Xbb vdd 0 ibb vbpb aucal_bias
Xsb vdd 0 ibb colb colsink
Xnorb 0 0 0 0 0 vdd vdd rstbb sky130_fd_sc_hd__nor3_1
Rselb vdd selb 1k
Xpb vdd 0 rstbb selb colb pdb pixel
Xccb colb 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* tran: pd ramps down at about 0.8 V/us, so C(V) = -I / (dV/dt)
Vpd pdb 0 dc {vdd} pwl(0 {vdd+0.05} 100n {vdd+0.05} 2.1u 0.3)

* C: reset release, no photocurrent: pd after the release kick
Ibc vdd ibc 1u
Rbc vdd ibc 100meg
Xbc vdd 0 ibc vbpc aucal_bias
Xsc vdd 0 ibc colc colsink
Vpx pxs 0 pulse({vdd} 0 20n 200p 200p 1 2)
Rpx pxs pxc 100
Xnorc pxc 0 0 0 0 vdd vdd rstbc sky130_fd_sc_hd__nor3_1
Rselc vdd selc 1k
Xpc vdd 0 rstbc selc colc pdc pixel
Xccc colc 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.save v(vdd) v(cola) v(stepn) v(colb) v(pdb) vpd#branch v(pdc) v(rstbc)

.control
set num_threads=1
option noinit
* gmin 1e-15 S: the default 1e-12 S puts ~1 pA at pd (doc/failures.md)
option gmin=1e-15
op
let colr = v(cola)
let vthv = colr - v(stepn)
echo "col_reset_V = $&colr"
echo "vth_V = $&vthv"
set vdd_s = "$&v(vdd)"
let vtop = v(vdd) + 0.06
* col(pd) and the current into pd (reset off, no photocurrent), to above the release level
dc vpd 0 $&vtop 2m
set wr_singlescale
set wr_vecnames
wrdata pixel_dc.txt v(colb) vpd#branch
* pd ramp (C(V)) and the release at 20 ns (kick)
tran 0.05n 2.2u 0 1n
wrdata pixel_ramp.txt v(pdb) vpd#branch
let vhalf = $vdd_s / 2
meas tran t_rel when v(rstbc)=$&vhalf rise=1
let tread = t_rel + 10e-9
meas tran v_rel find v(pdc) at=$&tread
echo "v_release_V = $&v_rel"
echo "t_release_ns = $&t_rel"
.endc
.end
