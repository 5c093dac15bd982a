# aucal-expo

A self-calibrating time-to-saturation exposure channel for the focal-plane array of a
vision chip, on SKY130 (1.8 V devices). Each pixel ends its own integration when its
column falls to a threshold (feedback auto-exposure): a 3T pixel drives the column; a
PMOS-input StrongARM comparator with a 7-bit trim, calibrated at start-up by a SAR FSM,
fires on the first clock edge after the crossing; its NAND SR output latch resets the
pixel. 1/t_sat is proportional to the photocurrent.

```
 vdd ─┬──────────────┬─────────────────────────────┬─────────────┐
 rst_b│ NOR3(px_rst, │                             │             │
  ──┤ PMOS reset    │ ibias ─► colsink (1:2,      │ clk ─► clkbuf ─► clk / clkb
 pd ●─┤ lvt follower │          self-cascode, 2 uA)│             │
 Iph↓ ═╡ C_add       │ aucal_bias ─► vbp (tail)    │             │
       │ lvt select  │                             │             │
       └── col ●─────┴──┬─[series TG]─● inp (C_loc)
             ═ C_col    │   vth ─[shunt TG]─┘
                        │   vth ─[dummy TG]─● inn (C_loc)        vth: 10 kohm + C_vth
                        │   PMOS StrongARM, sign + 6-bit MOS load array on each
                        │   integration node, half-LSB load (cal only) ─► outp / outn
                        │   NAND SR output latch (skewed inverters) ─► out = q
                        │   calibration FSM (SystemVerilog, d_cosim) ◄─ cmp = q
                        │                     ─► trim[6:0], cal, done
```

## Results

All figures are **schematic** (from before the comparator was drawn; the channel rows now simulate its extraction), from the CI run of 2026-12-23 04:07 UTC (`make test` via `.ci/run` on a clean clone; `signoff run signoff/channel.toml`, last line SIGNOFF OPEN); spec/values.csv of that
run. Mismatch rows: 10 fixed seeds at each of the three corners; a range is the least to
the greatest over the seeds.

| row (limit) | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|
| channel works: lock, then 1, 3, 10 nA in order (= 1) | 1 | 1 | 1 | met |
| crossing time at 10 nA (>= 1 us) | 1.776 us | 1.935 us | 1.477 us | met |
| crossing time at 3 / 1 nA (printed) | 5.80 / 17.28 us | 6.33 / 18.90 us | 4.80 / 14.22 us | printed |
| 1/t_sat nonlinearity over 1, 3, 10 nA (<= 3%) | 1.92% | 1.62% | 2.22% | met |
| calibration lock (<= 48 cycles) | 31 | 31 | 31 | met |
| offset after calibration, in operation (<= 3 mV) | 1.49 to 5.41 mV | 2.12 to 4.57 mV | 1.13 to 5.74 mV | open |
| R1 cal_vs_op (<= 1.0 mV, own row) | 1.80 to 2.28 mV | 1.50 to 1.86 mV | 1.59 to 2.58 mV | open |
| C1 offset, inputs driven alike (<= 1.15 mV, own row) | 0.47 to 3.13 mV | 0.62 to 2.77 mV | 0.40 to 3.31 mV | open |
| offset before calibration, inputs driven alike at mid code (printed) | -13.5 to 4.4 mV | -12.3 to 5.2 mV | -14.0 to 4.2 mV | printed |
| calibrated trim code (printed) | 61 to 68 | 60 to 69 | 61 to 68 | printed |
| clock to output at 10 mV (<= 5 ns) | 7.34 ns | 6.19 ns | 9.23 ns | open |
| analog power at tt (<= 32 uW) | 47.7 uW | | | open |
| trim span + / - (>= 40 mV) | 139.8 / 146.5 mV | 97.8 / 103.3 mV | 163.6 / 172.5 mV | met |
| R3 trim LSB (<= 1.3 mV, own row) | 2.33 mV | 1.64 mV | 2.74 mV | open |
| R2 trim monotonic (= 1, own row) | 0 | 1 | 0 | open |
| sink compliance margin (>= 0 mV) | 323 mV | 143 mV | 499 mV | met |
| tail saturation margin at the follower's lowest output (>= 0, slow_cold) | | 51.6 mV | | met |
| C2 tail margin at vth (>= 0, slow_cold, own row) | | 42.9 mV | | met |
| R5 q glitch (<= 10%, own row) | 0.80% | 0.34% | 1.13% | met |
| R5 short out pulses (= 0, own row) | 0 | 0 | 0 | met |
| comparator noise, estimate from .noise (stretch, <= 0.5 mV) | 0.59 mV | 0.45 mV | 0.80 mV | stretch, missed |
| model, logic bench, reset test, flow | | | | not built yet |

What stands: the whole channel (transistors, with its calibration logic co-simulated)
locks in 31 clocks and gives one crossing for each of 1, 3 and 10 nA at all three
corners, 1/t_sat within 2.3% of its line, 10 nA above 1.4 us, the column sink's
compliance, the trim span and the comparator's tail saturation. The cal bench gives a
value at every one of its 30 seeds. What does not stand yet, each on `signoff/pending`
with its figure and reason: the offset after calibration (operation reads 1.5 to 2.6 mV
off calibration at every seed, review R1 and R9, on top of a trim LSB of up to 2.7 mV,
R10), clock-to-output, trim LSB and monotonicity, and power. The model, the logic's
bench, reset test and flow, the drawn comparator and the planted faults are not built
yet (also on the pending list). `doc/review.md` follows each review finding to the run
that guards it; `doc/failures.md` keeps each design failure with cause and fix.

How the cal bench reads an offset (benches/cal.sp): one calibration and one transient a
seed; the pixel approaches the threshold in steps (100 nA, 20 nA, 1 mV a clock) and then
ramps at about 0.08 mV a clock to the first decision; the column is read 0.3 ns before
each evaluating edge, and the offset is the midpoint, between the deciding edge and the
one before, of a line fitted through the last 16 reads (`aucal/measure.py`). The same
is done with the pixel deselected and the column driven from a 10 kohm source like the
threshold's (inputs driven alike), and, after a second reset with `cal_en` = 0, at mid
code (offset before calibration, 0.25 mV a clock).

How the channel bench runs (benches/channel.sp): one calibration and one transient a
run (review R12). The FSM is held in reset (its cal line holds the pixel in reset) until
the column has settled; vth is set to that level minus the step, and reset is released
mid clock-low. After lock the pixel integrates at 10 nA; each out pulse resets it, as in
use, and the photocurrent steps to 3, then 1 nA while rst_b is low. t_sat runs from the
rise of rst_b to the rise of out; `latency_ns` is t_d of the least-squares fit
t_sat = Q/I + t_d over the three currents (review R13). The post script fails the run on
no lock, a lock at code 0 or 127, the pixel out of reset during calibration, a missing
crossing, integrations out of the bench's order, a current step outside the pixel's
reset, or a code that moves after lock.

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means
every failure is on the pending list, `signoff/pending`, which `make test` prints.

## Comparator core layout

`make layout` draws the comparator core (layout/comparator.py, klayout.db; every W, L,
nf and MIM size read from cells/comparator.spice), prints its area, extracts it with
`signoff extract` (capacitance only) and prints the wiring on its inner nodes
(tools/netcap.py), and renders doc/comparator_layout.png. The floorplan is mirrored about
the vertical axis (dip side left, din side right):

- the input pair XM1 | XM2 on one stripe in the middle, sources shared, drains up to a
  short dip (din) bar, gates on an inp (inn) poly bar below; the s bar below that;
- each trim array right beside the pair, at the pair's height: four rows of units, two
  rows on each dip poly bar (mixed bits | bar | tp5, tp5 | bar | tp4); the units of one
  line share their diffusions and each line's li comb runs on the far side of its row,
  so no bus crosses the node; the two bars are contacted at the array's inner end and
  joined by 1.7 um of met1 to the dip bar. Bits are grouped by row (bit 5's two rows in
  the array's middle); no common centroid across rows, which would cross buses over the
  node. The bus pins sit on the array's edges (tp0..tp3, ts on top, tp5 and tp4 at the
  outer ends);
- the latch above the pair: cross-coupled inverters XM3/XM5 with one vertical gate each,
  the outp reset XM9 above them; the dip reset XM7 and the half-unit switch XHS in a
  substrate pocket over the dip bar, XHSP over the half unit;
- the input switches (TG, sampling switch) above the arrays' outer parts, P row and N row
  with their diffusions joined between them; clkb, smp, clk, vth and vdd on met3 lines
  across the top, vss on a met1 rail and tap along the top edge;
- the tail switch under the pair, the tail-node reset XMr beside it, the current source
  as two halves of 20 fingers under the arrays; C_loc (8 x 8 um MIMs) below the tail,
  their top plates on met4 to the inp (inn) riser.

The pair, the tail switch and the current source have their drains contacted on the side
their net leaves (upper 60% of the width) and their sources on the other, which shortens
the contact columns beside the other net.

`signoff run signoff/comparator.toml` (extracted, 2026-12-23): no DRC violation (KLayout
deck and Magic's full rules), LVS match, 1271.5 um2 (45.86 x 27.73 um), delay
clk_to_out (10 mV, worst of both polarities and codes 0, 64, 127) 3.66 ns at tt,
3.88 ns at slow_cold, 4.22 ns at fast_hot (limit 5 ns). Wiring on the inner nodes
(`make layout`, tools/netcap.py on that extraction):

| node | dip / din | outp / outn | s | inp / inn | m / mn | nt |
|---|---|---|---|---|---|---|
| wiring, fF | 6.48 / 6.48 | 1.50 / 1.48 | 4.89 | 12.17 / 12.23 | 1.00 / 1.06 | 9.27 |

dip and din are above their 5 fF target: about 4.4 fF of it is the trim array itself
(65 minimum gates a side, their endcaps and the poly bars that join them, and the comb's
fringe), 0.5 fF the dip bar, the rest the pair's drains and the latch. inp and inn carry
the 130 fF C_loc, to which their wiring adds.

On the extracted core (the other blocks as schematics), `signoff sim signoff/channel.toml
trim --corner tt`: trim span +65.1 / -68.8 mV, LSB 1.07 mV, monotonic, DNL 0.48 LSB,
63 to 64 step 1.53 mV, half unit 0.76 LSB, offset at mid code 2.04 mV.

Fixed node caps XCfp/XCfn, if the schematic has them, are drawn over the substrate
pocket (3 x 3 um checked on a scratch copy: DRC and LVS clean, dip 8.3 fF with the cap's
plate and strap).

## Use

Tools the project needs: ngspice 45 (XSPICE, d_cosim, vlnggen), Verilator, Yosys,
python3 with numpy, scipy and pytest, the SKY130 kit under `$PDK_ROOT`, and **signoff**,
the project's sign-off tool (`signoff help`), which judges every bench against the
specification's locked limits (`signoff/channel.limits.toml`). The project writes no
check of its own for what signoff checks.

    make typ     # the channel at 1.8 V, 27 C, with 1, 3 and 10 nA: trim code,
                 # cycles to lock and crossing times
    make test    # build from source, pytest, `signoff run` on every configuration
                 # in signoff/, then print signoff/pending

`.ci/run` installs what the project uses and calls `make test`.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one subcircuit a file: pixel, colsink, comparator, outlatch (the leaf blocks), aucal_bias, and aucal_channel.spice (the level above: clock buffer, NOR3, bridges, the FSM's d_cosim instance) |
| rtl/ | aucal_cal.sv (the calibration FSM), aucal_cal_cosim.sv (its d_cosim wrapper), Makefile.inc |
| benches/ | one plain ngspice deck a row group |
| aucal/ | measurement code of the benches' post scripts (crossing times, 1/t fit, offset from a fitted ramp, lock cycles) |
| tests/ | pytest tests of the measurement code and tools; tests/cases/ their own inputs; tests/faults/ the planted faults of the sign-off |
| tools/ | bench_cost.py (review R6 cost table), netcap.py (wiring capacitance of each net of an extracted netlist) |
| signoff/ | channel.toml and comparator.toml (configurations), channel.limits.toml and comparator.limits.toml (the locked limits, copies), pending |
| layout/ | comparator.py (the comparator core's layout script), render.py (PNG of a GDS) |
| doc/ | review.md (review findings and their guarding runs), design_review.rst (second review's cases), failures.md, levels.md (DC levels and the step) |

## Bench cost (review R6)

Made by `python3 tools/bench_cost.py build/signoff/channel/spec` from the CI run of 2026-12-23 04:07 UTC (`make test` via `.ci/run` on a clean clone; `signoff run signoff/channel.toml`, last line SIGNOFF OPEN): wall seconds of
each run with up to eight ngspice runs side by side on the 8 cores (so the figures
include the sharing), summed per bench. The whole spec check took 1061 s (about 18
minutes); `.ci/run` as a whole 18 minutes. The slow_cold channel run (1 nA, about 19 us)
is the critical path. Wall seconds per simulated microsecond: 22 to 33 for the cal runs,
27 to 29 for the channel runs.

| bench | runs | wall s | run-minutes |
|---|---|---|---|
| cal | 30 | 4183 | 69.7 |
| channel | 3 | 2231 | 37.2 |
| delay | 3 | 644 | 10.7 |
| noise | 3 | 15 | 0.3 |
| power | 1 | 76 | 1.3 |
| sink | 3 | 6 | 0.1 |
| tail | 1 | 8 | 0.1 |
| trim | 3 | 645 | 10.8 |
| all | 47 | 7808 | 130.1 |

The sum, 130 run-minutes, is over the budget of 60 (a later machine may have 2 cores and
run ngspice three times slower, and CI stops at 120 minutes). The cal bench now simulates
about 5 us a seed instead of 15 us, but runs 30 seeds instead of 10; every simulated
microsecond costs what the first-cut comparator's ~400 devices cost. The lighter
comparator of the next issue is what brings the sum within budget.
