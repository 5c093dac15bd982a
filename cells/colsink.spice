* colsink: 2 uA column sink, 1:2 self-cascode mirror
.subckt colsink vdd vss ibias col
* input unit stack, diode-connected at ibias (1 uA)
Xinb x0 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bottom: long for matching and output resistance
Xint ibias ibias x0 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ top: 32x the bottom, which sits near saturation
* output: two unit stacks in parallel at col (2 x 1 uA)
Xo1b x1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy 1 bottom, equal to the input's
Xo1t col ibias x1 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy 1 top (cascode), equal to the input's
Xo2b x2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy 2 bottom
Xo2t col ibias x2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy 2 top
* wire estimates (about 0.1 fF/um of the expected route)
Cw_x0 x0 vss 0.2f $ wire estimate: stack middle, ~2 um
Cw_x1 x1 vss 0.2f $ wire estimate: stack middle, ~2 um
Cw_x2 x2 vss 0.2f $ wire estimate: stack middle, ~2 um
.ends colsink
