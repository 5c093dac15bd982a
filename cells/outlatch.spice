* outlatch: NAND SR latch behind skewed inverters
.subckt outlatch vdd vss outp outn q qb
* skewed input inverters: strong lvt PMOS, weak long NMOS
XIpp sb outp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.75 L=0.35 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ strong pull-up: lvt, W/L 2.1
XIpn sb outp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down, W/L 0.28
XInp rb outn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.75 L=0.35 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ as on outp: equal load on both comparator outputs
XInn rb outn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on outp
* NAND2: q = NAND(sb, qb)
XQp1 q sb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up: ~10 fF load in < 0.3 ns
XQp2 q qb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
XQn1 q sb qm vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-down, 2x a minimum inverter's
XQn2 qm qb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-down
* NAND2: qb = NAND(rb, q)
XBp1 qb rb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the q side
XBp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the q side
XBn1 qb rb qbm vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the q side
XBn2 qbm q vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the q side
* wire estimates (about 0.1 fF/um of the expected route)
Cw_sb sb vss 0.5f $ wire estimate: inverter to NAND, ~5 um
Cw_rb rb vss 0.5f $ wire estimate: inverter to NAND, ~5 um
Cw_qm qm vss 0.1f $ wire estimate: stack middle, ~1 um
Cw_qbm qbm vss 0.1f $ wire estimate: stack middle, ~1 um
.ends outlatch
