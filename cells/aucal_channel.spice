* aucal-expo: the level above the leaf blocks

.include aucal_bias.spice

* ---------------------------------------------------------------------------------
* clock buffer; clkg high after lock (R8)
* clkg from xb, like clk: it rises before clkb falls
.subckt aucal_clkgate vdd vss clkin cal clk clkb clkg
Xi1 clkin vss vss vdd vdd xb sky130_fd_sc_hd__inv_1
Xi2 xb vss vss vdd vdd clk sky130_fd_sc_hd__inv_1
Xinv clk vss vss vdd vdd clkb sky130_fd_sc_hd__clkinv_1
Xg xb cal vss vss vdd vdd clkg sky130_fd_sc_hd__nand2_1
.ends aucal_clkgate
* clock buffer, gate off (clkg unused)
.subckt aucal_clkbuf vdd vss clkin clk clkb
Xb vdd vss clkin vss clk clkb clkg aucal_clkgate
.ends aucal_clkbuf

* ---------------------------------------------------------------------------------
* FSM bridges: dac bridges drive only kit inverters
.model aucal_dac dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
.model aucal_adc adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p

* one output bit: complement line, then true line
.subckt aucal_line vdd vss raw t tb
Xi1 raw vss vss vdd vdd tb sky130_fd_sc_hd__inv_1
Xi2 tb vss vss vdd vdd t sky130_fd_sc_hd__inv_1
.ends aucal_line
* trim bus drivers by unit count (R10): bit 5 inv_8, bit 4 inv_4
.subckt aucal_line4 vdd vss raw t tb
Xi1 raw vss vss vdd vdd tb sky130_fd_sc_hd__inv_1
Xi2 tb vss vss vdd vdd t sky130_fd_sc_hd__inv_4
.ends aucal_line4
.subckt aucal_line8 vdd vss raw t tb
Xi1 raw vss vss vdd vdd tb sky130_fd_sc_hd__inv_1
Xi2 tb vss vss vdd vdd t sky130_fd_sc_hd__inv_8
.ends aucal_line8

* ---------------------------------------------------------------------------------
* the channel (pins: doc/cells.md)
.subckt aucal_channel vdd vss clk vth ibias rst_n cal_en px_rst sel pd out done
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 col
Xpwr vdd vdd vdd vdd vdd vss clk vth ibias rst_n cal_en px_rst sel pd out done
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 col rst_b aucal_channel_pwr
.ends aucal_channel

* the channel, one supply a block (doc/cells.md)
.subckt aucal_channel_pwr vdd vddc vddk vddb vddl vss clk vth ibias rst_n cal_en px_rst
+ sel pd out done trim6 trim5 trim4 trim3 trim2 trim1 trim0 col rst_b

* clock
Xclk vddk vss clk cal clki clkbi clkgi aucal_clkgate

* bias: sink reference, tail vbp
Xbias vdd vss ibias vbp aucal_bias

* pixel and its column
Xpix vdd vss rst_b sel col pd pixel
Xsink vdd vss ibias col colsink
* C_col: 16-pixel column, ~50 fF; equal to C_vth (R1)
Xccol col vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* C_vth, equal to C_col (R1)
Xcvth vth vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* comparator with its trim, and the output latch
Xcmp vddc vss clkgi clkbi clkbi vth col cal calb cal ts tp5 tp4 tp3 tp2 tp1 tp0 tn5 tn4 tn3 tn2 tn1 tn0
+ vbp outp outn comparator
Xol vddl vss outp outn out qb outlatch

* pixel reset: NOR of px_rst, cal, out
Xnor px_rst cal out vss vss vdd vdd rst_b sky130_fd_sc_hd__nor3_1

* calibration FSM; first node of a vector = MSB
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
