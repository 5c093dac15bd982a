* delay: clock to q, and q glitches on repeated decisions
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
.save v(q) v(qb) v(ckin) v(cola) v(stepn) v(vdd)

.control
set num_threads=1
option klu
op
let vthv = v(cola) - v(stepn)
alter vths dc = vthv
let vdv = v(vdd)
let half = vdv/2
set halfs = "$&half"
* delay_edges_only (signoff/comparator.toml): 10 mV edges only
let full = 1
* timed-edge offset to 0.125 mV for 1 mV edges, 0.5 mV for 10 mV edges alone
let nhist = 5
if $?delay_edges_only
  let full = 0
  let nhist = 3
end
let ok = 1
let codes = vector(3)
let codes[0] = 0
let codes[1] = 64
let codes[2] = 127
let tworst = 0
let tworst1 = 0
let vosm = 0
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
* coarse offset: single decisions, 0.5 mV
  alter @vck[pulse] = [ 0 $&vdv 5n 200p 200p 9.8n 20n ]
  let lo = -0.25
  let hi = 0.25
  let n = 0
  while n < 10
    let mid = (lo + hi)/2
    let vc = vthv + mid
    alter @vcs[pwl] = [ 0 $&vc 1 $&vc ]
    tran 0.1n 15.5n
    meas tran qv find v(q) at=15n
    set qs = "$&qv"
    destroy
    if $qs > half
      let lo = mid
    else
      let hi = mid
    end
    let n = n + 1
  end
  if lo < -0.249
    let ok = 0
  end
  if hi > 0.249
    let ok = 0
  end
  let vosc = (lo + hi)/2
  if c = 64
    let vosm = vosc
  end
* timed edge at 45 ns, col stepped at 20 ns: 25 ns is over 5 time
* constants of the col source with C_col and C_loc
  alter @vck[pulse] = [ 0 $&vdv 5n 200p 200p 9.8n 40n ]
  let sgn = 1
  while sgn > -2
    set sgns = "$&sgn"
    let v1 = vthv + vosc + sgn*0.01
    let lo = vosc - 0.002
    let hi = vosc + 0.002
    let n = 0
    while n < nhist
      let mid = (lo + hi)/2
      let v2 = vthv + mid
      alter @vcs[pwl] = [ 0 $&v1 20n $&v1 21n $&v2 ]
      tran 0.1n 55n
      meas tran qv find v(q) at=54n
      set qs = "$&qv"
      destroy
      if $qs > half
        let lo = mid
      else
        let hi = mid
      end
      let n = n + 1
    end
    if lo < vosc - 0.0019
      let ok = 0
    end
    if hi > vosc + 0.0019
      let ok = 0
    end
    let vost = (lo + hi)/2
    if c = 64
      if sgn > 0
        let vtp = vost
      else
        let vtn = vost
      end
    end
    let odv = vector(2)
    let odv[0] = 0.01
    let odv[1] = 0.001
    let m = 0
    while m < 1 + full
      let od = odv[m]
      let v2 = vthv + vost - sgn*od
      alter @vcs[pwl] = [ 0 $&v1 20n $&v1 21n $&v2 ]
      tran 0.1n 55n
      meas tran tck when v(ckin)=$halfs rise=2
      meas tran qpre find v(q) at=40n
      if $sgns > 0
        meas tran tq when v(q)=$halfs rise=1 from=40n
      else
        meas tran tq when v(q)=$halfs fall=1 from=40n
      end
      meas tran qpost find v(q) at=54n
      set qps = "$&qpre"
      set qqs = "$&qpost"
      let tdd = (tq - tck)*1e9
      set tds = "$&tdd"
      destroy
* q must start opposite and end as decided, or tq is not this edge's
      if sgn > 0
        if $qps > half
          let ok = 0
        end
        if $qqs < half
          let ok = 0
        end
      else
        if $qps < half
          let ok = 0
        end
        if $qqs > half
          let ok = 0
        end
      end
      let td = $tds
      if m = 0
        if td > tworst
          let tworst = td
        end
        set nm = "t_c$&c"
      else
        if td > tworst1
          let tworst1 = td
        end
        set nm = "t1mV_c$&c"
      end
      if sgn > 0
        echo "{$nm}_pos_ns = $&td"
      else
        echo "{$nm}_neg_ns = $&td"
      end
      let m = m + 1
    end
    let sgn = sgn - 2
  end
  let i = i + 1
end
let ncyc = 0
let vosr = vosm
if full
  * --- glitch on repeated decisions at code 64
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
  alter @vck[pulse] = [ 0 $&vdv 5n 200p 200p 9.8n 20n ]
* repeated decisions: between the two history offsets of code 64, to <= 2.44 uV;
* over vosm +/- 5 mV (12 steps) when the result lands at that window's edge
  let lo0 = vtp - 0.0005
  let hi0 = vtn + 0.0005
  if vtn < vtp
    let lo0 = vtn - 0.0005
    let hi0 = vtp + 0.0005
  end
  let nst = 0
  let wd = hi0 - lo0
  while wd > 2.44e-6
    let wd = wd/2
    let nst = nst + 1
  end
  let again = 1
  let wfull = 0
  while again
    let again = 0
    let lo = lo0
    let hi = hi0
    let n = 0
    while n < nst
      let mid = (lo + hi)/2
      let vc = vthv + mid
      alter @vcs[pwl] = [ 0 $&vc 1 $&vc ]
      tran 0.1n 165n
      meas tran qv find v(q) at=164.5n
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
      if lo < lo0 + 1e-7
        let again = 1
      end
      if hi > hi0 - 1e-7
        let again = 1
      end
      if again
        let wfull = 1
        let lo0 = vosm - 0.005
        let hi0 = vosm + 0.005
        let nst = 12
      end
    end
  end
  if lo < vosm - 0.0049
    let ok = 0
  end
  if hi > vosm + 0.0049
    let ok = 0
  end
  let vosr = (lo + hi)/2
  let gworst = 0
  let ncyc = 0
  let ods = vector(2)
  let ods[0] = 1e-4
  let ods[1] = 1e-5
  let m = 0
  while m < 2
    let od = ods[m]
    let sgn = 1
    while sgn > -2
      let vc = vthv + vosr - sgn*od
      alter @vcs[pwl] = [ 0 $&vc 1 $&vc ]
      tran 0.1n 165n
  * clocks 5..8; levels kept as strings before destroy
      meas tran qp0 find v(q) at=84.8n
      meas tran qd0 find v(q) at=104.5n
      meas tran qn0 min v(q) from=85n to=104.5n
      meas tran qx0 max v(q) from=85n to=104.5n
      meas tran bn0 min v(qb) from=85n to=104.5n
      meas tran bx0 max v(qb) from=85n to=104.5n
      set sqp0 = "$&qp0"
      set sqd0 = "$&qd0"
      set sqn0 = "$&qn0"
      set sqx0 = "$&qx0"
      set sbn0 = "$&bn0"
      set sbx0 = "$&bx0"
      meas tran qp1 find v(q) at=104.8n
      meas tran qd1 find v(q) at=124.5n
      meas tran qn1 min v(q) from=105n to=124.5n
      meas tran qx1 max v(q) from=105n to=124.5n
      meas tran bn1 min v(qb) from=105n to=124.5n
      meas tran bx1 max v(qb) from=105n to=124.5n
      set sqp1 = "$&qp1"
      set sqd1 = "$&qd1"
      set sqn1 = "$&qn1"
      set sqx1 = "$&qx1"
      set sbn1 = "$&bn1"
      set sbx1 = "$&bx1"
      meas tran qp2 find v(q) at=124.8n
      meas tran qd2 find v(q) at=144.5n
      meas tran qn2 min v(q) from=125n to=144.5n
      meas tran qx2 max v(q) from=125n to=144.5n
      meas tran bn2 min v(qb) from=125n to=144.5n
      meas tran bx2 max v(qb) from=125n to=144.5n
      set sqp2 = "$&qp2"
      set sqd2 = "$&qd2"
      set sqn2 = "$&qn2"
      set sqx2 = "$&qx2"
      set sbn2 = "$&bn2"
      set sbx2 = "$&bx2"
      meas tran qp3 find v(q) at=144.8n
      meas tran qd3 find v(q) at=164.5n
      meas tran qn3 min v(q) from=145n to=164.5n
      meas tran qx3 max v(q) from=145n to=164.5n
      meas tran bn3 min v(qb) from=145n to=164.5n
      meas tran bx3 max v(qb) from=145n to=164.5n
      set sqp3 = "$&qp3"
      set sqd3 = "$&qd3"
      set sqn3 = "$&qn3"
      set sqx3 = "$&qx3"
      set sbn3 = "$&bn3"
      set sbx3 = "$&bx3"
      destroy
      let dp = $sqp0 - half
      let dd = $sqd0 - half
      if dp*dd > 0
        let ncyc = ncyc + 1
        if dp > 0
          let g1 = (vdv - $sqn0)/vdv*100
          let g2 = $sbx0/vdv*100
        else
          let g1 = $sqx0/vdv*100
          let g2 = (vdv - $sbn0)/vdv*100
        end
        if g2 > g1
          let g1 = g2
        end
        if g1 > gworst
          let gworst = g1
        end
      end
      let dp = $sqp1 - half
      let dd = $sqd1 - half
      if dp*dd > 0
        let ncyc = ncyc + 1
        if dp > 0
          let g1 = (vdv - $sqn1)/vdv*100
          let g2 = $sbx1/vdv*100
        else
          let g1 = $sqx1/vdv*100
          let g2 = (vdv - $sbn1)/vdv*100
        end
        if g2 > g1
          let g1 = g2
        end
        if g1 > gworst
          let gworst = g1
        end
      end
      let dp = $sqp2 - half
      let dd = $sqd2 - half
      if dp*dd > 0
        let ncyc = ncyc + 1
        if dp > 0
          let g1 = (vdv - $sqn2)/vdv*100
          let g2 = $sbx2/vdv*100
        else
          let g1 = $sqx2/vdv*100
          let g2 = (vdv - $sbn2)/vdv*100
        end
        if g2 > g1
          let g1 = g2
        end
        if g1 > gworst
          let gworst = g1
        end
      end
      let dp = $sqp3 - half
      let dd = $sqd3 - half
      if dp*dd > 0
        let ncyc = ncyc + 1
        if dp > 0
          let g1 = (vdv - $sqn3)/vdv*100
          let g2 = $sbx3/vdv*100
        else
          let g1 = $sqx3/vdv*100
          let g2 = (vdv - $sbn3)/vdv*100
        end
        if g2 > g1
          let g1 = g2
        end
        if g1 > gworst
          let gworst = g1
        end
      end
      let sgn = sgn - 2
    end
    let m = m + 1
  end
  echo "q_glitch_cycles = $&ncyc"
  if ncyc < 1
    echo "delay: no repeated decision among the glitch cycles; q_glitch_pct not printed"
  end
end
if ok = 1
  echo "clk_to_out_ns = $&tworst"
  if full
    echo "clk_to_out_1mV_ns = $&tworst1"
    if ncyc > 0
      echo "q_glitch_pct = $&gworst"
    end
    let vm = vosr*1000
    echo "offset_rep_c64_mV = $&vm"
  end
else
  echo "delay: an offset search hit its bound or q did not start opposite; no figure printed"
end
.endc
.end
