* comparator: PMOS-input StrongARM with a sign + 6-bit switched MOS-load trim on both
* integration nodes, calibration transmission gates and equal local input capacitors.
*
* clk high evaluates, clk low resets (outp = outn = 0). outp resolves high when
* col < vth + Vos. Trim code c (trim6 = sign): c >= 64 loads din (vth side) with c - 64
* units (trim6 AND trim[k]), c <= 63 loads dip (col side) with 63 - c units (trimb6 AND
* trimb[k], ones' complement); codes 63 and 64 load nothing, Vos rises with c.
* All clocked devices take clkb (tail switch: PMOS on while clkb is low; resets: NMOS on
* while clkb is high); the clk pin is not used inside and loads nothing.
*
* Trim unit: two series minimum NMOS switches, then a minimum NMOS capacitor to vss. A
* unit whose switch at the node is on but whose second switch is off still loads the node
* with that switch's channel and the node between the switches (x, about half a unit's
* step). So that such partly-on units never load one side more than the other, each bit's
* units come in two orders, mirrored between the sides: on din, a_k units have the sign
* switch at the node and the rest the bit switch; on dip, a_k units have the bit switch at
* the node and the rest the sign switch (a_0 = 1, a_k = 2^(k-1)). The differential load is
* then (c - 64)(C_u + C_x) for c >= 64 and -(63 - c)(C_u + C_x) for c <= 63 at every code,
* and the partly-on load is common mode: about 63 C_x split over both sides at codes 63
* and 64, none at codes 0 and 127.

* one trim unit: a = integration node, g1 = gate of the switch at the node, g2 = the other
.subckt comparator_tunit a g1 g2 vss
XMs1 a g1 x vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch: the smallest step a unit can make
XMs2 x g2 c vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XMc vss c vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0 as=0 pd=0 ps=0 $ minimum MOS capacitor to vss: the unit step is mostly the two switch channels
.ends comparator_tunit

.subckt comparator vdd vss clk clkb vth col cal calb trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trimb6 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vbp outp outn
* --- input network (R1): series TG col->inp while cal = 0, shunt TG vth->inp while cal = 1,
* an always-on dummy TG vth->inn and an always-off dummy TG on inn (each side: one on, one off)
XTsn col calb inp vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series TG n: narrow, 4 um long: R_TG ~100 kohm >> the lines' own sources (follower ~26 kohm, vth 10 kohm), so both inputs see alike impedance and R_TG*C_loc (~30 ns) holds the kick on C_loc (R1)
XTsp col cal inp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series TG p
XThn vth cal inp vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shunt TG n, equal to the series TG (4 um long)
XThp vth calb inp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shunt TG p
XTdn vth vdd inn vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy TG n, always on: matches the TG that is on at inp
XTdp vth vss inn vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy TG p, always on
XTon vth vss inn vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy TG n, always off: matches the TG that is off at inp
XTop vth vdd inn vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy TG p, always off
XClp inp vss sky130_fd_pr__cap_mim_m3_1 W=12 L=12 $ C_loc ~290 fF: >> the pair's gate, so the kick divides down; with R_TG ~100 kohm it low-passes the kick current into the lines (R1)
XCln inn vss sky130_fd_pr__cap_mim_m3_1 W=12 L=12 $ C_loc on inn, equal
* --- tail: current source at vbp on top, clocked switch below (no current while clk low)
XMcs nt vbp vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=1 nf=40 ad=11.6 as=11.6 pd=91.6 ps=91.6 $ 40 fingers of W=2 as the bias reference: ~40 uA while evaluating
XMsw s clkb nt vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=23.2 ps=34.8 $ clocked switch: wide for a small drop; nt (held at vdd in reset) starts the pair at once
* --- input pair: lvt for headroom at the 0.4 V common mode of slow_cold, body at its source
XM1 dip inp s s sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=4 ad=3.48 as=5.22 pd=26.3 ps=39.5 $ pair: wide for weak inversion (low I_D/gm: trim gain per unit load)
XM2 din inn s s sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=4 ad=3.48 as=5.22 pd=26.3 ps=39.5 $ pair
* --- kick cancellation (R1): per input a small dummy of the pair with drain, source and
* body on clkb. Its channel forms when clkb rises (reset) and vanishes when clkb falls, the
* opposite of the pair's, so part of each edge's charge into the input is returned by a
* device of the same type and threshold. A quarter of the pair: a full-size dummy
* overcompensates (its swing is rail to rail and all at the edge), a quarter nulls the
* input lines' shift at the deciding edge (schematic, tt).
XMk1 clkb inp clkb clkb sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ a quarter of XM1 (W=24): nulls the kick at the deciding edge
XMk2 clkb inn clkb clkb sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ a quarter of XM2, equal to XMk1
* --- latch
XM3 outp outn dip vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross PMOS: lvt so it opens at a low integration-node level
XM4 outn outp din vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross PMOS
XM5 outp outn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ cross NMOS: regeneration
XM6 outn outp vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ cross NMOS
* --- reset switches (on while clk low)
XM7 dip clkb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: minimum, 10 ns is ample
XM8 din clkb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
XM9 outp clkb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
XM10 outn clkb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
* --- half-LSB centring load (R2): a unit with its second switch held off loads the node
* with about half a unit's step; on dip while cal = 1. Its twin on din is never on.
XUPH dip cal vss vss comparator_tunit
XUNH din vss vss vss comparator_tunit
* --- trim arrays: bit k = 2^k units (XU<side><bit>_<index>)
XUP0_00 dip trimb0 trimb6 vss comparator_tunit
XUP1_00 dip trimb1 trimb6 vss comparator_tunit
XUP1_01 dip trimb6 trimb1 vss comparator_tunit
XUP2_00 dip trimb2 trimb6 vss comparator_tunit
XUP2_01 dip trimb2 trimb6 vss comparator_tunit
XUP2_02 dip trimb6 trimb2 vss comparator_tunit
XUP2_03 dip trimb6 trimb2 vss comparator_tunit
XUP3_00 dip trimb3 trimb6 vss comparator_tunit
XUP3_01 dip trimb3 trimb6 vss comparator_tunit
XUP3_02 dip trimb3 trimb6 vss comparator_tunit
XUP3_03 dip trimb3 trimb6 vss comparator_tunit
XUP3_04 dip trimb6 trimb3 vss comparator_tunit
XUP3_05 dip trimb6 trimb3 vss comparator_tunit
XUP3_06 dip trimb6 trimb3 vss comparator_tunit
XUP3_07 dip trimb6 trimb3 vss comparator_tunit
XUP4_00 dip trimb4 trimb6 vss comparator_tunit
XUP4_01 dip trimb4 trimb6 vss comparator_tunit
XUP4_02 dip trimb4 trimb6 vss comparator_tunit
XUP4_03 dip trimb4 trimb6 vss comparator_tunit
XUP4_04 dip trimb4 trimb6 vss comparator_tunit
XUP4_05 dip trimb4 trimb6 vss comparator_tunit
XUP4_06 dip trimb4 trimb6 vss comparator_tunit
XUP4_07 dip trimb4 trimb6 vss comparator_tunit
XUP4_08 dip trimb6 trimb4 vss comparator_tunit
XUP4_09 dip trimb6 trimb4 vss comparator_tunit
XUP4_10 dip trimb6 trimb4 vss comparator_tunit
XUP4_11 dip trimb6 trimb4 vss comparator_tunit
XUP4_12 dip trimb6 trimb4 vss comparator_tunit
XUP4_13 dip trimb6 trimb4 vss comparator_tunit
XUP4_14 dip trimb6 trimb4 vss comparator_tunit
XUP4_15 dip trimb6 trimb4 vss comparator_tunit
XUP5_00 dip trimb5 trimb6 vss comparator_tunit
XUP5_01 dip trimb5 trimb6 vss comparator_tunit
XUP5_02 dip trimb5 trimb6 vss comparator_tunit
XUP5_03 dip trimb5 trimb6 vss comparator_tunit
XUP5_04 dip trimb5 trimb6 vss comparator_tunit
XUP5_05 dip trimb5 trimb6 vss comparator_tunit
XUP5_06 dip trimb5 trimb6 vss comparator_tunit
XUP5_07 dip trimb5 trimb6 vss comparator_tunit
XUP5_08 dip trimb5 trimb6 vss comparator_tunit
XUP5_09 dip trimb5 trimb6 vss comparator_tunit
XUP5_10 dip trimb5 trimb6 vss comparator_tunit
XUP5_11 dip trimb5 trimb6 vss comparator_tunit
XUP5_12 dip trimb5 trimb6 vss comparator_tunit
XUP5_13 dip trimb5 trimb6 vss comparator_tunit
XUP5_14 dip trimb5 trimb6 vss comparator_tunit
XUP5_15 dip trimb5 trimb6 vss comparator_tunit
XUP5_16 dip trimb6 trimb5 vss comparator_tunit
XUP5_17 dip trimb6 trimb5 vss comparator_tunit
XUP5_18 dip trimb6 trimb5 vss comparator_tunit
XUP5_19 dip trimb6 trimb5 vss comparator_tunit
XUP5_20 dip trimb6 trimb5 vss comparator_tunit
XUP5_21 dip trimb6 trimb5 vss comparator_tunit
XUP5_22 dip trimb6 trimb5 vss comparator_tunit
XUP5_23 dip trimb6 trimb5 vss comparator_tunit
XUP5_24 dip trimb6 trimb5 vss comparator_tunit
XUP5_25 dip trimb6 trimb5 vss comparator_tunit
XUP5_26 dip trimb6 trimb5 vss comparator_tunit
XUP5_27 dip trimb6 trimb5 vss comparator_tunit
XUP5_28 dip trimb6 trimb5 vss comparator_tunit
XUP5_29 dip trimb6 trimb5 vss comparator_tunit
XUP5_30 dip trimb6 trimb5 vss comparator_tunit
XUP5_31 dip trimb6 trimb5 vss comparator_tunit
XUN0_00 din trim6 trim0 vss comparator_tunit
XUN1_00 din trim6 trim1 vss comparator_tunit
XUN1_01 din trim1 trim6 vss comparator_tunit
XUN2_00 din trim6 trim2 vss comparator_tunit
XUN2_01 din trim6 trim2 vss comparator_tunit
XUN2_02 din trim2 trim6 vss comparator_tunit
XUN2_03 din trim2 trim6 vss comparator_tunit
XUN3_00 din trim6 trim3 vss comparator_tunit
XUN3_01 din trim6 trim3 vss comparator_tunit
XUN3_02 din trim6 trim3 vss comparator_tunit
XUN3_03 din trim6 trim3 vss comparator_tunit
XUN3_04 din trim3 trim6 vss comparator_tunit
XUN3_05 din trim3 trim6 vss comparator_tunit
XUN3_06 din trim3 trim6 vss comparator_tunit
XUN3_07 din trim3 trim6 vss comparator_tunit
XUN4_00 din trim6 trim4 vss comparator_tunit
XUN4_01 din trim6 trim4 vss comparator_tunit
XUN4_02 din trim6 trim4 vss comparator_tunit
XUN4_03 din trim6 trim4 vss comparator_tunit
XUN4_04 din trim6 trim4 vss comparator_tunit
XUN4_05 din trim6 trim4 vss comparator_tunit
XUN4_06 din trim6 trim4 vss comparator_tunit
XUN4_07 din trim6 trim4 vss comparator_tunit
XUN4_08 din trim4 trim6 vss comparator_tunit
XUN4_09 din trim4 trim6 vss comparator_tunit
XUN4_10 din trim4 trim6 vss comparator_tunit
XUN4_11 din trim4 trim6 vss comparator_tunit
XUN4_12 din trim4 trim6 vss comparator_tunit
XUN4_13 din trim4 trim6 vss comparator_tunit
XUN4_14 din trim4 trim6 vss comparator_tunit
XUN4_15 din trim4 trim6 vss comparator_tunit
XUN5_00 din trim6 trim5 vss comparator_tunit
XUN5_01 din trim6 trim5 vss comparator_tunit
XUN5_02 din trim6 trim5 vss comparator_tunit
XUN5_03 din trim6 trim5 vss comparator_tunit
XUN5_04 din trim6 trim5 vss comparator_tunit
XUN5_05 din trim6 trim5 vss comparator_tunit
XUN5_06 din trim6 trim5 vss comparator_tunit
XUN5_07 din trim6 trim5 vss comparator_tunit
XUN5_08 din trim6 trim5 vss comparator_tunit
XUN5_09 din trim6 trim5 vss comparator_tunit
XUN5_10 din trim6 trim5 vss comparator_tunit
XUN5_11 din trim6 trim5 vss comparator_tunit
XUN5_12 din trim6 trim5 vss comparator_tunit
XUN5_13 din trim6 trim5 vss comparator_tunit
XUN5_14 din trim6 trim5 vss comparator_tunit
XUN5_15 din trim6 trim5 vss comparator_tunit
XUN5_16 din trim5 trim6 vss comparator_tunit
XUN5_17 din trim5 trim6 vss comparator_tunit
XUN5_18 din trim5 trim6 vss comparator_tunit
XUN5_19 din trim5 trim6 vss comparator_tunit
XUN5_20 din trim5 trim6 vss comparator_tunit
XUN5_21 din trim5 trim6 vss comparator_tunit
XUN5_22 din trim5 trim6 vss comparator_tunit
XUN5_23 din trim5 trim6 vss comparator_tunit
XUN5_24 din trim5 trim6 vss comparator_tunit
XUN5_25 din trim5 trim6 vss comparator_tunit
XUN5_26 din trim5 trim6 vss comparator_tunit
XUN5_27 din trim5 trim6 vss comparator_tunit
XUN5_28 din trim5 trim6 vss comparator_tunit
XUN5_29 din trim5 trim6 vss comparator_tunit
XUN5_30 din trim5 trim6 vss comparator_tunit
XUN5_31 din trim5 trim6 vss comparator_tunit
.ends comparator
