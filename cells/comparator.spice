* comparator: PMOS StrongARM, sampled inputs, one-sided trim

* trim unit: PMOS capacitor, on (~0.5 fF) with its line high
.subckt comparator_unit a g vdd
XM g a g vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ minimum device: the smallest step; diffusions shared in the row
.ends comparator_unit

.subckt comparator vdd vss clk clkb smp vth col cal calb hl ts tp5 tp4 tp3 tp2 tp1 tp0
+ tn5 tn4 tn3 tn2 tn1 tn0 vbp outp outn
* input network: sampled; gates float in evaluation (R1, R9)
XTsn col calb m vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series TG n: R_TG ~10 kohm
XTsp col cal m vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series TG p
XThn vth cal m vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ shunt TG n, equal
XThp vth calb m vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ shunt TG p, equal
XTdn vth vdd mn vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ dummy TG n, on
XTdp vth vss mn vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ dummy TG p, on
XTon vth vss mn vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ dummy TG n, off
XTop vth vdd mn vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ dummy TG p, off
XSpn m smp inp vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ sampling switch: NMOS alone (inputs near vth); C_loc settles in ~1 ns
XSnn mn smp inn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ sampling switch, equal
XClp inp vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8 $ C_loc ~130 fF: 2x the pair's gate, small common kick
XCln inn vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8 $ C_loc, equal
* tail: source and clocked switch
XMcs nt vbp vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=40 ad=11.6 as=11.6 pd=103.2 ps=103.2 $ 40 fingers of the bias diode, ~40 uA; L=0.5: saturated at slow_cold
XMsw s clkb nt vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=7.2 ps=13.8 $ clocked switch: < 0.1 V drop at 40 uA
* input pair: lvt, body at vdd
XM1 dip inp s vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=8 ad=2.32 as=3.488 pd=24 ps=36 $ pair: its I/gm and the node set the LSB (0.72 to 1.22 mV drawn)
XM2 din inn s vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=8 ad=2.32 as=3.488 pd=24 ps=36 $ pair
XMd s vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=2 ad=0 as=1.44 pd=0 ps=9.44 $ pair dummies: off end fingers; drains counted in XM1/XM2
* latch
XM3 outp outn dip vdd sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ cross PMOS: lvt, opens at a low node; 1.5 um: less load (R8)
XM4 outn outp din vdd sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ cross PMOS, equal
XM5 outp outn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross NMOS: regeneration; 1 um: less output load (R8)
XM6 outn outp vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross NMOS, equal
* resets (on while clkb is high)
XM7 dip clkb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: minimum, 10 ns is ample
XM8 din clkb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
XM9 outp clkb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
XM10 outn clkb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
XMr s clkb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail node reset: same s each time; minimum (R8)
* half unit: line hg refreshed to hl in reset, floating in evaluation
XHA dip hg vdd comparator_unit
XHS hg clkb hl vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ refresh TG n
XHSP hg clk hl vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ refresh TG p
XHAN din hgn vdd comparator_unit
XHSN hgn clkb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ mirror of XHS, line at vss
XHSNP hgn clk vss vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ mirror of XHSP
* sign unit and its dummy
XSP dip ts vdd comparator_unit
XSN din vss vdd comparator_unit
* wire loads: from the extraction only
* trim arrays: bit k = 2^k units (XU<side><bit>_<index>)
XUP0_00 dip tp0 vdd comparator_unit
XUP1_00 dip tp1 vdd comparator_unit
XUP1_01 dip tp1 vdd comparator_unit
XUP2_00 dip tp2 vdd comparator_unit
XUP2_01 dip tp2 vdd comparator_unit
XUP2_02 dip tp2 vdd comparator_unit
XUP2_03 dip tp2 vdd comparator_unit
XUP3_00 dip tp3 vdd comparator_unit
XUP3_01 dip tp3 vdd comparator_unit
XUP3_02 dip tp3 vdd comparator_unit
XUP3_03 dip tp3 vdd comparator_unit
XUP3_04 dip tp3 vdd comparator_unit
XUP3_05 dip tp3 vdd comparator_unit
XUP3_06 dip tp3 vdd comparator_unit
XUP3_07 dip tp3 vdd comparator_unit
XUP4_00 dip tp4 vdd comparator_unit
XUP4_01 dip tp4 vdd comparator_unit
XUP4_02 dip tp4 vdd comparator_unit
XUP4_03 dip tp4 vdd comparator_unit
XUP4_04 dip tp4 vdd comparator_unit
XUP4_05 dip tp4 vdd comparator_unit
XUP4_06 dip tp4 vdd comparator_unit
XUP4_07 dip tp4 vdd comparator_unit
XUP4_08 dip tp4 vdd comparator_unit
XUP4_09 dip tp4 vdd comparator_unit
XUP4_10 dip tp4 vdd comparator_unit
XUP4_11 dip tp4 vdd comparator_unit
XUP4_12 dip tp4 vdd comparator_unit
XUP4_13 dip tp4 vdd comparator_unit
XUP4_14 dip tp4 vdd comparator_unit
XUP4_15 dip tp4 vdd comparator_unit
XUP5_00 dip tp5 vdd comparator_unit
XUP5_01 dip tp5 vdd comparator_unit
XUP5_02 dip tp5 vdd comparator_unit
XUP5_03 dip tp5 vdd comparator_unit
XUP5_04 dip tp5 vdd comparator_unit
XUP5_05 dip tp5 vdd comparator_unit
XUP5_06 dip tp5 vdd comparator_unit
XUP5_07 dip tp5 vdd comparator_unit
XUP5_08 dip tp5 vdd comparator_unit
XUP5_09 dip tp5 vdd comparator_unit
XUP5_10 dip tp5 vdd comparator_unit
XUP5_11 dip tp5 vdd comparator_unit
XUP5_12 dip tp5 vdd comparator_unit
XUP5_13 dip tp5 vdd comparator_unit
XUP5_14 dip tp5 vdd comparator_unit
XUP5_15 dip tp5 vdd comparator_unit
XUP5_16 dip tp5 vdd comparator_unit
XUP5_17 dip tp5 vdd comparator_unit
XUP5_18 dip tp5 vdd comparator_unit
XUP5_19 dip tp5 vdd comparator_unit
XUP5_20 dip tp5 vdd comparator_unit
XUP5_21 dip tp5 vdd comparator_unit
XUP5_22 dip tp5 vdd comparator_unit
XUP5_23 dip tp5 vdd comparator_unit
XUP5_24 dip tp5 vdd comparator_unit
XUP5_25 dip tp5 vdd comparator_unit
XUP5_26 dip tp5 vdd comparator_unit
XUP5_27 dip tp5 vdd comparator_unit
XUP5_28 dip tp5 vdd comparator_unit
XUP5_29 dip tp5 vdd comparator_unit
XUP5_30 dip tp5 vdd comparator_unit
XUP5_31 dip tp5 vdd comparator_unit
XUN0_00 din tn0 vdd comparator_unit
XUN1_00 din tn1 vdd comparator_unit
XUN1_01 din tn1 vdd comparator_unit
XUN2_00 din tn2 vdd comparator_unit
XUN2_01 din tn2 vdd comparator_unit
XUN2_02 din tn2 vdd comparator_unit
XUN2_03 din tn2 vdd comparator_unit
XUN3_00 din tn3 vdd comparator_unit
XUN3_01 din tn3 vdd comparator_unit
XUN3_02 din tn3 vdd comparator_unit
XUN3_03 din tn3 vdd comparator_unit
XUN3_04 din tn3 vdd comparator_unit
XUN3_05 din tn3 vdd comparator_unit
XUN3_06 din tn3 vdd comparator_unit
XUN3_07 din tn3 vdd comparator_unit
XUN4_00 din tn4 vdd comparator_unit
XUN4_01 din tn4 vdd comparator_unit
XUN4_02 din tn4 vdd comparator_unit
XUN4_03 din tn4 vdd comparator_unit
XUN4_04 din tn4 vdd comparator_unit
XUN4_05 din tn4 vdd comparator_unit
XUN4_06 din tn4 vdd comparator_unit
XUN4_07 din tn4 vdd comparator_unit
XUN4_08 din tn4 vdd comparator_unit
XUN4_09 din tn4 vdd comparator_unit
XUN4_10 din tn4 vdd comparator_unit
XUN4_11 din tn4 vdd comparator_unit
XUN4_12 din tn4 vdd comparator_unit
XUN4_13 din tn4 vdd comparator_unit
XUN4_14 din tn4 vdd comparator_unit
XUN4_15 din tn4 vdd comparator_unit
XUN5_00 din tn5 vdd comparator_unit
XUN5_01 din tn5 vdd comparator_unit
XUN5_02 din tn5 vdd comparator_unit
XUN5_03 din tn5 vdd comparator_unit
XUN5_04 din tn5 vdd comparator_unit
XUN5_05 din tn5 vdd comparator_unit
XUN5_06 din tn5 vdd comparator_unit
XUN5_07 din tn5 vdd comparator_unit
XUN5_08 din tn5 vdd comparator_unit
XUN5_09 din tn5 vdd comparator_unit
XUN5_10 din tn5 vdd comparator_unit
XUN5_11 din tn5 vdd comparator_unit
XUN5_12 din tn5 vdd comparator_unit
XUN5_13 din tn5 vdd comparator_unit
XUN5_14 din tn5 vdd comparator_unit
XUN5_15 din tn5 vdd comparator_unit
XUN5_16 din tn5 vdd comparator_unit
XUN5_17 din tn5 vdd comparator_unit
XUN5_18 din tn5 vdd comparator_unit
XUN5_19 din tn5 vdd comparator_unit
XUN5_20 din tn5 vdd comparator_unit
XUN5_21 din tn5 vdd comparator_unit
XUN5_22 din tn5 vdd comparator_unit
XUN5_23 din tn5 vdd comparator_unit
XUN5_24 din tn5 vdd comparator_unit
XUN5_25 din tn5 vdd comparator_unit
XUN5_26 din tn5 vdd comparator_unit
XUN5_27 din tn5 vdd comparator_unit
XUN5_28 din tn5 vdd comparator_unit
XUN5_29 din tn5 vdd comparator_unit
XUN5_30 din tn5 vdd comparator_unit
XUN5_31 din tn5 vdd comparator_unit
.ends comparator
