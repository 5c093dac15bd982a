aucal-expo model bench, latency: clock edge to out at 1 mV, and the integration's start after lock
.include $ROOT/cells/aucal_channel.spice

Vdd vdd 0 {vdd}
* bias and the column reset level
Iba vdd iba 1u
Rba vdd iba 100meg
Xba vdd 0 iba vbp aucal_bias
Xsa vdd 0 iba cola colsink
Xnora pxr 0 0 0 0 vdd vdd rstba sky130_fd_sc_hd__nor3_1
Rpxr vdd pxr 1k
Rsela vdd sela 1k
Xpa vdd 0 rstba sela cola pda pixel
Vstep stepn 0 {step}
Rstep stepn 0 1meg
* threshold and column inputs, as the trim bench's
Vths vths 0 dc 0.6
Rth vths vth 10k
Xcvth vth 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Vcs cols 0 pwl(0 0.6 1 0.6)
Rcol cols col 25k
Xccol col 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* clock pin, 50 MHz: rising edges at 10.1 ns + k x 20 ns
Vclk clks 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
Rclk clks clk 100
Xclk vdd 0 clk cal clki clkbi clkgi aucal_clkgate
* cal from the FSM: falls 0.25 ns after the pin's falling edge at 40.1 ns
* (clock gate ~0.15 ns, d_cosim 100 ps), with the dac bridge's 200 ps edge
Vrcal rcal 0 pwl(0 {vdd} 40.35n {vdd} 40.55n 0)
Xlc vdd 0 rcal cal calb aucal_line
* trim buses at mid code: every line low
Vlow rlow 0 dc 0
Xls vdd 0 rlow ts tsb aucal_line
Xlp5 vdd 0 rlow tp5 tpb5 aucal_line8
Xlp4 vdd 0 rlow tp4 tpb4 aucal_line4
Xlp3 vdd 0 rlow tp3 tpb3 aucal_line
Xlp2 vdd 0 rlow tp2 tpb2 aucal_line
Xlp1 vdd 0 rlow tp1 tpb1 aucal_line
Xlp0 vdd 0 rlow tp0 tpb0 aucal_line
Xln5 vdd 0 rlow tn5 tnb5 aucal_line8
Xln4 vdd 0 rlow tn4 tnb4 aucal_line4
Xln3 vdd 0 rlow tn3 tnb3 aucal_line
Xln2 vdd 0 rlow tn2 tnb2 aucal_line
Xln1 vdd 0 rlow tn1 tnb1 aucal_line
Xln0 vdd 0 rlow tn0 tnb0 aucal_line
* comparator and output latch as in the channel; out's loads
Xcmp vdd 0 clkgi clkbi clkbi vth col cal calb cal ts tp5 tp4 tp3 tp2 tp1 tp0 tn5 tn4 tn3 tn2 tn1 tn0
+ vbp outp outn comparator
Xol vdd 0 outp outn out qb outlatch
Cout out 0 5f
Xnor 0 cal out 0 0 vdd vdd rst_b sky130_fd_sc_hd__nor3_1
* the integration's start: a NOR3 on cal alone (out held low), a pixel's reset gate
Xnors 0 cal 0 0 0 vdd vdd rstbs sky130_fd_sc_hd__nor3_1
Xpxs vdd 0 rstbs 0 colps pdps pixel
Rcolps colps 0 1meg
Xpxo vdd 0 rst_b 0 colpo pdpo pixel
Rcolpo colpo 0 1meg
.save v(clk) v(out) v(rstbs) v(cola) v(stepn) v(vdd) v(col) v(vth)

.control
set num_threads=1
option klu
op
let vthv = v(cola) - v(stepn)
alter vths dc = vthv
let vdv = v(vdd)
let half = vdv / 2
set halfs = "$&half"
* col: 10 mV above vth to 52 ns (the edge at 50.1 ns clears out), then 1 mV below
let vhi = vthv + 0.010
let vlo = vthv - 0.001
alter @vcs[pwl] = [ 0 $&vhi 52e-9 $&vhi 52.5e-9 $&vlo 1e-6 $&vlo ]
* steps of at most 0.2 ns: decisions (R14)
tran 0.05n 130n 0 0.05n
* the first decision after the step: C_loc's memory delays it an edge or two
meas tran t_out when v(out)=$halfs rise=1 from=52e-9
meas tran t_e2 when v(clk)=$halfs rise=2
meas tran t_st when v(rstbs)=$halfs rise=1
let tst = (t_st - t_e2) * 1e9
let tlast = 9.1e-9 + 20e-9 * floor((t_out - 10.1e-9) / 20e-9)
meas tran t_edge when v(clk)=$halfs rise=1 from=$&tlast
let tread = t_edge - 0.3e-9
meas tran col_e find v(col) at=$&tread
meas tran vth_e find v(vth) at=$&tread
let ovd = (vth_e - col_e) * 1e3
let td = (t_out - t_edge) * 1e9
echo "t_d_ns = $&td"
echo "t_d_overdrive_mV = $&ovd"
echo "t_start_ns = $&tst"
.endc
.end
