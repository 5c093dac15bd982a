* aucal-expo: the level above the four leaf blocks.
*
* aucal_clkgate the comparator's clock buffer: clk, its inverse clkb, and clkg, the
*               clock of the half unit's refresh gates, which stops (high) after lock
* aucal_clkbuf  the same buffer for benches of the comparator alone (no gated output)
* aucal_channel one exposure channel: pixel, column sink, bias, comparator with its
*               trim, output latch, pixel-reset NOR3, and the calibration FSM
*               (SystemVerilog, co-simulated through d_cosim) with its bridges
* aucal_channel_pwr  the same channel with one supply pin per block, so that a bench
*               can read each block's charge (benches/power.sp)
*
* Benches .include this file; signoff supplies the leaf cells (pixel, colsink,
* comparator, outlatch). The bench defines the FSM's model, built by `make cosim`:
*   .model aucal_cal_model d_cosim simulation="$ROOT/build/cosim/aucal_cal_cosim.so"
* Kit standard cells come from sky130_fd_sc_hd (the configuration includes their SPICE).

.include aucal_bias.spice

* ---------------------------------------------------------------------------------
* Clock buffer. The bench clock (100 ohm, 200 ps edges) sees one kit inv_1 input.
* clkb drives the comparator's tail switch, resets and sampling switches (its smp pin),
* about 30 fF with their wires; clk drives the FSM's input bridge and clkb's inverter.
* clkg drives the comparator's clk pin, which reaches only the half unit's refresh PMOS
* (and 8 fF of wire): it follows clk while cal is high and stays high after lock, when the
* half unit's line is low and its refresh NMOS alone holds it (R8).
* clkg is taken from xb, one gate after the input like clk, so it rises before clkb falls
* (the refresh PMOS opens while the sampling switches still hold the inputs, as with clk).
* The smallest kit cells: every fF switched a cycle costs 0.16 uW (R8).
.subckt aucal_clkgate vdd vss clkin cal clk clkb clkg
Xi1 clkin vss vss vdd vdd xb sky130_fd_sc_hd__inv_1
Xi2 xb vss vss vdd vdd clk sky130_fd_sc_hd__inv_1
Xinv clk vss vss vdd vdd clkb sky130_fd_sc_hd__clkinv_1
Xg xb cal vss vss vdd vdd clkg sky130_fd_sc_hd__nand2_1
.ends aucal_clkgate
* the same buffer with its gate off (clkg unused): clk and clkb as in the channel
.subckt aucal_clkbuf vdd vss clkin clk clkb
Xb vdd vss clkin vss clk clkb clkg aucal_clkgate
.ends aucal_clkbuf

* ---------------------------------------------------------------------------------
* Digital-to-analog and analog-to-digital bridges of the FSM. Real edges: the dac
* bridges drive only kit inverter inputs (never a switch gate) for the buses and cal, and
* the kit inverters give those lines their edges and drive; the observation pins trim
* and done come straight from their bridges.
.model aucal_dac dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
.model aucal_adc adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p

* One digital output bit: bridge level -> kit inverter (the complement line) ->
* kit inverter (the true line). Both lines are driven by kit gates.
.subckt aucal_line vdd vss raw t tb
Xi1 raw vss vss vdd vdd tb sky130_fd_sc_hd__inv_1
Xi2 tb vss vss vdd vdd t sky130_fd_sc_hd__inv_1
.ends aucal_line
* Trim bus drivers sized to the line's units (R10, doc/failures.md): bit 5 inv_8, bit 4 inv_4
.subckt aucal_line4 vdd vss raw t tb
Xi1 raw vss vss vdd vdd tb sky130_fd_sc_hd__inv_1
Xi2 tb vss vss vdd vdd t sky130_fd_sc_hd__inv_4
.ends aucal_line4
.subckt aucal_line8 vdd vss raw t tb
Xi1 raw vss vss vdd vdd tb sky130_fd_sc_hd__inv_1
Xi2 tb vss vss vdd vdd t sky130_fd_sc_hd__inv_8
.ends aucal_line8

* ---------------------------------------------------------------------------------
* The channel. Pins:
*   vdd vss      supply
*   clk          50 MHz clock in (the bench's source impedance in front)
*   vth          threshold in (the bench's 10 kohm in front; C_vth on chip)
*   ibias        1 uA bias current in
*   rst_n        FSM reset, active low; release starts the calibration
*   cal_en       1: calibrate at start-up; 0: lock at once at mid code 64
*   px_rst       pixel reset from the array's control (1 = hold in reset)
*   sel          pixel row select
*   pd           the photodiode node (benches put the photocurrent here)
*   out          output latch q: 1 = the pixel crossed; resets the pixel
*   done         observation: calibration locked
*   trim6..trim0 observation: the trim code
*   col          the column line (observation and test access: in an array it is
*                the column bus that the selected pixel drives)
.subckt aucal_channel vdd vss clk vth ibias rst_n cal_en px_rst sel pd out done
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 col
Xpwr vdd vdd vdd vdd vdd vss clk vth ibias rst_n cal_en px_rst sel pd out done
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 col rst_b aucal_channel_pwr
.ends aucal_channel

* The channel with its supplies split by block (all at vdd in use):
*   vdd          pixel, column sink, bias, NOR3
*   vddc         comparator core
*   vddk         clock buffer
*   vddb         trim and cal line drivers
*   vddl         output latch
*   rst_b        observation: the pixel's reset line
.subckt aucal_channel_pwr vdd vddc vddk vddb vddl vss clk vth ibias rst_n cal_en px_rst
+ sel pd out done trim6 trim5 trim4 trim3 trim2 trim1 trim0 col rst_b

* clock
Xclk vddk vss clk cal clki clkbi clkgi aucal_clkgate

* bias: 1 uA reference into the column sink; vbp for the comparator's tail
Xbias vdd vss ibias vbp aucal_bias

* pixel and its column
Xpix vdd vss rst_b sel col pd pixel
Xsink vdd vss ibias col colsink
* C_col: the column line's own capacitance (a 16-pixel column with its wire is
* about 50 fF), drawn as a kit MIM capacitor so that the kick from the comparator
* lands on a defined node; equal to C_vth (R1).
Xccol col vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* C_vth: on-chip capacitor on the threshold line, the same as C_col (R1)
Xcvth vth vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* comparator with its trim, and the output latch
Xcmp vddc vss clkgi clkbi clkbi vth col cal calb cal ts tp5 tp4 tp3 tp2 tp1 tp0 tn5 tn4 tn3 tn2 tn1 tn0
+ vbp outp outn comparator
Xol vddl vss outp outn out qb outlatch

* pixel reset: rst_b low while px_rst, cal or out is high (feedback auto-exposure)
Xnor px_rst cal out vss vss vdd vdd rst_b sky130_fd_sc_hd__nor3_1

* calibration FSM (aucal_cal_cosim: din = {clk, rst_n, cal_en, cmp},
* dout = {trim[6:0], ts, tp[5:0], tn[5:0], cal, done}; the first node of a vector is its MSB)
Aadc [clki rst_n cal_en out] [d_clk d_rst d_calen d_cmp] aucal_adc
Afsm [d_clk d_rst d_calen d_cmp] [d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_ts d_p5 d_p4 d_p3
+ d_p2 d_p1 d_p0 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_cal d_done] aucal_cal_model
Adac [d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_ts d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_n5 d_n4 d_n3
+ d_n2 d_n1 d_n0 d_cal d_done] [trim6 trim5 trim4 trim3 trim2 trim1 trim0 rts rp5 rp4 rp3 rp2 rp1 rp0 rn5 rn4
+ rn3 rn2 rn1 rn0 rcal done] aucal_dac
* trim buses to the comparator
Xls vddb vss rts ts tsb aucal_line
Xlp5 vddb vss rp5 tp5 tpb5 aucal_line8
Xlp4 vddb vss rp4 tp4 tpb4 aucal_line4
Xlp3 vddb vss rp3 tp3 tpb3 aucal_line
Xlp2 vddb vss rp2 tp2 tpb2 aucal_line
Xlp1 vddb vss rp1 tp1 tpb1 aucal_line
Xlp0 vddb vss rp0 tp0 tpb0 aucal_line
Xln5 vddb vss rn5 tn5 tnb5 aucal_line8
Xln4 vddb vss rn4 tn4 tnb4 aucal_line4
Xln3 vddb vss rn3 tn3 tnb3 aucal_line
Xln2 vddb vss rn2 tn2 tnb2 aucal_line
Xln1 vddb vss rn1 tn1 tnb1 aucal_line
Xln0 vddb vss rn0 tn0 tnb0 aucal_line
Xlc vddb vss rcal cal calb aucal_line
.ends aucal_channel_pwr
