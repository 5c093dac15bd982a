* sink: column sink compliance against the pixel's reset level (DC)
.include $ROOT/cells/aucal_bias.spice

Vdd vdd 0 {vdd}

* --- A: pixel in reset on its column sink --------------------------------------------
* ibias: 1 uA, 100 Mohm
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

* step as a node voltage
Vstep stepn 0 {step}
Rstep stepn 0 1meg

.save v(cola) v(vbpa) v(stepn) vcol#branch

.control
set num_threads=1
op
let colr = v(cola)
let vlow = colr - v(stepn) - 0.05
* op results as variables: vectors stay in the op plot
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
