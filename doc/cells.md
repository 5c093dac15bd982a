# Cells: design notes

One section per subcircuit file in cells/: what the block does and why it is sized as it
is. Beside each device the netlist keeps a short reason; where that reason was cut to fit
a line, its full text stands here.

## pixel (cells/pixel.spice)

3T active pixel for time-to-saturation exposure. pd resets to vdd through a PMOS (no
threshold drop), integrates down under the photocurrent (a bench source from pd to vss,
not in this cell), and is read by an lvt source follower through an lvt select switch onto
the column (sunk by colsink, 2 uA).

C at pd (schematic, benches/levels.sp, pd at vdd): 28.7 fF fast_hot, 34.0 fF tt, 39.2 fF
slow_cold. Select and follower add ~17 fF at col when selected (doc/levels.md).

| device | reason for its size |
|---|---|
| Xrst | reset: hvt in its own n-well at vdd; narrow, 0.5 um long: low off-leakage for the 1 pA end, still resets pd from 1.0 V to 1 mV in <= 7.7 ns |
| Xpd | photodiode: n-well/p-substrate junction, 10 x 10 um (area 100 um2, perimeter 40 um) |
| Xcadd | C_add: MIM ~10.6 fF (2 fF/um2), linear; with the junction, 10 nA takes >= 1.3 us to cross at fast_hot |
| Xsf | follower: lvt for headroom, body at vss; W/L 2 sets Vgs so that the select keeps overdrive at slow_cold |
| Xsel | select: lvt, W/L 53 so it stays in triode at 2 uA over the whole swing (Vds 6 mV at reset, slow_cold) |

## colsink (cells/colsink.spice)

2.0 uA column current sink for the pixel's source follower. 1 uA into ibias -> 1:2
self-cascode NMOS mirror. Each unit stack is a long bottom device and a wider, shorter top
device, both gates on ibias; the top is 32x stronger (W/L), so the bottom sits near the
edge of saturation (~0.2 V at tt) and the stack needs only ~0.25 V at col (compliance,
slow_cold) while its gain keeps the output resistance at 70..90 MOhm (schematic,
corners).

The input stack is a diode at ibias: ibias alone is the mirror's reference, and the level
above mirrors it again (aucal_bias) with the same unit stack. Ratio 1:2 by repeated unit
stacks (no m=), so each copy has its own mismatch.

| device | reason for its size |
|---|---|
| Xinb | bottom: W/L 1/8, long for matching and output resistance, sets the current |
| Xint | top: W/L 8/2 = 32x the bottom, so the bottom rests near the edge of saturation (~0.2 V) |

## comparator (cells/comparator.spice)

PMOS StrongARM, sampled inputs, one-sided MOS-capacitor trim on each integration node.

clkb high resets (dip, din, outp, outn, s to vss), clkb low evaluates; smp high samples
the inputs. outp resolves high when col < vth + Vos.

Trim, decoded by the logic from the code c: c >= 64 loads din (vth side) with tn = c - 64
units; c <= 63 loads dip (col side) with tp = 63 - c units and the sign unit ts, so Vos
rises one unit a code over all 128 codes. hl (= cal): about half a unit on dip (R2).

- Trim unit: PMOS capacitor, gate on the node, channel to its bus line (n-well at vdd).
  Line high: channel on (about 0.5 fF); line low: off. No junction on the node.
- Input network: cal puts col (cal = 0) or vth (cal = 1) on m; a sampling switch puts m on
  inp while smp (clkb in the channel) is high, so in evaluation both gates float on equal
  C_loc and see neither line: calibration and operation decide alike (R1, R9).
- Tail: current source at vbp, clocked switch below it.
- Half unit: a unit whose line hg floats in evaluation and is refreshed to hl in reset;
  the unit in series with hg's own capacitance loads dip while hl is high: 0.6 unit in the
  schematic, 0.8 drawn (hg's wiring; doc/failures.md).
- Wire loads: from the extracted netlist of the drawn core
  (build/extracted/comparator.spice).

| device | reason for its size |
|---|---|
| XSpn | sampling switch: NMOS alone passes the inputs near vth (<= vdd - 0.7 V); ~5 kohm: C_loc settles in ~1 ns |
| XClp | C_loc ~130 fF: 2x the pair's gate, so the common kick stays well inside the pair's range |
| XMcs | 40 fingers of the bias diode (W=2 L=0.5): ~40 uA; L=0.5 keeps it saturated at slow_cold |
| XMd | pair dummies: one off finger of the pair's size at each end of its stripe; drain = the pair's end s regions (counted there) |
| XM3 | cross PMOS: lvt, opens at a low node level; 1.5 um: less output load (R8) |
| XMr | tail node reset: each evaluation starts from the same s; minimum (R8) |

## outlatch (cells/outlatch.spice)

NAND SR output latch behind skewed input inverters. q = 1 set by outp high, q = 0 by outn
high, holds while both are low (comparator reset).

The input inverters trip at 0.56 vdd slow_cold, 0.62 tt, 0.67 fast_hot (DC, schematic),
above the common rise of both StrongARM outputs before they resolve (R5, guarded by the
delay bench's q_glitch_pct); 0.65 at slow_cold needed 3x the gate load (R8).

| device | reason for its size |
|---|---|
| XQp1 | NAND pull-up: drives the NOR3, a bridge and wire (~10 fF) in < 0.3 ns |

## aucal_bias (cells/aucal_bias.spice)

The gate bias vbp of the comparator's PMOS tail source, and the threshold step.

The 1 uA at ibias (its diode is the colsink input stack) is copied at 1:4 (four bottom
devices in series) into a diode of four tail fingers in series at vbp (0.25 uA, R8). A
tail pfet_01v8 of L=0.5 and W=2k at vbp, drawn as k fingers of W=2 (nf=k or k repeated
instances), then carries about k uA in saturation; L=0.5 (not 1) lowers its saturation
voltage, so the tail keeps its current at slow_cold. Keep the finger width at 2 um: the
kit's models are binned by finger width, and one 40 um finger carries only ~12 uA at the
same vbp.

No feedback loop, hence no start-up circuit: vbp follows ibias and settles within 10 us
of power-up (`make powerup` at af53199, tt: doc/datasheet.md, Start-up wait). Static
current 0.25 uA.
Output resistance at vbp about 1/gm of the diode stack (estimated ~150 kOhm, not
simulated); the MIM decoupling capacitor to vdd holds vbp against the tail's clocked kicks
(Cdec/Cgs,tail >> 1).

The file also holds the threshold step, `.param step = 0.4`: vth = col reset level - step
(doc/levels.md).

| device | reason for its size |
|---|---|
| Xbb | bottom, four of colsink's bottom devices in series: a 1:4 copy of ibias (0.25 uA) |
| Xbt | top (self-cascode), equal to colsink's: the copy ignores vbp's level |
| Xd | reference diode, four tail fingers (W=2 L=0.5) in series at 0.25 uA: each tail finger carries ~1 uA, as with the former 1:2 copy (R8: 0.45 uW less static) |
| Xcd | decoupling ~1 pF to vdd (source-referred, like the tail): estimate: the tail's ~0.2 pF Cgs divides a source kick by ~5 |

## aucal_channel (cells/aucal_channel.spice)

The level above the four leaf blocks:

| subcircuit | what |
|---|---|
| aucal_clkgate | the comparator's clock buffer: clk, its inverse clkb, and clkg, the clock of the half unit's refresh gates, which stops (high) after lock |
| aucal_clkbuf | the same buffer for benches of the comparator alone (no gated output): its gate off (clkg unused), clk and clkb as in the channel |
| aucal_line, aucal_line4, aucal_line8 | one digital output bit of the FSM: bridge level -> kit inverter (the complement line) -> kit inverter (the true line) |
| aucal_channel | one exposure channel: pixel, column sink, bias, comparator with its trim, output latch, pixel-reset NOR3, and the calibration FSM (SystemVerilog, co-simulated through d_cosim) with its bridges |
| aucal_channel_pwr | the same channel with one supply pin per block, so that a bench can read each block's charge (benches/power.sp) |

Benches .include this file; signoff supplies the leaf cells (pixel, colsink, comparator,
outlatch). The bench defines the FSM's model, built by `make cosim`:

    .model aucal_cal_model d_cosim simulation="$ROOT/build/cosim/aucal_cal_cosim.so"

Kit standard cells come from sky130_fd_sc_hd (the configuration includes their SPICE).

**Clock buffer.** The bench clock (100 ohm, 200 ps edges) sees one kit inv_1 input. clkb
drives the comparator's tail switch, resets and sampling switches (its smp pin), about
30 fF with their wires; clk drives the FSM's input bridge and clkb's inverter. clkg drives
the comparator's clk pin, which reaches only the half unit's refresh PMOS (and 8 fF of
wire): it follows clk while cal is high and stays high after lock, when the half unit's
line is low and its refresh NMOS alone holds it (R8). clkg is taken from xb, one gate
after the input like clk, so it rises before clkb falls (the refresh PMOS opens while the
sampling switches still hold the inputs, as with clk). The smallest kit cells: every fF
switched a cycle costs 0.16 uW (R8).

**Bridges of the FSM.** Digital-to-analog and analog-to-digital. Real edges: the dac
bridges drive only kit inverter inputs (never a switch gate) for the buses and cal, and
the kit inverters give those lines their edges and drive; the observation pins trim and
done come straight from their bridges. Both lines of a bit are driven by kit gates. Trim
bus drivers are sized to the line's units (R10, doc/failures.md): bit 5 inv_8, bit 4
inv_4.

**Calibration FSM.** aucal_cal_cosim: din = {clk, rst_n, cal_en, cmp}, dout = {trim[6:0],
ts, tp[5:0], tn[5:0], cal, done}; the first node of a vector is its MSB (doc/logic.md).

**Column and threshold.** C_col: the column line's own capacitance (a 16-pixel column
with its wire is about 50 fF), drawn as a kit MIM capacitor so that the kick from the
comparator lands on a defined node; equal to C_vth (R1). C_vth: on-chip capacitor on the
threshold line, the same as C_col (R1). Pixel reset: rst_b low while px_rst, cal or out
is high (feedback auto-exposure). Bias: the 1 uA reference into the column sink; vbp for
the comparator's tail.

Pins of aucal_channel:

| pin | what |
|---|---|
| vdd vss | supply |
| clk | 50 MHz clock in (the bench's source impedance in front) |
| vth | threshold in (the bench's 10 kohm in front; C_vth on chip) |
| ibias | 1 uA bias current in |
| rst_n | FSM reset, active low; release starts the calibration |
| cal_en | 1: calibrate at start-up; 0: lock at once at mid code 64 |
| px_rst | pixel reset from the array's control (1 = hold in reset) |
| sel | pixel row select |
| pd | the photodiode node (benches put the photocurrent here) |
| out | output latch q: 1 = the pixel crossed; resets the pixel |
| done | observation: calibration locked |
| trim6..trim0 | observation: the trim code |
| col | the column line (observation and test access: in an array it is the column bus that the selected pixel drives) |

aucal_channel_pwr splits the supplies by block (all at vdd in use):

| pin | block |
|---|---|
| vdd | pixel, column sink, bias, NOR3 |
| vddc | comparator core |
| vddk | clock buffer |
| vddb | trim and cal line drivers |
| vddl | output latch |
| rst_b | observation: the pixel's reset line |
