# aucal-expo

A self-calibrating time-to-saturation exposure channel for the focal-plane array of a
vision chip, on SKY130 (1.8 V devices). Each pixel ends its own integration when its
column falls to a threshold (feedback auto-exposure): a 3T pixel drives the column; a
PMOS-input StrongARM comparator with sampled inputs and a 7-bit trim, calibrated at
start-up by a SAR FSM, fires on the first clock edge after the crossing; its NAND SR
output latch resets the pixel. 1/t_sat is proportional to the photocurrent.

```
 vdd ─┬──────────────┬─────────────────────────────┬─────────────┐
 rst_b│ NOR3(px_rst, │                             │             │
  ──┤ PMOS reset    │ ibias ─► colsink (1:2,      │ clk ─► clkgate ─► clk, clkb, clkg
 pd ●─┤ lvt follower │          self-cascode, 2 uA)│             │
 Iph↓ ═╡ C_add       │ aucal_bias ─► vbp (tail)    │             │
       │ lvt select  │                             │             │
       └── col ●─────┴──┬─[series TG]─● m ─[sampling switch, clkb]─● inp (C_loc)
             ═ C_col    │   vth ─[shunt TG]─┘
                        │   vth ─[dummy TG]─● mn ─[sampling switch]─● inn (C_loc)
                        │   PMOS StrongARM, tail node reset; one-sided PMOS-capacitor
                        │   trim on each integration node (tp5..0 + sign unit ts on dip,
                        │   tn5..0 on din), half unit on dip while cal ─► outp / outn
                        │   NAND SR output latch (skewed inverters) ─► out = q
                        │   calibration FSM (SystemVerilog, d_cosim) ◄─ cmp = q
                        │        ─► trim[6:0] (observation), ts, tp[5:0], tn[5:0], cal, done
```

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), holds these figures per corner with
the pins, operating conditions, drift and recalibration rule, the threshold line's source
impedance, areas and plots; doc/corners.md has every seed.

From the clean-clone CI run of e56c77a (2026-12-24 00:12 UTC, `.ci/run` with an empty HOME); the clean-clone CI run of 7acd66a (02:44 UTC) gave every one of these figures again to the last digit, and the model's rows. `signoff run signoff/channel.toml` ends SIGNOFF OPEN (every failure is on
`signoff/pending`), `signoff run signoff/comparator.toml` ends SIGNOFF PASS. Every
channel row simulates the **extracted** comparator core (drawn with layout/comparator.py,
capacitance extracted by `signoff extract`); pixel, colsink, output latch and the level
above are schematics, so signoff's own status column reads "on the schematic" for rows
whose netlist mixes the two. Mismatch rows: 10 fixed seeds at each corner; a range is the
least to the greatest over the seeds. Every bench whose figure rests on a comparator
decision takes steps of at most 0.2 ns (review R14; doc/benches.md).

| row (limit) | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|
| channel works: lock, then 1, 3, 10 nA in order (= 1) | 1 | 1 | 1 | met |
| crossing time at 10 nA (>= 1 us) | 1.712 us | 1.952 us | 1.492 us | met |
| crossing time at 3 / 1 nA (printed) | 5.68 / 17.00 us | 6.48 / 19.40 us | 4.90 / 14.64 us | printed |
| 1/t_sat nonlinearity over 1, 3, 10 nA (<= 3%) | 0.39% | 0.34% | 1.39% (the 10 nA crossing's clock quantisation) | met |
| latency t_d of t = Q/I + t_d (R13, printed) | 16.0 ns | 16.2 ns | 31.2 ns | printed |
| R14 offset in use at the 1 nA crossing (<= 3 mV, own row) | 0.36 mV | 0.20 mV | 0.16 mV | met |
| calibration lock (<= 48 cycles) | 31 | 31 | 31 | met |
| offset after calibration, in operation (<= 3 mV) | 0.04 to 0.97 mV | 0.04 to 0.87 mV | 0.07 to 1.33 mV | met |
| R1 cal_vs_op (<= 1.0 mV, own row) | 0.02 to 0.46 mV | 0.00 to 0.32 mV | 0.00 to 0.21 mV | met |
| C1 offset, inputs driven alike (<= 1.15 mV, own row) | 0.23 to 1.44 mV (1 of 10 above) | 0.02 to 0.94 mV | 0.07 to 1.37 mV (2 of 10 above) | open (signoff/pending) |
| clock to output at 10 mV / 1 mV (<= 5 / 8 ns) | 3.18 / 3.43 ns | 3.27 / 3.77 ns | 3.55 / 3.67 ns | met |
| analog power at tt, 10 seeds, each at its own code (<= 32 uW; R17 aims at 30.4) | 29.25 to 30.04 uW (worst at code 53: 268 fC switched a cycle, 5.9 uW static) | | | met |
| trim span + / - (>= 40 mV) | 63.8 / 66.8 mV | 44.3 / 45.5 mV | 76.1 / 80.2 mV | met |
| R3 trim LSB (<= 1.3 mV, own row) | 1.04 mV | 0.71 mV | 1.25 mV | met |
| R2 trim monotonic (= 1) / R10 DNL (<= 0.5 LSB), own rows | 1 / 0.44 | 1 / 0.40 | 1 / 0.48 | met |
| half unit, in LSB (printed; aim 0.5) | 0.80 | 0.92 | 0.76 | printed |
| sink compliance margin (>= 0 mV) | 323 mV | 143 mV | 499 mV | met |
| tail saturation margin at the follower's lowest output / at vth (>= 0, slow_cold) | | 53.7 / 53.8 mV | | met |
| R5 q glitch (<= 10%) / short out pulses (= 0), own rows | 0.73% / 0 | 0.94% / 0 | 0.76% / 0 | met |
| comparator noise, an estimate from .noise (stretch, <= 0.5 mV) | 0.93 mV | 0.68 mV | 1.26 mV | stretch, missed |
| drawn core: DRC, LVS (comparator.toml) | zero errors (KLayout deck and Magic), match | | | met |
| drawn core: clk_to_out on the core alone (<= 5 ns, locked) | 3.18 ns | 3.27 ns | 3.55 ns | met |
| logic bench: failed checks (= 0) | 0 | | | met (model) |
| logic reset test: unknown outputs (= 0) | 0 | | | met |
| logic flow: route violations (= 0), setup / hold slack at 5 % derate (>= 0) | 0; 0.532 / 0.130 ns, worst of the slow and fast Liberty | | | met |
| model against the channel, crossing time at 3 nA (<= 3%) | 0.001% | 0.31% | 0.41% | met (model, make model at 6c04bfe) |
| model's largest error 1 pA to 10 nA (stretch, <= 5% at tt) | 0.12% | 0.31% | 0.41% | stretch, met (model) |
| R11 offset after calibration with the comparator's noise, p99 of 20000 calibrations (<= 3 mV, own row) | 2.15 mV | 1.52 mV | 2.69 mV | met (model) |
| R4 the model's 10 nA crossing (>= 1.3 us at fast_hot, own row) | 1.712 us | 1.953 us | 1.472 us | met (model) |
| R15 drift of the calibrated offset 20 units from mid (printed) | 63 uV/K | 97 uV/K | 59 uV/K | printed (model); transistors 67 to 87 uV/K over -40 to 85 C (make drift, doc/drift.md); recalibrate every frame (doc/datasheet.md) |
| R16 threshold source resistance x channels on one line, largest with every seed inside 3 - 0.5 mV | 40 kohm | | | make threshold_line (outside CI), doc/threshold_line.md |

The comparator's switched charge at trim codes 0, 64 and 127, from the charge bench
(`signoff sim signoff/channel.toml charge --corner tt`, 2e514c9, extracted; not a row, so
not in the sign-off run): 216 / 189 / 216 fC a cycle, and the channel's analog power that
follows, 31.56 / 29.05 / 31.56 uW. A seed calibrating near a rail stays within 32 uW but
not within the 30.4 uW aim.

What stands: the whole channel locks in 31 clocks and crosses in order at all three
corners, with the drawn comparator extracted in every row: offset after calibration at
most 1.33 mV over 30 seeds, offset in use at 1 nA at most 0.36 mV, clock-to-output under
3.6 ns (3.8 ns at 1 mV), trim monotonic with an LSB of 0.71 to 1.25 mV and DNL under 0.5,
at most 30.04 uW over 10 seeds at tt. What does not: with the inputs driven alike the
residual is above 1.15 mV at 3 of 30 seeds (the drawn half unit is 0.76 to 0.92 LSB); at
fs 1.8 V 27 C the trim LSB and DNL, and the comparator noise estimate at every corner,
miss their rows (doc/failures.md). `doc/review.md` follows each review finding to the run
that guards it.

## The comparator (cells/comparator.spice)

- Sampled inputs: cal puts col or vth on m, and a minimum NMOS switch on clkb samples m
  onto C_loc (8 x 8 um MIM). During evaluation both gates float on equal C_loc and see
  neither line, so calibration and operation decide alike (R1, R9). The tail node s is
  reset with the other nodes, so no decision remembers the last.
- Trim: one PMOS capacitor a unit (W 0.42, L 0.15, gate on the integration node, channel
  to its bus line: no junction on the node), repeated for the binary weights. The logic
  decodes the code into tp[5:0] and the sign unit ts on the col-side node dip and tn[5:0]
  on the vth-side node din, so every code step is one unit. The half unit is a unit in
  series with its own line hg, refreshed to cal in each reset. Bus lines are driven by
  kit inverters sized to their unit count (bit 5 inv_8, bit 4 inv_4).
- Tail: 40 fingers (W 2, L 0.5) at about 1 uA each, mirrored from aucal_bias's diode of
  four such fingers in series at 0.25 uA (a 1:4 copy of ibias); a 6 um clocked switch.
  Input pair lvt W 16 L 0.35, body at vdd; cross pairs PMOS W 1.5, NMOS W 1 (R17).
- Clock (R17): aucal_clkgate holds the comparator's refresh clock (clkg, the half unit's
  refresh) high once cal falls, so after lock only clk and clkb toggle. No fixed node capacitor: the array, the pair
  and the drawn wiring set the node (about 0.45 of the node is the array's 32 units).

How the cal bench reads an offset (benches/cal.sp): one calibration and one transient a
seed; the pixel approaches the threshold in steps (100 nA, 20 nA, 1 mV a clock) and then
ramps at about 0.1 mV a clock to the first decision; the column is read 0.3 ns before
each evaluating edge, and the offset is the midpoint, between the deciding edge and the
one before, of a line fitted through the last 16 reads (`aucal/measure.py`). The same
is done with the pixel deselected and the column driven from a 10 kohm source like the
threshold's (inputs driven alike), and, with the deck's parameter cal_before = 1 only
(outside the sign-off), after a second reset with `cal_en` = 0, at mid code (offset
before calibration, 0.25 mV a clock).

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

Each bench's method, phases and printed figures are in doc/benches.md; each block's
design notes and the full reason for each device size are in doc/cells.md.

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means
every failure is on the pending list, `signoff/pending`, which `make test` prints.

## Comparator core layout

`make layout` draws the comparator core (layout/comparator.py, klayout.db; every W, L,
nf and MIM size read from cells/comparator.spice), prints its area and the input pair's
centroids, extracts it with `signoff extract` (capacitance only), prints the wiring on
its inner nodes (tools/netcap.py) and renders doc/comparator_layout.png. The floorplan is
mirrored about the vertical axis, the input pair aside: a trim array on each side of the
pair at its height (units of one bus line share their diffusions; no bus crosses the
node), the latch above, the input switches above the arrays, the tail below in two
halves, C_loc below the tail; clkb, smp, clk, vdd and vth on met3 across the top, vdd
between clk and vth as a shield.

The input pair is common-centroid on one shared-source stripe (review R18). XM1 (A,
drain dip) and XM2 (B, drain din) come in units of two fingers round a drain, ordered A
B B A B A A B, so the mirror about the centre swaps A and B; across their sources the
fingers of each device face one dummy, two of their own and five of the other's. An off
dummy finger of the pair's size closes each end of the stripe (drain on the end s
region, gate and outer region on vdd); LVS keeps such a dummy, so the schematic carries
the two as XMd. Drains are contacted on the top 40% of the stripe: those on their own
node's side rise to that node's bar (dip on the left, din on the right), the others join
it by a cross line over the stripe. Sources are contacted on the bottom 40% and joined
by an s line over the stripe, which meets the tail switch at the centre. The gates of
each run of one device join on a poly piece below the stripe, its head on the device's
gate track; the two tracks change places under the centre (XM1 by a met1 step, XM2 by a
poly jumper), so both gates see the s line and the nt bar alike. The script computes
each device's finger centroid from the gates it drew (poly over diffusion), prints it
and stops when the two differ; it takes an even nf (6 or 8 at 2 um fingers, which the
floorplan round the stripe holds) and stops with a message on any other.

From `signoff run signoff/comparator.toml` in the clean-clone CI run of e56c77a (2026-12-24 00:12 UTC; extracted, SIGNOFF PASS): DRC zero
errors (KLayout deck and Magic's full rules), LVS match, 1271.5 um2 (45.86 x 27.73 um),
the planted layout fault caught by lvs, clk_to_out 3.18 / 3.27 / 3.55 ns at tt /
slow_cold / fast_hot (3.18 / 3.27 / 3.55 ns in the channel configuration). `make layout` at 2e514c9 prints "pair centroids from the drawn
gates: XM1 x = 0.000 um y = 1.000 um, XM2 x = 0.000 um y = 1.000 um (8 fingers each)"
and this wiring on the inner nodes:

| node | dip / din | outp / outn | s | inp / inn | m / mn | nt |
|---|---|---|---|---|---|---|
| wiring, fF | 7.22 / 7.17 | 1.55 / 1.53 | 3.51 | 13.59 / 14.02 | 0.90 / 0.96 | 8.74 |

dip and din carry about 0.7 fF more than with the mirrored pair (6.47 each; 0.5
budgeted), s 1.3 fF less (its bar beside the nt bar is gone).
Every channel row of the results above runs on this extraction.

## The calibration logic (rtl/)

`aucal_cal` calibrates the trim by successive approximation on the falling clock edge,
three decisions a bit with a majority vote, and decodes the code into ts, tp and tn;
`aucal_cal_pick` lets the late decision cmp pick between the two precomputed next states
(doc/logic.md: timing, conventions, benches). `make logic` runs its self-checking Icarus
bench around a comparator and trim model and its reset test; `make flow` takes it
through the stock OpenROAD flow (sky130hd, 50 MHz, slow and fast corners, 5 % derate).
From the clean-clone CI run of e56c77a (2026-12-24 00:12 UTC, `.ci/run` with an empty HOME): 3013 um2 of standard cells (die 8574 um2), no route violation, setup slack
0.532 ns (slow corner), hold slack 0.130 ns (fast corner).

## Use

Tools the project needs: ngspice 45 (XSPICE, d_cosim, vlnggen), Verilator, Yosys,
Icarus Verilog, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME`,
python3 with numpy, scipy and pytest, KLayout's Python module (`$PYTHON_EXE`), the SKY130
kit under `$PDK_ROOT`, and **signoff**,
the project's sign-off tool (`signoff help`), which judges every bench against the
specification's locked limits (`signoff/channel.limits.toml`). The project writes no
check of its own for what signoff checks.

    make typ        # the channel at 1.8 V, 27 C, with 1, 3 and 10 nA: trim code,
                    # cycles to lock and crossing times
    make layout     # draw and extract the comparator core, print area and wiring
    make test       # build from source, pytest, `signoff run` on every configuration
                    # in signoff/, then print signoff/pending
    make logic      # the logic's Icarus bench and reset test
    make flow       # the logic through the stock OpenROAD flow (build/flow/)
    make crossings  # each block's shortest bench at eight corners beyond the
                    # specification's (outside CI): doc/crossings.md

    make corners    # channel, cal (with the offset before calibration) and trim at
                    # tt, slow_cold, fast_hot, 10 seeds: doc/corners.md (about 20 min)
    make threshold_line  # R16: cal at threshold source 10, 40, 160 kohm, 6 seeds a
                    # corner (outside CI): doc/threshold_line.md
    make drift      # R15: offset at codes 44, 64, 84 over -40, 27, 85 C: doc/drift.md
    make powerup    # the channel from a 100 ns supply ramp, rst_n released 10 us after
                    # vdd is up, 10 seeds at tt: the datasheet's start-up wait
    make model      # the model bench at the three corners: crossing-time error
                    # against intensity, 1 pA to 10 nA, residual with noise, drift
    make datasheet  # the datasheet's plots (doc/*.png) from build/corners and
                    # build/model; simulates nothing

    signoff sim signoff/channel.toml charge --corner tt     # switched charge at codes 0, 64, 127
    signoff sim signoff/channel.toml cal --at cal_before=1 --samples 10   # with the offset
                    # before calibration (phases 6 and 7, outside the sign-off)

Every target builds what it needs: `make typ` on a fresh clone (`git clone` of d2574fb,
`HOME` an empty folder) built the co-simulation library and the comparator's GDS, then
printed its progress (column reset level, calibration at code 64, each crossing with the
simulated time) and the channel's figures at tt in 475 s (2026-12-23 23:45 UTC).

`.ci/run` installs what the project uses and calls `make test`.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one subcircuit a file: pixel, colsink, comparator, outlatch (the leaf blocks), aucal_bias, and aucal_channel.spice (the level above: clock buffer, NOR3, bridges, the FSM's d_cosim instance) |
| rtl/ | aucal_cal.sv (the calibration FSM), aucal_cal_pick.sv (its late select), aucal_cal_cosim.sv (its d_cosim wrapper), Makefile.inc |
| benches/ | one plain ngspice deck a row group; logic_tb.sv and logic_reset_tb.sv (the logic's Icarus benches) |
| flow/ | flow.sh (the logic through the stock OpenROAD flow), config.mk, aucal_cal.sdc, figures.tcl |
| aucal/ | measurement code of the benches' post scripts (crossing times, 1/t fit, offset from a fitted ramp, lock cycles); model.py (the channel's model: crossing time, t_sat noise, trim residual through the majority vote, drift); modelbench.py (the model bench); rtlbench.py and flow.py (the logic benches' and the flow's figures) |
| tests/ | pytest tests of the measurement code and tools; tests/cases/ their own inputs; tests/faults/ the planted faults of the sign-off |
| tools/ | bench_cost.py (review R6 cost table), netcap.py (wiring capacitance of each net of an extracted netlist), crossings_table.py (doc/crossings.md), model_table.py (`make model`'s tables), datasheet_plots.py (the datasheet's plots) |
| crossings/ | crossings.toml: the crossing corners' configuration (outside CI) |
| powerup/ | powerup.toml: the power-up bench's configuration (`make powerup`, outside CI) |
| signoff/ | channel.toml and comparator.toml (configurations); channel, comparator, pixel and colsink .limits.toml (the locked limits, copies; pixel and colsink have no configuration until those blocks are drawn); pending |
| layout/ | comparator.py (the comparator core's layout script), render.py (PNG of a GDS) |
| doc/ | datasheet.md (the channel's datasheet, with its plots), benches.md (each bench's method and figures), cells.md (each block's design notes), review.md (review findings and their guarding runs), design_review.rst (second review's cases), failures.md, levels.md (DC levels and the step), logic.md (the logic's timing, conventions, build rules, benches and flow), crossings.md (generated), comparator_layout.png (generated by `make layout`) |

## Bench cost (review R6)

Made by `python3 tools/bench_cost.py build/signoff/channel build/signoff/comparator`
from the clean-clone CI run of 7acd66a (2026-12-24 02:44 UTC): wall seconds of each run,
with up to eight runs side by side on the 8 cores, summed per bench; the fault rows are
the runs of each planted fault. `.ci/run` took 14.6 minutes in all.

| configuration | bench | runs | s a run | wall s | run-minutes |
|---|---|---|---|---|---|
| channel | cal | 30 | 41 to 55 | 1434 | 23.9 |
| channel | channel | 3 | 356 to 475 | 1235 | 20.6 |
| channel | delay | 3 | 108 to 118 | 334 | 5.6 |
| channel | trim | 3 | 84 to 106 | 287 | 4.8 |
| channel | power | 10 | 24 to 26 | 246 | 4.1 |
| channel | noise | 3 | 3 to 4 | 11 | 0.2 |
| channel | sink | 3 | 1 to 3 | 6 | 0.1 |
| channel | tail | 1 | 5 to 5 | 5 | 0.1 |
| channel fault bus_driver_min | trim | 3 | 78 to 112 | 288 | 4.8 |
| comparator | delay | 3 | 44 to 50 | 140 | 2.3 |
| comparator | DRC, LVS, extraction, layout fault | | | about 7 | 0.1 |
| closure part | | 62 | | 3993 | 66.6 |
| channel | model | 3 | 180 to 225 | 611 | 10.2 |
| channel fault cadd_half | model | 1 | 165 to 165 | 165 | 2.7 |
| channel | flow | 1 | 113 to 113 | 113 | 1.9 |
| channel | logic | 1 | 2 to 2 | 2 | 0.0 |
| channel | logic_reset | 1 | 0 to 0 | 0 | 0.0 |
| channel fault majority_two_votes | logic | 1 | 2 to 2 | 2 | 0.0 |
| all | | 70 | | 4887 | 81.5 |

Budgets: 80 run-minutes for the analog closure, 90 with the model, logic and flow
benches. The closure's benches, unchanged since, summed 75.9 run-minutes in the
clean-clone CI run of e56c77a, 67.0 in that of 29dd97f and 66.6 here: the machine's speed
moves a sum by up to 14 % from run to run; at the slowest recorded closure sum the whole
would have read 90.8. The clean-clone CI run of d0445ac (the same benches) summed 86.6
in all and took 15.4 minutes. The model bench's three runs cost 10.2 run-minutes: of each, its
transistor channel at 3 nA (steps of at most 0.2 ns) takes 97 to 126 s and its trim
searches at two temperatures 68 to 79 s (this run's command logs). Where the time went, and what was cut, is in
doc/failures.md ("Sign-off run time over the 80 run-minute budget"). Run time is
mostly time steps: benches whose figures rest on a decision take steps of at most
0.2 ns (about 20 wall seconds a simulated microsecond of the whole channel); the cal
bench is 30 seeds of about 2.5 us, the channel bench 22 to 27 us at each corner.
