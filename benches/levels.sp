* levels: DC sweep of pixel, select and column sink; the threshold step's margins
.include $ROOT/cells/aucal_bias.spice

Vdd vdd 0 {vdd}
* step as a node voltage
Vstep stepn 0 {step}
Rstep stepn 0 1meg

* --- A: pixel in reset ----------------------------------------------------------------
Iba vdd iba 1u
Rba vdd iba 100meg
Xba vdd 0 iba vbpa aucal_bias
Xsa vdd 0 iba cola colsink
Xnora pxa 0 0 0 0 vdd vdd rstba sky130_fd_sc_hd__nor3_1
Rpxa vdd pxa 1k
Rsela vdd sela 1k
Xpa vdd 0 rstba sela cola pda pixel

* --- B: pd swept ----------------------------------------------------------------------
Ibb vdd ibb 1u
Rbb vdd ibb 100meg
Xbb vdd 0 ibb vbpb aucal_bias
Xsb vdd 0 ibb colbs colsink
Vib colb colbs dc 0
Xnorb 0 0 0 0 0 vdd vdd rstbb sky130_fd_sc_hd__nor3_1
Rselb vdd selb 1k
Xpb vdd 0 rstbb selb colb pdb pixel
Vpd pdb 0 dc {vdd} ac 0
Icol 0 colb dc 0 ac 0

* --- C: release at 10 nA --------------------------------------------------------------
Ibc vdd ibc 1u
Rbc vdd ibc 100meg
Xbc vdd 0 ibc vbpc aucal_bias
Xsc vdd 0 ibc colc colsink
Vpx pxs 0 pulse({vdd} 0 20n 200p 200p 1 2)
Rpx pxs pxc 100
Xnorc pxc 0 0 0 0 vdd vdd rstbc sky130_fd_sc_hd__nor3_1
Rselc vdd selc 1k
Xpc vdd 0 rstbc selc colc pdc pixel
Iph pdc 0 10n

* --- D: pixel alone, col held at col_reset_V -------------------------------------------
Xnord 0 0 0 0 0 vdd vdd rstbd sky130_fd_sc_hd__nor3_1
Rseld vdd seld 1k
Xpd vdd 0 rstbd seld cold pdd pixel
Vpdd pdd 0 dc {vdd}
Vcold cold 0 dc 1 ac 0

* --- E: reset from pd at 1.0 V ---------------------------------------------------------
Vpxe pxse 0 pulse(0 {vdd} 5n 200p 200p 1 2)
Rpxe pxse pxe 100
Xnore pxe 0 0 0 0 vdd vdd rstbe sky130_fd_sc_hd__nor3_1
Rsele vdd sele 1k
Xpe vdd 0 rstbe sele cole pde pixel
Ibe vdd ibe 1u
Rbe vdd ibe 100meg
Xse vdd 0 ibe cole colsink
.ic v(pde)=1.0

.save v(pde) v(rstbe) v(cola) v(xpa.s) v(colb) v(stepn) v(vdd) v(pdb) v(pdc) v(rstbc) vib#branch vpd#branch vcold#branch

.control
set num_threads=1
option noinit
* gmin 1e-15 S: the default 1e-12 S puts ~1 pA at pd, above the fA leakage
option gmin=1e-15
* ---- A: reset level; results as variables (vectors stay in their plot)
op
let colr = v(cola)
let vlow = colr - v(stepn) - 0.05
let vth = colr - v(stepn)
let vmid = colr - v(stepn)/2
let vmid_hi = vmid + 0.025
let vmid_lo = vmid - 0.025
let v20 = colr - 0.02
set vdd_s = "$&v(vdd)"
set colr_s = "$&colr"
set vlow_s = "$&vlow"
set vth_s = "$&vth"
set vmidh_s = "$&vmid_hi"
set vmidl_s = "$&vmid_lo"
set v20_s = "$&v20"
echo "col_reset_V = $colr_s"
let vds_sel = (v(xpa.s) - v(cola))*1000
echo "sel_vds_reset_mV = $&vds_sel"
* ---- B: pd swept
alter vpd dc = $vdd_s
dc vpd 0 $vdd_s 1m
* the curves for doc/levels.png (aucal/levels.py plot), in the run folder
set wr_singlescale
set wr_vecnames
wrdata levels_sweep.txt v(colb) vib#branch
let npts = length(v(colb))
let i_reset_A = vib#branch[npts-1]
let ithr = 0.99*i_reset_A
meas dc compliance_V find v(colb) when vib#branch=$&ithr cross=1
let col_top = v(colb)[npts-1]
let pdtop = $vdd_s - 0.05
meas dc col_top50 find v(colb) at=$&pdtop
let gain_sf = (col_top - col_top50)/0.05
meas dc pd_mid_hi find v(pdb) when v(colb)=$vmidh_s cross=1
meas dc pd_mid_lo find v(pdb) when v(colb)=$vmidl_s cross=1
let gain_mid = 0.05/(pd_mid_hi - pd_mid_lo)
meas dc pd_20 find v(pdb) when v(colb)=$v20_s cross=last
let col_slow_mV = (($vdd_s - pd_20) - 0.02/gain_mid)*1000
meas dc pd_cross_V find v(pdb) when v(colb)=$vth_s cross=1
meas dc i_low_A find vib#branch when v(colb)=$vlow_s cross=1
meas dc i_pd_A find vpd#branch at=$&pd_cross_V
let dark_fA = -i_pd_A*1e15
let margin_mV = ($vlow_s - compliance_V)*1000
let i_sink_uA = i_low_A*1e6
set pdx_s = "$&pd_cross_V"
echo "margin_mV = $&margin_mV"
echo "i_sink_uA = $&i_sink_uA"
echo "gain_sf = $&gain_sf"
echo "gain_mid = $&gain_mid"
echo "col_slow_mV = $&col_slow_mV"
echo "dark_fA = $&dark_fA"
* C at pd, reset off, pd at vdd: C = Im(I)/w
alter vpd ac = 1
ac lin 1 100k 100k
let c_pd = abs(imag(vpd#branch))/(2*pi*1e5)*1e15
echo "C_pd_fF = $&c_pd"
* output resistance at col (pd at vdd, ac ground at pd)
alter vpd ac = 0
alter icol ac = 1
ac lin 1 1k 1k
let rout = abs(v(colb))/1000
echo "rout_col_kohm = $&rout"
alter icol ac = 0
* ---- D: C that one selected pixel adds at col
alter vcold dc = $colr_s
alter vcold ac = 1
ac lin 1 100k 100k
let c_colpx = abs(imag(vcold#branch))/(2*pi*1e5)*1e15
echo "c_col_px_fF = $&c_colpx"
* ---- C: reset release and 10 nA integration down to pd_cross
tran 0.1n 3u
let vhalf = $vdd_s/2
meas tran t_rel when v(rstbc)=$&vhalf rise=1
let trel_s = t_rel + 20n
meas tran pd_rel find v(pdc) at=$&trel_s
meas tran t_x when v(pdc)=$pdx_s fall=1
let q_cross_fC = 10e-9*(t_x - t_rel)*1e15
let c_avg_fF = q_cross_fC/(pd_rel - $pdx_s)
let t_10nA_us = q_cross_fC*1e-15/10e-9*1e6
let t_1nA_us = q_cross_fC*1e-15/1e-9*1e6
echo "q_cross_fC = $&q_cross_fC"
echo "c_avg_fF = $&c_avg_fF"
echo "t_10nA_us = $&t_10nA_us"
echo "t_1nA_us = $&t_1nA_us"
meas tran t_rstb when v(rstbe)=$&vhalf fall=1
let vdd_1m = $vdd_s - 0.001
meas tran t_pd_ok when v(pde)=$&vdd_1m rise=1
let t_reset_ns = (t_pd_ok - t_rstb)*1e9
echo "t_reset_ns = $&t_reset_ns"
.endc
.end
