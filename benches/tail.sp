* tail: tail source saturation margin in evaluation
.include $ROOT/cells/aucal_channel.spice

Vdd vdd 0 {vdd}
* bias and the column reset level (pass 1)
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
* threshold and column inputs
Vths vths 0 dc 0.6
Rth vths vth 10k
Xcvth vth 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Vcs cols 0 pwl(0 0.6 1 0.6)
Rcol cols col 25k
Xccol col 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* clock
Vck ckr 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
Rck ckr ckin 100
Xck vdd 0 ckin clk clkb aucal_clkbuf
* cal = 0; trim buses as decoded
Vcal rcal 0 dc 0
Xlc vdd 0 rcal cal calb aucal_line
Vhl rhl 0 dc 0
Xlh vdd 0 rhl hl hlb aucal_line
Vrs rs 0 dc 0
Vrp5 rp5 0 dc 0
Vrp4 rp4 0 dc 0
Vrp3 rp3 0 dc 0
Vrp2 rp2 0 dc 0
Vrp1 rp1 0 dc 0
Vrp0 rp0 0 dc 0
Vrn5 rn5 0 dc 0
Vrn4 rn4 0 dc 0
Vrn3 rn3 0 dc 0
Vrn2 rn2 0 dc 0
Vrn1 rn1 0 dc 0
Vrn0 rn0 0 dc 0
Xls vdd 0 rs ts tsb aucal_line
Xlp5 vdd 0 rp5 tp5 tpb5 aucal_line8
Xlp4 vdd 0 rp4 tp4 tpb4 aucal_line4
Xlp3 vdd 0 rp3 tp3 tpb3 aucal_line
Xlp2 vdd 0 rp2 tp2 tpb2 aucal_line
Xlp1 vdd 0 rp1 tp1 tpb1 aucal_line
Xlp0 vdd 0 rp0 tp0 tpb0 aucal_line
Xln5 vdd 0 rn5 tn5 tnb5 aucal_line8
Xln4 vdd 0 rn4 tn4 tnb4 aucal_line4
Xln3 vdd 0 rn3 tn3 tnb3 aucal_line
Xln2 vdd 0 rn2 tn2 tnb2 aucal_line
Xln1 vdd 0 rn1 tn1 tnb1 aucal_line
Xln0 vdd 0 rn0 tn0 tnb0 aucal_line
* the block under test and its next stages
Xcmp vdd 0 clk clkb clkb vth col cal calb hl ts tp5 tp4 tp3 tp2 tp1 tp0 tn5 tn4 tn3 tn2 tn1 tn0
+ vbp outp outn comparator
Xol vdd 0 outp outn q qb outlatch
* q load: NOR3 input, wire
Xnq q 0 0 0 0 vdd vdd nqo sky130_fd_sc_hd__nor3_1
Xcq q 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.save v(q) v(clkb) v(cola) v(stepn) v(vdd) v(outp) v(outn) v(xcmp.nt) v(vbp)
+ @m.xrep.msky130_fd_pr__pfet_01v8[vdsat]
* tail-finger replica at the tail's Vsg and Vsd: its Vdsat on any netlist
Vgr gr 0 dc 0.5
Vdr dr 0 dc 1.0
Xrep dr gr vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
option klu
op
let vthv = v(cola) - v(stepn)
let vdv = v(vdd)
let half = vdv/2
set halfs = "$&half"
let trip = 0.65*vdv
set trips = "$&trip"
let ten = 0.1*vdv
set tens = "$&ten"
let res = vector(2)
let rvsd = vector(2)
let rvds = vector(2)
let m = 0
while m < 2
  let vin = vthv - 0.05
  if m = 1
    let vin = vthv
  end
  alter vths dc = vin
  let vc = vin - 0.001
  alter @vcs[pwl] = [ 0 $&vc 1 $&vc ]
  tran 0.05n 45n
  let omax = (v(outp) + v(outn) + abs(v(outp) - v(outn)))/2
  meas tran tp when omax=$trips rise=2
  meas tran t1 when v(clkb)=$tens fall=2
  let t2 = tp
  let vsdv = v(vdd) - v(xcmp.nt)
  meas tran vsdmin min vsdv from=$&t1 to=$&t2
  meas tran vsdw find vsdv at=$&t2
  meas tran vbpw find v(vbp) at=$&t2
  set s2 = "$&vsdw"
  set s4 = "$&vsdmin"
  set s5 = "$&vbpw"
  destroy
* the replica at the tail's gate and its least Vsd in the window
  let vg = $s5
  let vdr = vdv - $s4
  alter vgr dc = vg
  alter vdr dc = vdr
  op
  let vdsatv = abs(@m.xrep.msky130_fd_pr__pfet_01v8[vdsat])
  set s3 = "$&vdsatv"
  let mg = $s4 - $s3
  set s1 = "$&mg"
  destroy
  let res[m] = $s1*1000
  let rvsd[m] = $s2*1000
  let rvds[m] = $s3*1000
  let m = m + 1
end
let a = res[0]
let b = res[1]
let c = rvsd[0]
let d = rvds[0]
let e = rvsd[1]
let f = rvds[1]
echo "sat_margin_mV = $&a"
echo "sat_margin_vth_mV = $&b"
echo "tail_vsd_low_mV = $&c"
echo "tail_vdsat_low_mV = $&d"
echo "tail_vsd_vth_mV = $&e"
echo "tail_vdsat_vth_mV = $&f"
.endc
.end
