* aucal_bias: the gate bias vbp of the comparator's PMOS tail source, and the threshold step.
* The 1 uA at ibias (its diode is the colsink input stack) is copied at 1:2 (two bottom
* devices in series) into a diode of two tail fingers in series at vbp (0.5 uA, R8). A tail pfet_01v8
* of L=0.5 and W=2k at vbp, drawn as k fingers of W=2 (nf=k or k repeated instances), then
* carries about k uA in saturation; L=0.5 (not 1) lowers its saturation voltage, so the
* tail keeps its current at slow_cold. Keep the finger width at 2 um: the kit's models are binned by finger width,
* and one 40 um finger carries only ~12 uA at the same vbp. No feedback loop, hence no
* start-up circuit: vbp follows ibias. Static current 0.5 uA.
* Output resistance at vbp about 1/gm of the diode (estimated ~40 kOhm, not simulated); the MIM decoupling
* capacitor to vdd holds vbp against the tail's clocked kicks (Cdec/Cgs,tail >> 1).

* the threshold step at the column: vth = col reset level - step (doc/levels.md)
.param step = 0.4

.subckt aucal_bias vdd vss ibias vbp
Xbb x0 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bottom, two of colsink's bottom devices in series: a 1:2 copy of ibias (0.5 uA)
Xbb2 x ibias x0 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second bottom device
Xbt vbp ibias x vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ top (self-cascode), equal to colsink's: the copy ignores vbp's level
Xd vbp vbp xd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reference diode, two tail fingers (W=2 L=0.5) in series at 0.5 uA: each tail finger carries ~1 uA
Xd2 xd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ second diode device
Xcd vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ decoupling ~1 pF to vdd (source-referred, like the tail): estimate: the tail's ~0.2 pF Cgs divides a source kick by ~5
.ends aucal_bias
