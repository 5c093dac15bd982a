* aucal_bias: the gate bias vbp of the comparator's PMOS tail source, and the threshold step.
* The 1 uA at ibias (its diode is the colsink input stack) is mirrored 1:1 by one copy of
* colsink's unit stack into a diode-connected pfet_01v8 W=2 L=0.5 at vbp. A tail pfet_01v8
* of L=0.5 and W=2k at vbp, drawn as k fingers of W=2 (nf=k or k repeated instances), then
* carries about k uA in saturation; L=0.5 (not 1) lowers its saturation voltage, so the
* tail keeps its current at slow_cold. Keep the finger width at 2 um: the kit's models are binned by finger width,
* and one 40 um finger carries only ~12 uA at the same vbp. No feedback loop, hence no
* start-up circuit: vbp follows ibias. Static current 1 uA (about 1 uA x vdd).
* Output resistance at vbp about 1/gm of the diode (estimated ~40 kOhm, not simulated); the MIM decoupling
* capacitor to vdd holds vbp against the tail's clocked kicks (Cdec/Cgs,tail >> 1).

* the threshold step at the column: vth = col reset level - step (doc/levels.md)
.param step = 0.4

.subckt aucal_bias vdd vss ibias vbp
Xbb x ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bottom of the unit stack, equal to colsink's: 1:1 copy of ibias
Xbt vbp ibias x vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ top (self-cascode), equal to colsink's: the copy ignores vbp's level
Xd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reference diode: W=2 L=0.5 at 1 uA; the tail (L=0.5, W=2k) mirrors it k:1
Xcd vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ decoupling ~1 pF to vdd (source-referred, like the tail): estimate: a 20 uA tail (W=40) has ~0.23 pF Cgs, so a source kick is divided by ~5
.ends aucal_bias
