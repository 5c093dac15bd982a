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

All figures are **schematic** (no layout drawn yet), from the CI run of 2026-12-22 23:51 UTC (`make test` via `.ci/run` on a clean clone; `signoff run signoff/channel.toml`, last line SIGNOFF OPEN); spec/values.csv of
that run. Mismatch rows: 10 fixed seeds at tt.

| row (limit) | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|
| channel works: lock, then 1, 3, 10 nA in order (= 1) | 1 | 1 | 1 | met |
| crossing time at 10 nA (>= 1 us) | 1.776 us | 1.935 us | 1.477 us | met |
| crossing time at 3 / 1 nA (printed) | 5.80 / 17.28 us | 6.33 / 18.90 us | 4.80 / 14.22 us | printed |
| 1/t_sat nonlinearity over 1, 3, 10 nA (<= 3%) | 1.92% | 1.62% | 2.22% | met |
| calibration lock (<= 48 cycles) | 30 (6 of 10 seeds gave a value) | | | open |
| offset after calibration (<= 3 mV) | 2.5 to 3.5 mV (6 of 10 seeds) | | | open |
| R1 cal_vs_op (<= 1.0 mV, own row) | 1.6 to 2.1 mV (6 seeds) | | | open |
| C1 offset, inputs driven alike (<= 1.15 mV, own row) | 0.4 to 1.6 mV (6 seeds) | | | open |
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
locks in 30 clocks and gives one crossing for each of 1, 3 and 10 nA at all three
corners, 1/t_sat within 2.3% of its line, 10 nA above 1.4 us, the column sink's
compliance, the trim span and the comparator's tail saturation. What does not stand
yet, each on `signoff/pending` with its figure and reason: the offset after calibration
(kickback, review R1), clock-to-output, trim LSB and monotonicity, and power. The model,
the logic's bench, reset test and flow, the drawn comparator and the planted faults are
not built yet (also on the pending list). `doc/review.md` follows each review finding to
the run that guards it; `doc/failures.md` keeps each design failure with cause and fix.

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means
every failure is on the pending list, `signoff/pending`, which `make test` prints.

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
| aucal/ | measurement code of the benches' post scripts (crossing times, 1/t fit, offset at the deciding edge, lock cycles) |
| tests/ | pytest tests of the measurement code; tests/cases/ its own inputs |
| signoff/ | channel.toml (configuration), channel.limits.toml (the locked limits, a copy), pending |
| doc/ | review.md (review findings and their guarding runs), design_review.rst (second review's cases), failures.md, levels.md (DC levels and the step) |

## Bench cost (review R6)

Made by `python3 tools/bench_cost.py build/signoff/channel/spec` from the CI run of 2026-12-22 23:51 UTC (`make test` via `.ci/run` on a clean clone; `signoff run signoff/channel.toml`, last line SIGNOFF OPEN):
wall seconds of each run with up to eight ngspice runs side by side on the 8 cores (so
the figures include the sharing), and wall seconds per simulated microsecond for the
benches that write waveform records. The whole spec check took 917 s (about 15
minutes); `.ci/run` as a whole about 18 minutes. The slow_cold channel run (1 nA, about
19 us) is the critical path.

| bench | run | wall s | simulated us | wall s per simulated us |
|---|---|---|---|---|
| cal | tt_sample_1 | 394 | 15.1 | 26.2 |
| cal | tt_sample_10 | 305 | 13.1 | 23.3 |
| cal | tt_sample_2 | 392 | 14.9 | 26.3 |
| cal | tt_sample_3 | 379 | 14.4 | 26.4 |
| cal | tt_sample_4 | 400 | 15.4 | 25.9 |
| cal | tt_sample_5 | 383 | 15.0 | 25.6 |
| cal | tt_sample_6 | 363 | 15.1 | 24.0 |
| cal | tt_sample_7 | 344 | 15.0 | 22.9 |
| cal | tt_sample_8 | 352 | 15.9 | 22.1 |
| cal | tt_sample_9 | 347 | 14.8 | 23.4 |
| channel | fast_hot | 578 | 22.7 | 25.5 |
| channel | slow_cold | 755 | 29.3 | 25.8 |
| channel | tt | 675 | 27.0 | 25.0 |
| delay | fast_hot | 153 | - | - |
| delay | slow_cold | 151 | - | - |
| delay | tt | 156 | - | - |
| noise | fast_hot | 4 | - | - |
| noise | slow_cold | 4 | - | - |
| noise | tt | 4 | - | - |
| power | tt | 46 | - | - |
| sink | fast_hot | 1 | - | - |
| sink | slow_cold | 1 | - | - |
| sink | tt | 1 | - | - |
| tail | slow_cold | 6 | - | - |
| trim | fast_hot | 171 | - | - |
| trim | slow_cold | 175 | - | - |
| trim | tt | 173 | - | - |
