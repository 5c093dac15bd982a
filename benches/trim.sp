* trim: comparator offset against the trim code (schematic)
* Vos(c) = the col - vth at which the decision flips (q = 1 when col < vth + Vos), found
* by a 13-step bisection over +/-250 mV (resolution 0.06 mV) at each measured code. Each
* trial is a transient of two clock periods from the operating point (inputs settled);
* the second decision is read at the output latch's q.
* Codes measured: 0, 15, 16, 31, 32 (col side: the carries of load 48->47 and 32->31),
* 62, 63, 64, 65 (centre), 95, 96, 111, 112 (vth side: loads 31->32, 47->48), 127.
* span_pos_mV = Vos(127) - Vos(64); span_neg_mV = Vos(64) - Vos(0) (magnitude);
* lsb_mV = max(span_pos, span_neg) / 63; monotonic = 1 when Vos rises at every step
* between measured codes (63 -> 64, both zero loads, may be flat within 0.2 mV);
* dnl_max_lsb = largest |step / LSB - 1| over the adjacent measured pairs, their own
* side's LSB, 63 -> 64 excluded (both codes load nothing by design); step_63_64_mV is printed.
* Threshold: pass 1 measures the column reset level of a pixel in reset on its sink and
* sets vth = col_reset - step. vth reaches the pin through 10 kohm with a kit MIM of
* ~50 fF at the pin. col: a bench source through 25 kohm (the follower's output
* resistance, 22..29 kohm in doc/levels.md) with C_col (kit MIM ~50 fF) at the pin.
* vbp from aucal_bias (1 uA, 100 Mohm). Clock: 100 ohm, 200 ps edges, into aucal_clkbuf.
* Trim and cal lines: aucal_line (two kit inverters) as in the channel.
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
Vck ckr 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
Rck ckr ckin 100
Xck vdd 0 ckin clk clkb aucal_clkbuf
* cal = 0 (operation), trim code lines
Vcal rcal 0 dc 0
Xlc vdd 0 rcal cal calb aucal_line
Vr6 r6 0 dc {vdd}
Vr5 r5 0 dc 0
Vr4 r4 0 dc 0
Vr3 r3 0 dc 0
Vr2 r2 0 dc 0
Vr1 r1 0 dc 0
Vr0 r0 0 dc 0
Xl6 vdd 0 r6 trim6 trimb6 aucal_line
Xl5 vdd 0 r5 trim5 trimb5 aucal_line
Xl4 vdd 0 r4 trim4 trimb4 aucal_line
Xl3 vdd 0 r3 trim3 trimb3 aucal_line
Xl2 vdd 0 r2 trim2 trimb2 aucal_line
Xl1 vdd 0 r1 trim1 trimb1 aucal_line
Xl0 vdd 0 r0 trim0 trimb0 aucal_line
* the block under test and its next stages
Xcmp vdd 0 clk clkb vth col cal calb trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trimb6 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vbp outp outn comparator
Xol vdd 0 outp outn q qb outlatch
* q's load in the channel: a NOR3 input and a few fF of wire
Xnq q 0 0 0 0 vdd vdd nqo sky130_fd_sc_hd__nor3_1
Xcq q 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.save v(q) v(cola) v(stepn) v(vdd)

.control
set num_threads=1
option klu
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
  let b = c
  let bit = vector(7)
  let k = 0
  while k < 7
    let bit[k] = b - 2*floor(b/2)
    let b = floor(b/2)
    let k = k + 1
  end
  let vv = bit[0]*vdv
  alter vr0 dc = vv
  let vv = bit[1]*vdv
  alter vr1 dc = vv
  let vv = bit[2]*vdv
  alter vr2 dc = vv
  let vv = bit[3]*vdv
  alter vr3 dc = vv
  let vv = bit[4]*vdv
  alter vr4 dc = vv
  let vv = bit[5]*vdv
  alter vr5 dc = vv
  let vv = bit[6]*vdv
  alter vr6 dc = vv
  let lo = -0.25
  let hi = 0.25
  let n = 0
  while n < 13
    let mid = (lo + hi)/2
    let vc = vthv + mid
    alter vcs dc = vc
    tran 0.2n 45n
    meas tran qv find v(q) at=44.5n
    set qs = "$&qv"
    destroy
    if $qs > half
      let lo = mid
    else
      let hi = mid
    end
    let n = n + 1
  end
  let vos[i] = 500*(lo + hi)
  if lo < -0.249
    let ok = 0
  end
  if hi > 0.249
    let ok = 0
  end
  let i = i + 1
end
let span_pos = vos[13] - vos[7]
let span_neg = vos[7] - vos[0]
let lsbp = span_pos/63
let lsbn = span_neg/63
let lsb = lsbp
if lsbn > lsbp
  let lsb = lsbn
end
let mono = 1
let j = 1
while j < 14
  let st = vos[j] - vos[j-1]
  if j = 7
    if st < -0.2
      let mono = 0
    end
  else
    if st <= 0
      let mono = 0
    end
  end
  let j = j + 1
end
* DNL over adjacent measured pairs: 15-16, 62-63 (col side), 64-65, 95-96, 111-112 (vth side)
let dnl = abs((vos[2]-vos[1])/lsbn - 1)
let d2 = abs((vos[6]-vos[5])/lsbn - 1)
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
  echo "dnl_max_lsb = $&dnl"
  echo "step_63_64_mV = $&st6364"
  let i = 0
  while i < 14
    let c = codes[i]
    let v = vos[i]
    set nm = "vos_code$&c"
    echo "{$nm}_mV = $&v"
    let i = i + 1
  end
else
  echo "trim: an offset reached the +/-250 mV search bound; no figure printed"
end
.endc
.end
