# aucal-expo: self-calibrating time-to-saturation exposure channel (SKY130)

One channel of a focal-plane array with feedback auto-exposure: a 3T pixel, its column
sink, a PMOS-input StrongARM comparator with a 7-bit trim, a NAND SR output latch and a
calibration FSM, on SKY130 1.8 V devices. The pixel integrates from reset; at the first
rising clock edge after its column falls below the threshold vth, the output `out` rises
and resets the pixel. 1/t_sat is proportional to the photocurrent from 1 pA to 10 nA
(80 dB) at 27 C. At 85 C the photodiode's leakage (703 fA at fast_hot, make model at
6c04bfe, schematic) adds to the photocurrent, so the lowest currents cross early. At
reset release the FSM calibrates the comparator's offset (a successive approximation with
three decisions a bit, 31 clocks); the offset left after calibration is at most 1.33 mV
over 30 mismatch seeds at the three corners.

Figures name their run and their kind: **extracted** (the drawn comparator core,
capacitance extracted, in the channel; pixel, sink, latch and the level above are
schematics), **schematic**, or **model** (aucal/model.py with parameters from block
simulations at the same corner). Runs: "CI e56c77a" is the clean-clone CI run of that
commit (`signoff run` of signoff/channel.toml and signoff/comparator.toml); "make model at
6c04bfe", "make corners at 52888d1", "make threshold_line at aaa20d3", "make drift at
aaa20d3" and "make powerup at af53199" are the make targets of README, Use, at those
commits.

## Use

- **Start-up and every frame.** After power-up, hold `rst_n` low for at least 10 us
  after vdd and ibias are up, while vbp settles (Start-up wait, below). A calibration
  started sooner can lock far from the right code. Then release it: the FSM holds the
  pixel in reset, ties both comparator inputs to vth and searches the trim code, then
  locks (`done` = 1) 31 rising clock edges after the release (limit 48). Release `rst_n`
  mid clock-low. **Pulse `rst_n` at every frame start** (31 clocks, 0.62 us at 50 MHz):
  the code found holds only near the temperature at which it was found (see Drift).
- **Threshold.** vth = the column's reset level minus 0.4 V, set per array from a reset
  column; drive it through at most the source impedance in Operating conditions. In
  calibration both comparator inputs sample vth, so a kick left on the line cancels; in
  use only one input does.
- **Exposure.** With `px_rst` low after lock the pixel integrates; `out` rises at the
  first rising edge after the crossing (t_sat from rst_b's release to out's rise), resets
  the pixel through the NOR3 and clears at the next edge. Count clocks between out pulses
  for 1/t_sat.
- `cal_en` = 0 locks at mid code at once (the offset before calibration, for test).

**Start-up wait.** A fast supply carries vbp, the tail's gate, up to vdd through its
decoupling MIM, and only the bias diode's 0.25 uA pulls it back. The 10 us wait is from
`make powerup` at af53199 (tt, extracted): vdd rises from 0 in 100 ns with no initial
condition, the 1 uA ibias is present from the start, and rst_n is released 10 us after
the supply is up. Every seed locks in 31 clocks, and 9 of 10 at the code that a
calibration with a settled bias finds later in the same run, seed 4 (code 51, 13 codes
from mid) among them; vbp is within 0.32 mV of its settled level at the release. Seed 9
locks at 53 against 52: the three votes on its last bit split in both calibrations, a
decision at a code boundary; the cal bench, which starts from an operating point, also
finds 53 for seed 9 (make corners at 52888d1, doc/corners.md). At slow_cold and
fast_hot, seeds 1 to 4 each lock at the settled code after the same wait (`signoff sim
powerup/powerup.toml powerup --corner slow_cold,fast_hot --samples 4 --at wait_us=10` at
af53199, extracted).

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V core supply |
| clk | in | 50 MHz clock; the comparator evaluates on the rising edge, the FSM acts on the falling edge |
| vth | in | threshold; C_vth (a 5 x 5 um MIM) on chip |
| ibias | in | 1 uA bias current into the column sink's diode |
| rst_n | in | FSM reset, active low; its release starts the calibration; after power-up, hold it low at least 10 us after vdd and ibias are up (vbp settles) |
| cal_en | in | 1: calibrate after rst_n; 0: lock at mid code 64 |
| px_rst | in | 1 holds the pixel in reset (array control) |
| sel | in | row select of the pixel |
| pd | analog | the photodiode node (benches put the photocurrent here) |
| col | analog | the column line that the selected pixel drives (C_col, a 5 x 5 um MIM, on chip) |
| out | out | output latch q: 1 = the pixel crossed; resets the pixel. Valid only while done = 1: during calibration it carries the comparator's decisions |
| done | out | calibration locked (observation) |
| trim6..trim0 | out | the trim code (observation) |

## Operating conditions

| parameter | min | typ | max | note |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 V | |
| temperature | -40 | 27 | 85 C | |
| clock | | 50 MHz | | 200 ps edges through 100 ohm in every bench |
| ibias | | 1 uA | | finite output resistance (100 Mohm) in every bench |
| photocurrent | 1 pA | | 10 nA | the model's range (80 dB); the binding rows at 1, 3 and 10 nA |
| threshold step below the column's reset level | | 0.4 V | | doc/levels.md |
| threshold source impedance x channels on the line | | 10 kohm | 40 kohm | doc/threshold_line.md |

## Results per corner

tt: tt, 1.8 V, 27 C. slow_cold: ss, 1.62 V, -40 C. fast_hot: ff, 1.98 V, 85 C. Ranges
over mismatch seeds are the least to the greatest of 10 fixed seeds.

| figure (limit) | tt | slow_cold | fast_hot | run, kind |
|---|---|---|---|---|
| offset before calibration, signed | -12.1 to 17.9 mV | -12.1 to 18.4 mV | -12.4 to 18.1 mV | make corners at 52888d1, extracted |
| offset after calibration, in operation (<= 3 mV) | 0.04 to 0.97 mV | 0.04 to 0.87 mV | 0.07 to 1.33 mV | CI e56c77a, extracted |
| residual with the inputs driven alike (own row, <= 1.15 mV) | 0.23 to 1.44 mV | 0.02 to 0.94 mV | 0.07 to 1.37 mV | CI e56c77a, extracted (3 of 30 seeds above: open) |
| offset after calibration with the comparator's noise, p99 of 20000 calibrations (own row, <= 3 mV) | 2.15 mV | 1.52 mV | 2.69 mV | make model at 6c04bfe, model |
| calibration lock (<= 48 clocks) | 31 | 31 | 31 | CI e56c77a, extracted |
| trim codes over the seeds | 51 to 73 | 43 to 78 | 53 to 72 | make corners at 52888d1, extracted |
| trim span + / - (>= 40 mV) | 63.8 / 66.8 mV | 44.3 / 45.5 mV | 76.1 / 80.2 mV | CI e56c77a, extracted |
| trim LSB (own row, <= 1.3 mV) / DNL (own row, <= 0.5 LSB) | 1.04 mV / 0.44 | 0.71 mV / 0.40 | 1.25 mV / 0.48 | CI e56c77a, extracted |
| clock to out at 10 mV / 1 mV (<= 5 / 8 ns) | 3.18 / 3.43 ns | 3.27 / 3.77 ns | 3.55 / 3.67 ns | CI e56c77a, extracted |
| crossing time at 1 / 3 / 10 nA (10 nA >= 1 us) | 17.00 / 5.68 / 1.712 us | 19.40 / 6.48 / 1.952 us | 14.64 / 4.90 / 1.492 us | CI e56c77a, extracted |
| 1/t_sat off its line over 1, 3, 10 nA (<= 3 %) | 0.39 % | 0.34 % | 1.39 % | CI e56c77a, extracted |
| latency t_d of t_sat = Q/I + t_d (1, 3, 10 nA) | 16.0 ns | 16.2 ns | 31.2 ns | CI e56c77a, extracted |
| model against the channel, crossing time at 3 nA (<= 3 %) | 0.001 % | 0.31 % | 0.41 % | make model at 6c04bfe, model and extracted |
| model's largest error, 1 pA to 10 nA (stretch, <= 5 % at tt) | 0.12 % | 0.31 % | 0.41 % | make model at 6c04bfe, model |
| charge from reset release to the crossing, Q_cross | 16.96 fC | 19.34 fC | 14.61 fC | make model at 6c04bfe, schematic pixel |
| leakage at pd at the crossing (positive discharges pd) | 0.7 fA | 0.7 fA | 703 fA | make model at 6c04bfe, schematic (gmin 1e-15 S) |
| t_sat noise, rms, at 1 pA / 1 nA / 10 nA | 0.39 / 0.39 / 0.51 % | 0.34 / 0.34 / 0.45 % | 0.46 / 0.46 / 0.60 % | make model at 6c04bfe, model (comparator term an estimate from .noise) |
| comparator input-referred noise (stretch, <= 0.5 mV) | 0.93 mV | 0.68 mV | 1.26 mV | CI e56c77a, extracted, an estimate from .noise (missed) |
| analog power at tt, every seed at its own code (<= 32 uW) | 29.25 to 30.04 uW | | | CI e56c77a, extracted |
| analog power at codes 0 / 64 / 127 | 31.56 / 29.05 / 31.56 uW | | | charge bench at 2e514c9, tt, extracted |
| sink compliance margin (>= 0) | 323 mV | 143 mV | 499 mV | CI e56c77a, schematic |
| tail saturation margin at slow_cold (>= 0) | | 53.7 mV | | CI e56c77a, extracted |

t_sat noise terms at 1 nA (make model at 6c04bfe, model): reset kT/C 0.07 %, photon shot
0.31 %, dark shot 0.0003 %, comparator 0.23 %, quantisation 0.03 % at tt; the comparator
term uses the .noise estimate of the comparator's input-referred noise.

## Drift and the recalibration rule (review R15)

The trim is a load imbalance on the comparator's integration nodes: its step follows the
input pair's I/gm, which rises with temperature, while the offset it cancels (threshold
mismatch) hardly moves. A die calibrated at one temperature to a code c units from mid
therefore drifts as the offset at the held code.

| figure | tt | slow_cold | fast_hot | run, kind |
|---|---|---|---|---|
| drift at code 84 / code 44 (20 units from mid), model | 57.8 / -63.4 uV/K | 89.4 / -96.7 uV/K | 54.6 / -59.4 uV/K | make model at 6c04bfe, model (offsets at the held codes at 27 and 85 C at tt, at the corner's temperature and 27 C elsewhere) |
| drift at code 84 / code 44, transistors, -40 to 85 C | 66.6 / -72.7 uV/K | 81.0 / -86.9 uV/K | 60.2 / -65.6 uV/K | make drift at aaa20d3, extracted, the corner's process and supply (doc/drift.md) |
| drift at mid code 64, transistors | -1.2 uV/K | -1.2 uV/K | -1.6 uV/K | make drift at aaa20d3, extracted |
| shift from -40 to 85 C at 20 units from mid, transistors | 8.3 to 9.1 mV | 10.1 to 10.8 mV | 7.5 to 8.2 mV | make drift at aaa20d3, extracted |
| temperature change after which the p99 offset reaches 3 mV, 20 units from mid | 13.5 K | 15.3 K | 5.3 K | make model at 6c04bfe, model |

A die calibrated at -40 C 20 units from mid reads 8 to 11 mV at 85 C: far beyond the
3 mV limit. Rule: recalibrate (pulse `rst_n`, 31 clocks, 0.62 us) at every frame start.
Within a frame the die's temperature may move by the last row's figure before its p99
offset leaves 3 mV; at fast_hot, where the noise already takes most of the budget, that
is 5.3 K for a die 20 units from mid (less for a die further from mid: the drift grows
with the distance from mid code, about 3 uV/K a unit).

## Threshold line (review R16)

Each comparator kicks the threshold line at each clock; in calibration both inputs sample
vth, so a residue cancels, in use only one does. N channels on one line of source
resistance R act as one channel on N x R. From `make threshold_line` at aaa20d3 (the cal
bench with its threshold source at 10, 40 and 160 kohm, 6 fixed seeds at each corner,
extracted; doc/threshold_line.md):

| source resistance x channels | worst \|offset after calibration\| tt / slow_cold / fast_hot | shift from 10 kohm | tau = R x (C_vth + C_loc) |
|---|---|---|---|
| 10 kohm | 0.81 / 0.87 / 1.33 mV | | 1.6 to 2.1 ns |
| 40 kohm | 1.81 / 1.44 / 1.76 mV | +0.3 to +1.8 mV | 6.4 to 8.5 ns |
| 160 kohm | 3.08 / 3.73 / 3.09 mV | -4.4 to +1.9 mV | 26 to 34 ns |

**Allowed: source resistance x channels on the line <= 40 kohm** (for example 2.5 kohm
for 16 channels), which keeps every seed at least 0.5 mV inside the 3 mV limit. At
160 kohm the limit is missed.

## Areas

| block | area | run, kind |
|---|---|---|
| comparator core with its trim arrays (drawn) | 1271.5 um2 (45.86 x 27.73 um) | CI e56c77a, comparator.toml, DRC clean, LVS match |
| calibration logic (stock OpenROAD flow, sky130hd) | 3013 um2 of standard cells, die 8574 um2 | CI e56c77a, flow |
| pixel, sink, output latch, the level above | not drawn | |

## Plots

Made by `make datasheet` (tools/datasheet_plots.py) from the runs named in each plot's
note; the layout by `make layout`.

![1/t_sat against photocurrent](tsat_fit.png)

![offset before and after calibration](offset_cal.png)

![trim transfer](trim_transfer.png)

![model crossing-time error](model_error.png)

![comparator core layout](comparator_layout.png)

## Open items

signoff/pending lists what is not met: the residual with the inputs driven alike at 3 of
30 seeds (the drawn half unit is 1.10 to 1.16 of the mean LSB, so the residual sits on one
side of zero), the trim LSB and DNL at fs 1.8 V 27 C (doc/crossings.md), and the
comparator noise stretch row. doc/failures.md holds each attempt.
