* pixel: 3T pixel for time-to-saturation exposure
.subckt pixel vdd vss rst_b sel col pd
Xrst pd rst_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset: hvt, narrow, 0.5 um long: low leakage at 1 pA
Xpd vss pd sky130_fd_pr__model__parasitic__diode_pd2nw area=100 perim=40  $ photodiode: n-well junction, 10 x 10 um
Xcadd pd vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ C_add ~10.6 fF: 10 nA >= 1.3 us at fast_hot
Xsf vdd pd s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ follower: lvt for headroom; W/L 2: select overdrive at slow_cold
Xsel s sel col vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ select: lvt, W/L 53: triode at 2 uA over the swing
* wire estimates (about 0.1 fF/um of the expected route)
Cw_pd pd vss 1f $ wire estimate: photodiode to follower gate, ~10 um
Cw_s s vss 0.3f $ wire estimate: follower to select, ~3 um
.ends pixel
