aucal-expo model bench, trim: offsets at codes 0, 44, 63, 64, 65, 84, 127 and the half unit, then 44, 64, 84 at a second temperature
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

.csparam tother = {t_other}

.control
set num_threads=1
option klu
option reltol=1e-4
* entries: code, temperature (0 corner, 1 other), half unit on
let codes = vector(11)
let codes[0] = 64
let codes[1] = 127
let codes[2] = 0
let codes[3] = 63
let codes[4] = 65
let codes[5] = 64
let codes[6] = 84
let codes[7] = 44
let codes[8] = 64
let codes[9] = 84
let codes[10] = 44
let vos = vector(11)
let vdv = 0
let vthv = 0
let ok = 1
let i = 0
while i < 11
  if i = 0
    op
    let vthv = v(cola) - v(stepn)
    let vdv = v(vdd)
    alter vths dc = vthv
    echo "vth_corner_V = $&vthv"
  end
  if i = 8
    option temp = $&tother
    op
    let vthv = v(cola) - v(stepn)
    alter vths dc = vthv
    echo "vth_other_V = $&vthv"
  end
  let half = vdv/2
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
  let vv = 0
  if i = 5
    let vv = vdv
  end
  alter vhl dc = vv
* search window (V) and steps: centre predicted from the offsets so far
  let wfull = 0
  let ctr = 0
  let w = 0.064
  let nstep = 11
  if i = 1
    let ctr = 1e-3*vos[0] + 0.063
    let w = 0.024
    let nstep = 10
  end
  if i = 2
    let ctr = 1e-3*(vos[0] - 64*(vos[1] - vos[0])/63)
    let w = 0.008
    let nstep = 8
  end
  if i = 3
    let ctr = 1e-3*(vos[0] - (vos[0] - vos[2])/64)
    let w = 0.002
    let nstep = 6
  end
  if i = 4
    let ctr = 1e-3*(vos[0] + (vos[1] - vos[0])/63)
    let w = 0.002
    let nstep = 6
  end
  if i = 5
    let ctr = 1e-3*(vos[0] - 0.5*(vos[1] - vos[0])/63)
    let w = 0.004
    let nstep = 7
  end
  if i = 6
    let ctr = 1e-3*(vos[0] + 20*(vos[4] - vos[0]))
    let w = 0.006
    let nstep = 8
  end
  if i = 7
    let ctr = 1e-3*(vos[0] - 20*(vos[0] - vos[3]))
    let w = 0.006
    let nstep = 8
  end
  if i = 8
    let ctr = 1e-3*vos[0]
    let w = 0.008
    let nstep = 8
  end
  if i = 9
    let ctr = 1e-3*(vos[8] + vos[6] - vos[0])
    let w = 0.012
    let nstep = 9
  end
  if i = 10
    let ctr = 1e-3*(vos[8] - (vos[0] - vos[7]))
    let w = 0.012
    let nstep = 9
  end
  if i = 0
    let wfull = 1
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
  if lo < -0.127
    let ok = 0
  end
  if hi > 0.127
    let ok = 0
  end
  let vos[i] = 500*(lo + hi)
  let i = i + 1
end
if ok = 1
  let vk = vos[0]
  echo "vos_code64_mV = $&vk"
  let vk = vos[1]
  echo "vos_code127_mV = $&vk"
  let vk = vos[2]
  echo "vos_code0_mV = $&vk"
  let vk = vos[3]
  echo "vos_code63_mV = $&vk"
  let vk = vos[4]
  echo "vos_code65_mV = $&vk"
  let vk = vos[5]
  echo "vos_half64_mV = $&vk"
  let vk = vos[6]
  echo "vos_code84_mV = $&vk"
  let vk = vos[7]
  echo "vos_code44_mV = $&vk"
  let vk = vos[8]
  echo "vos_other_code64_mV = $&vk"
  let vk = vos[9]
  echo "vos_other_code84_mV = $&vk"
  let vk = vos[10]
  echo "vos_other_code44_mV = $&vk"
else
  echo "model_trim: an offset reached the +/-128 mV search bound"
end
.endc
.end
