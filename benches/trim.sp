* trim: comparator offset against the trim code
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
Vcs cols 0 dc 0.6
Rcol cols col 25k
Xccol col 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* clock
Vck ckr 0 pulse(0 {vdd} 1n 200p 200p 9.8n 20n)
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
.save v(q) v(cola) v(stepn) v(vdd)

.control
set num_threads=1
option klu
option reltol=1e-4
op
let vthv = v(cola) - v(stepn)
alter vths dc = vthv
let vdv = v(vdd)
let half = vdv/2
let codes = vector(14)
let vos = vector(14)
let codes[0] = 0
let codes[1] = 15
let codes[2] = 16
let codes[3] = 31
let codes[4] = 32
let codes[5] = 62
let codes[6] = 63
let codes[7] = 64
let codes[8] = 65
let codes[9] = 95
let codes[10] = 96
let codes[11] = 111
let codes[12] = 112
let codes[13] = 127
let ok = 1
let i = 0
while i < 14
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
* search window: full, then about the line so far
  let wfull = 1
  let ctr = 0
  let w = 0.128
  let nstep = 12
* code 15: on the line from code 0 to zero offset at mid code
  if i = 1
    let wfull = 0
    let ctr = 1e-3*vos[0]*(64 - c)/64
    let w = 0.008
    let nstep = 8
  end
  if i > 1
    let wfull = 0
    let gap = c - codes[i-1]
    let ctr = 1e-3*(vos[i-1] + gap*(vos[i-1] - vos[0])/(codes[i-1] - codes[0]))
    let w = 0.008
    let nstep = 8
    if gap = 1
      let w = 0.002
      let nstep = 6
    end
  end
  let again = 1
  while again
    let again = 0
    let lo = ctr - w
    let hi = ctr + w
    let n = 0
    while n < nstep
      let mid = (lo + hi)/2
      let vc = vthv + mid
      alter vcs dc = vc
      tran 0.2n 31.5n
      meas tran qv find v(q) at=31n
      set qs = "$&qv"
      destroy
      if $qs > half
        let lo = mid
      else
        let hi = mid
      end
      let n = n + 1
    end
    if wfull = 0
      if lo < ctr - w + 1e-5
        let again = 1
      end
      if hi > ctr + w - 1e-5
        let again = 1
      end
      if again
        let wfull = 1
        let ctr = 0
        let w = 0.128
        let nstep = 12
      end
    end
  end
  let vos[i] = 500*(lo + hi)
  if lo < -0.127
    let ok = 0
  end
  if hi > 0.127
    let ok = 0
  end
  let i = i + 1
end
* half unit (hl = 1, cal's load) at code 64, against the 63 -> 64 step
alter vrs dc = 0
alter vrp0 dc = 0
alter vrp1 dc = 0
alter vrp2 dc = 0
alter vrp3 dc = 0
alter vrp4 dc = 0
alter vrp5 dc = 0
alter vrn0 dc = 0
alter vrn1 dc = 0
alter vrn2 dc = 0
alter vrn3 dc = 0
alter vrn4 dc = 0
alter vrn5 dc = 0
alter vhl dc = vdv
* about code 64's offset: the half unit lowers it by under one step
let lo = 1e-3*vos[7] - 0.004
let hi = 1e-3*vos[7] + 0.004
let n = 0
while n < 7
  let mid = (lo + hi)/2
  let vc = vthv + mid
  alter vcs dc = vc
  tran 0.2n 31.5n
  meas tran qv find v(q) at=31n
  set qs = "$&qv"
  destroy
  if $qs > half
    let lo = mid
  else
    let hi = mid
  end
  let n = n + 1
end
alter vhl dc = 0
if lo < 1e-3*vos[7] - 0.00399
  let ok = 0
end
if hi > 1e-3*vos[7] + 0.00399
  let ok = 0
end
let vos_hl = 500*(lo + hi)
let half_lsb = (vos[7] - vos_hl)/(vos[7] - vos[6])
let span_pos = vos[13] - vos[7]
let span_neg = vos[7] - vos[0]
let lsbp = span_pos/63
let lsbn = span_neg/64
let lsbm = (span_pos + span_neg)/127
let lsb = lsbp
if lsbn > lsbp
  let lsb = lsbn
end
let mono = 1
let j = 1
while j < 14
  let st = vos[j] - vos[j-1]
  if st <= 0
    let mono = 0
  end
  let j = j + 1
end
* DNL over adjacent measured pairs, each on its side's LSB;
* 63-64 (sign unit against the first vth-side unit) on the mean LSB
let dnl = abs((vos[2]-vos[1])/lsbn - 1)
let d2 = abs((vos[4]-vos[3])/lsbn - 1)
if d2 > dnl
  let dnl = d2
end
let d2 = abs((vos[6]-vos[5])/lsbn - 1)
if d2 > dnl
  let dnl = d2
end
let d2 = abs((vos[7]-vos[6])/lsbm - 1)
if d2 > dnl
  let dnl = d2
end
let d2 = abs((vos[8]-vos[7])/lsbp - 1)
if d2 > dnl
  let dnl = d2
end
let d2 = abs((vos[10]-vos[9])/lsbp - 1)
if d2 > dnl
  let dnl = d2
end
let d2 = abs((vos[12]-vos[11])/lsbp - 1)
if d2 > dnl
  let dnl = d2
end
let st6364 = vos[7] - vos[6]
let vmid = vos[7]
wrdata trim_vos.txt vos
if ok = 1
  echo "span_pos_mV = $&span_pos"
  echo "span_neg_mV = $&span_neg"
  echo "lsb_mV = $&lsb"
  echo "monotonic = $&mono"
  echo "offset_mid_mV = $&vmid"
  echo "dnl_lsb = $&dnl"
  echo "step_63_64_mV = $&st6364"
  echo "half_lsb = $&half_lsb"
  let i = 0
  while i < 14
    let c = codes[i]
    let v = vos[i]
    set nm = "vos_code$&c"
    echo "{$nm}_mV = $&v"
    let i = i + 1
  end
else
  echo "trim: an offset reached the +/-128 mV search bound; no figure printed"
end
.endc
.end
