* drift: comparator offset at held trim codes 44, 64, 84 over -40, 27, 85 C (R15)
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
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let codes = vector(3)
let codes[0] = 44
let codes[1] = 64
let codes[2] = 84
* offsets in mV, [code index * 3 + temperature index]
let vos = vector(9)
let colr = vector(3)
let ok = 1
let it = 0
while it < 3
  let tc = temps[it]
  set tcs = $&tc
  option temp=$tcs
* vth from this temperature's column reset level
  op
  let colr[it] = v(cola)
  let vthv = v(cola) - v(stepn)
  alter vths dc = vthv
  let vdv = v(vdd)
  let half = vdv/2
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
* +/-128 mV in 14 steps: 16 uV
    let lo = -0.128
    let hi = 0.128
    let n = 0
    while n < 14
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
    if lo < -0.1279
      let ok = 0
    end
    if hi > 0.1279
      let ok = 0
    end
    let vos[3*i + it] = 500*(lo + hi)
    let i = i + 1
  end
  let it = it + 1
end
if ok = 1
  let tm = (temps[0] + temps[1] + temps[2])/3
  let sxx = (temps[0] - tm)^2 + (temps[1] - tm)^2 + (temps[2] - tm)^2
  let it = 0
  while it < 3
    let tc = temps[it]
    set tl = "t$&tc"
    if tc < 0
      let ta = -tc
      set tl = "tm$&ta"
    end
    let v = colr[it]
    echo "col_reset_{$tl}_V = $&v"
    let v = (vos[6 + it] - vos[it])/40
    echo "lsb_mid_{$tl}_mV = $&v"
    let i = 0
    while i < 3
      let c = codes[i]
      let v = vos[3*i + it]
      echo "vos_code{$&c}_{$tl}_mV = $&v"
      let i = i + 1
    end
    let it = it + 1
  end
* least-squares slope over the three temperatures, uV/K
  let i = 0
  while i < 3
    let c = codes[i]
    let vm = (vos[3*i] + vos[3*i + 1] + vos[3*i + 2])/3
    let sxy = (temps[0] - tm)*(vos[3*i] - vm) + (temps[1] - tm)*(vos[3*i + 1] - vm)
    let sxy = sxy + (temps[2] - tm)*(vos[3*i + 2] - vm)
    let v = 1000*sxy/sxx
    echo "drift_code{$&c}_uV_per_K = $&v"
    let v = vos[3*i + 2] - vos[3*i]
    echo "shift_code{$&c}_mV = $&v"
    let i = i + 1
  end
else
  echo "drift: an offset reached the +/-128 mV search bound; no figure printed"
end
.endc
.end
