* charge: switched charge and channel power at trim codes 0, 64, 127
.include $ROOT/cells/aucal_channel.spice

Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vddk vddk 0 {vdd}
Vddb vddb 0 {vdd}
Vddl vddl 0 {vdd}
* bias, column sink and the pixel in reset
Iba vdd iba 1u
Rba vdd iba 100meg
Xba vdd 0 iba vbp aucal_bias
Xsa vdd 0 iba col colsink
Xnor pxr cal q 0 0 vdd vdd rstb sky130_fd_sc_hd__nor3_1
Rpxr vdd pxr 1k
Rsel vdd sel 1k
Xpa vdd 0 rstb sel col pd pixel
Xccol col 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Vstep stepn 0 {step}
Rstep stepn 0 1meg
* threshold: 10 kohm, C_vth
Vths vths 0 dc 0.6
Rth vths vth 10k
Xcvth vth 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* clock, held low from 125 ns
Vck ck0 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
Vcken cken 0 pwl(0 1 125n 1 125.1n 0)
Bck ckr 0 V = v(ck0) * v(cken)
Rck ckr ckin 100
Xck vddk 0 ckin cal clk clkb clkg aucal_clkgate
* cal = 0; trim buses as decoded
Vcal rcal 0 dc 0
Xlc vddb 0 rcal cal calb aucal_line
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
Xls vddb 0 rs ts tsb aucal_line
Xlp5 vddb 0 rp5 tp5 tpb5 aucal_line8
Xlp4 vddb 0 rp4 tp4 tpb4 aucal_line4
Xlp3 vddb 0 rp3 tp3 tpb3 aucal_line
Xlp2 vddb 0 rp2 tp2 tpb2 aucal_line
Xlp1 vddb 0 rp1 tp1 tpb1 aucal_line
Xlp0 vddb 0 rp0 tp0 tpb0 aucal_line
Xln5 vddb 0 rn5 tn5 tnb5 aucal_line8
Xln4 vddb 0 rn4 tn4 tnb4 aucal_line4
Xln3 vddb 0 rn3 tn3 tnb3 aucal_line
Xln2 vddb 0 rn2 tn2 tnb2 aucal_line
Xln1 vddb 0 rn1 tn1 tnb1 aucal_line
Xln0 vddb 0 rn0 tn0 tnb0 aucal_line
* comparator (clk pin on clkg) and latch
Xcmp vddc 0 clkg clkb clkb vth col cal calb cal ts tp5 tp4 tp3 tp2 tp1 tp0 tn5 tn4 tn3 tn2 tn1 tn0
+ vbp outp outn comparator
Xol vddl 0 outp outn q qb outlatch
Cq q 0 5f
.save v(vdd) v(col) v(stepn) v(q) v(outn) i(vdd) i(vddc) i(vddk) i(vddb) i(vddl)

.control
set num_threads=1
option klu
op
let vthv = v(col) - v(stepn)
alter vths dc = vthv
let vdv = v(vdd)
set vds = "$&vdv"
let codes = vector(3)
let codes[0] = 0
let codes[1] = 64
let codes[2] = 127
let i = 0
while i < 3
  let c = codes[i]
  let b = c - 64
  let sc = 0
  if c < 64
    let b = 63 - c
    let sc = vdv
  end
  let bit = vector(6)
  let k = 0
  while k < 6
    let bit[k] = b - 2*floor(b/2)
    let b = floor(b/2)
    let k = k + 1
  end
  alter vrs dc = sc
  let vv = bit[0]*sc
  alter vrp0 dc = vv
  let vv = bit[1]*sc
  alter vrp1 dc = vv
  let vv = bit[2]*sc
  alter vrp2 dc = vv
  let vv = bit[3]*sc
  alter vrp3 dc = vv
  let vv = bit[4]*sc
  alter vrp4 dc = vv
  let vv = bit[5]*sc
  alter vrp5 dc = vv
  let vv = bit[0]*(vdv - sc)
  alter vrn0 dc = vv
  let vv = bit[1]*(vdv - sc)
  alter vrn1 dc = vv
  let vv = bit[2]*(vdv - sc)
  alter vrn2 dc = vv
  let vv = bit[3]*(vdv - sc)
  alter vrn3 dc = vv
  let vv = bit[4]*(vdv - sc)
  alter vrn4 dc = vv
  let vv = bit[5]*(vdv - sc)
  alter vrn5 dc = vv
  tran 1n 160n 0 0.2n
  meas tran qmax max v(q) from=50n to=110n
  meas tran onend find v(outn) at=99.5n
  meas tran ic avg i(vddc) from=50n to=110n
  meas tran icst avg i(vddc) from=140n to=160n
  let qc = (icst - ic) * 20e-9 * 1e15
  let ion = 0
  let ioff = 0
  foreach sup vdd vddc vddk vddb vddl
    meas tran ia avg i($sup) from=50n to=110n
    meas tran ib avg i($sup) from=140n to=160n
    let ion = ion + ia
    let ioff = ioff + ib
  end
  let qch = (ioff - ion) * 20e-9 * 1e15
  let pch = -ion * $vds * 1e6
  let qlim = 0.1 * $vds
  let olim = 0.9 * $vds
  set qcs = "$&qc"
  set qchs = "$&qch"
  set pchs = "$&pch"
  set qms = "$&qmax"
  set ons = "$&onend"
  set qls = "$&qlim"
  set ols = "$&olim"
  destroy
  set cs = "$&c"
  let ok = 0
  if $qms < $qls
    if $ons > $ols
      let ok = 1
    end
  end
  if ok = 1
    echo "q_cmp_code{$cs}_fC = $qcs"
    echo "q_channel_code{$cs}_fC = $qchs"
    echo "channel_code{$cs}_uW = $pchs"
  else
    echo "charge: code $cs did not decide col > vth at each clock; no figure printed"
  end
  let i = i + 1
end
.endc
.end
