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

RESULTS_TABLE

What stands: the whole channel (transistors, with its calibration logic co-simulated)
locks in 30 clocks and gives one crossing for each of 1, 3 and 10 nA at all three
corners, 1/t_sat within 1.5% of its line, 10 nA above 1.4 us, the column sink's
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

BENCH_TABLE
