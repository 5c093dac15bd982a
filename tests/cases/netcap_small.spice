* made-up extracted netlist: dip 2 fF to vss + 0.5 fF to din; din 1.5 fF to 0
.subckt small dip din vss
X0 dip g dip vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Cw0 dip vss 2e-15
Cw1 din dip 0.5f
Cw2 din 0 1.5e-15
C3 vss 0 1p
.ends small
