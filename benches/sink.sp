* sink: column sink compliance against the pixel's reset level (DC)
* compliance_V: the col voltage where the sink current has fallen 1% below its value
*   at the column reset level (col swept up from 0 V, first crossing).
* col_reset_V: col of the real pixel in reset (pd held at vdd by the reset PMOS through
*   the kit NOR3 of the level above), loaded by its own sink.
* compliance_margin_mV: (col_reset_V - step - 50 mV) - compliance_V, i.e. the follower's
*   lowest output minus the compliance. i_sink_uA: sink current at that lowest output.
* The next stage on col (comparator TG, C_col) draws no DC current, so DC needs no model of it.
.include $ROOT/cells/aucal_bias.spice

Vdd vdd 0 {vdd}

* --- A: pixel in reset on its column sink --------------------------------------------
* ibias: 1 uA bench source with 100 Mohm in parallel
Iba vdd iba 1u
Rba vdd iba 100meg
Xba vdd 0 iba vbpa aucal_bias
Xsa vdd 0 iba cola colsink
* px_rst high -> rst_b low: kit NOR3 of the level above
Xnora pxr 0 0 0 0 vdd vdd rstba sky130_fd_sc_hd__nor3_1
Rpxr vdd pxr 1k
Rsel vdd sela 1k
Xpa vdd 0 rstba sela cola pda pixel

* --- B: the sink alone, col swept by a bench source -----------------------------------
Ibb vdd ibb 1u
Rbb vdd ibb 100meg
Xbb vdd 0 ibb vbpb aucal_bias
Xsb vdd 0 ibb colb colsink
Vcol colb 0 dc 0

* the threshold step from cells/aucal_bias.spice, read as a node voltage
Vstep stepn 0 {step}
Rstep stepn 0 1meg

.save v(cola) v(vbpa) v(stepn) vcol#branch

.control
set num_threads=1
op
let colr = v(cola)
let vlow = colr - v(stepn) - 0.05
* keep the operating-point results as variables: vectors stay in the op plot
set colr_s = "$&colr"
set vlow_s = "$&vlow"
let vbpv = v(vbpa)
set vbp_s = "$&vbpv"
dc vcol 0 1.6 2m
meas dc i_reset_A find vcol#branch at=$colr_s
let ithr = 0.99*i_reset_A
meas dc compliance_V when vcol#branch=$&ithr cross=1
meas dc i_low_A find vcol#branch at=$vlow_s
let margin = ($vlow_s - compliance_V)*1000
let isink = -i_low_A*1e6
let iref_ua = -i_reset_A*1e6
echo "col_reset_V = $colr_s"
echo "vbp_V = $vbp_s"
echo "compliance_margin_mV = $&margin"
echo "i_sink_uA = $&isink"
echo "i_reset_uA = $&iref_ua"
.endc
.end
