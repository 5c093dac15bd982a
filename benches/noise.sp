* noise: input-referred noise of the comparator, an ESTIMATE from .noise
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
Vcs cols 0 dc 0.6 ac 1
Rcol cols col 25k
Xccol col 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* clock
Vck ckr 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
* pass 3: clock held high
Rck ckr ckin 100
Xck vdd 0 ckin clk clkb aucal_clkbuf
* sampling gates: clock (mode 0) or on (mode 1, pass 3)
Vmode mode 0 dc 0
Bsmp smpx 0 V = v(clkb) * (1 - v(mode)) + v(vdd) * v(mode)
Bckx clkx 0 V = v(clk) * (1 - v(mode))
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
Xcmp vdd 0 clkx clkb smpx vth col cal calb hl ts tp5 tp4 tp3 tp2 tp1 tp0 tn5 tn4 tn3 tn2 tn1 tn0
+ vbp outp outn comparator
Xol vdd 0 outp outn q qb outlatch
* q load: NOR3 input, wire
Xnq q 0 0 0 0 vdd vdd nqo sky130_fd_sc_hd__nor3_1
Xcq q 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
* outputs: 1 kohm to ground in pass 3, open (1 Tohm) in pass 2
Rhp outp 0 1e12
Rhn outn 0 1e12
.save v(q) v(clkb) v(cola) v(stepn) v(vdd) v(outp) v(outn)

.control
set num_threads=1
op
let vthv = v(cola) - v(stepn)
let vdv = v(vdd)
let half = vdv/2
set halfs = "$&half"
let ten = 0.1*vdv
set tens = "$&ten"
alter vths dc = vthv
let vc = vthv - 0.001
alter vcs dc = vc
tran 0.05n 45n
meas tran t1 when v(clkb)=$halfs fall=2
let omax = (v(outp) + v(outn) + abs(v(outp) - v(outn)))/2
meas tran t2 when omax=$tens rise=2
let tint = t2 - t1
set tints = "$&tint"
destroy
let tint = $tints
* pass 3: clock high, outputs held
alter vck dc = vdv
alter @vck[pulse] = [ $&vdv $&vdv 0 1n 1n 1 2 ]
alter rhp = 1k
alter rhn = 1k
alter vmode dc = 1
alter vcs dc = vthv
save all
noise v(outp,outn) vcs dec 20 1k 10g
setplot noise1
let tint = $tints
let f = frequency
let gv = onoise_spectrum/inoise_spectrum
let k = 0
while f[k] < 1e6
  let k = k + 1
end
let glow = gv[k]
let sn = onoise_spectrum/glow
let npts = length(f)
let acc = 0
let i = 0
while i < npts - 1
  let fa = f[i]
  let fb = f[i+1]
  let xa = 3.14159265*fa*tint
  let xb = 3.14159265*fb*tint
  let wa = (sin(xa)/xa)^2
  let wb = (sin(xb)/xb)^2
  let ga = sn[i]^2*wa
  let gb = sn[i+1]^2*wb
  let acc = acc + 0.5*(ga + gb)*(fb - fa)
  let i = i + 1
end
let rint = sqrt(acc)*1000
let tns = tint*1e9
let k = 0
while f[k] < 1e8
  let k = k + 1
end
let d100 = sn[k]*1e9
set rints = "$&rint"
set tnss = "$&tns"
set d100s = "$&d100"
* pass 4: the sample, clock low: kT/C of C_loc
setplot const
alter vmode dc = 0
alter @vck[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter vck dc = 0
alter rhp = 1e12
alter rhn = 1e12
noise v(xcmp.inp,xcmp.inn) vcs dec 20 1k 100g
* current plot: integrated noise (onoise_total, V rms)
let rsmp = onoise_total*1000
let rint = $rints
let tns = $tnss
let d100 = $d100s
let rms = sqrt(rint^2 + rsmp^2)
echo "input_rms_mV = $&rms"
echo "integration_rms_mV = $&rint"
echo "sample_rms_mV = $&rsmp"
echo "t_int_ns = $&tns"
echo "in_100M_nV_rtHz = $&d100"
.endc
.end
