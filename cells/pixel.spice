* pixel: 3T active pixel for time-to-saturation exposure.
* pd resets to vdd through a PMOS (no threshold drop), integrates down under the
* photocurrent (a bench source from pd to vss, not in this cell), and is read by an lvt
* source follower through an lvt select switch onto the column (sunk by colsink, 2 uA).
* C at pd (schematic, benches/levels.sp, pd at vdd): 28.7 fF fast_hot, 34.0 fF tt, 39.2 fF
* slow_cold. Select and follower add ~17 fF at col when selected (doc/levels.md).
.subckt pixel vdd vss rst_b sel col pd
Xrst pd rst_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset: hvt in its own n-well at vdd; narrow, 0.5 um long: low off-leakage for the 1 pA end, still resets pd from 1.0 V to 1 mV in <= 7.7 ns
Xpd vss pd sky130_fd_pr__model__parasitic__diode_pd2nw area=100 perim=40  $ photodiode: n-well/p-substrate junction, 10 x 10 um (area 100 um2, perimeter 40 um)
Xcadd pd vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ C_add: MIM ~10.6 fF (2 fF/um2), linear; with the junction, 10 nA takes >= 1.3 us to cross at fast_hot
Xsf vdd pd s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ follower: lvt for headroom, body at vss; W/L 2 sets Vgs so that the select keeps overdrive at slow_cold
Xsel s sel col vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ select: lvt, W/L 53 so it stays in triode at 2 uA over the whole swing (Vds 6 mV at reset, slow_cold)
* wire estimates (about 0.1 fF/um of the expected route)
Cw_pd pd vss 1f $ wire estimate: photodiode to follower gate, ~10 um
Cw_s s vss 0.3f $ wire estimate: follower to select, ~3 um
.ends pixel
