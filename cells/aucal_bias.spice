* aucal_bias: the gate bias vbp of the comparator's PMOS tail source, and the threshold step.
* The 1 uA at ibias (its diode is the colsink input stack) is copied at 1:4 (four bottom
* devices in series) into a diode of four tail fingers in series at vbp (0.25 uA, R8). A tail pfet_01v8
* of L=0.5 and W=2k at vbp, drawn as k fingers of W=2 (nf=k or k repeated instances), then
* carries about k uA in saturation; L=0.5 (not 1) lowers its saturation voltage, so the
* tail keeps its current at slow_cold. Keep the finger width at 2 um: the kit's models are binned by finger width,
* and one 40 um finger carries only ~12 uA at the same vbp. No feedback loop, hence no
* start-up circuit: vbp follows ibias. Static current 0.25 uA.
* Output resistance at vbp about 1/gm of the diode stack (estimated ~150 kOhm, not simulated); the MIM decoupling
* capacitor to vdd holds vbp against the tail's clocked kicks (Cdec/Cgs,tail >> 1).

* the threshold step at the column: vth = col reset level - step (doc/levels.md)
.param step = 0.4

.subckt aucal_bias vdd vss ibias vbp
Xbb x0 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bottom, four of colsink's bottom devices in series: a 1:4 copy of ibias (0.25 uA)
Xbb2 x1 ibias x0 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second bottom device
Xbb3 x2 ibias x1 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ third bottom device
Xbb4 x ibias x2 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fourth bottom device
Xbt vbp ibias x vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ top (self-cascode), equal to colsink's: the copy ignores vbp's level
Xd vbp vbp xd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reference diode, four tail fingers (W=2 L=0.5) in series at 0.25 uA: each tail finger carries ~1 uA, as with the former 1:2 copy (R8: 0.45 uW less static)
Xd2 xd vbp xd2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ second diode device
Xd3 xd2 vbp xd3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ third diode device
Xd4 xd3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fourth diode device
Xcd vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ decoupling ~1 pF to vdd (source-referred, like the tail): estimate: the tail's ~0.2 pF Cgs divides a source kick by ~5
Cw_x0 x0 vss 0.2f $ wire estimate: stack middle, ~2 um
Cw_x1 x1 vss 0.2f $ wire estimate: stack middle, ~2 um
Cw_x2 x2 vss 0.2f $ wire estimate: stack middle, ~2 um
Cw_xd xd vss 0.2f $ wire estimate: stack middle, ~2 um
Cw_xd2 xd2 vss 0.2f $ wire estimate: stack middle, ~2 um
Cw_xd3 xd3 vss 0.2f $ wire estimate: stack middle, ~2 um
.ends aucal_bias
