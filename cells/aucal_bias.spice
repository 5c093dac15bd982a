* aucal_bias: tail bias vbp and the threshold step

* threshold step: vth = col reset - step (doc/levels.md)
.param step = 0.4

.subckt aucal_bias vdd vss ibias vbp
Xbb x0 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bottom, 4 in series: 1:4 copy of ibias (0.25 uA)
Xbb2 x1 ibias x0 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second bottom device
Xbb3 x2 ibias x1 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ third bottom device
Xbb4 x ibias x2 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fourth bottom device
Xbt vbp ibias x vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ top, as colsink's: copy ignores vbp's level
Xd vbp vbp xd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode, 4 tail fingers in series at 0.25 uA: ~1 uA a finger
Xd2 xd vbp xd2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ second diode device
Xd3 xd2 vbp xd3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ third diode device
Xd4 xd3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fourth diode device
Xcd vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ decoupling ~1 pF to vdd: divides a tail kick by ~5 (estimate)
Cw_x0 x0 vss 0.2f $ wire estimate: stack middle, ~2 um
Cw_x1 x1 vss 0.2f $ wire estimate: stack middle, ~2 um
Cw_x2 x2 vss 0.2f $ wire estimate: stack middle, ~2 um
Cw_xd xd vss 0.2f $ wire estimate: stack middle, ~2 um
Cw_xd2 xd2 vss 0.2f $ wire estimate: stack middle, ~2 um
Cw_xd3 xd3 vss 0.2f $ wire estimate: stack middle, ~2 um
.ends aucal_bias
