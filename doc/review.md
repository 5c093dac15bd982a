# Review table

Each design-review finding with the run or test that guards it, its current figure and
its status. R1 to R6 are the first review's findings (before any circuit existed); C1 and
C2 are the second review's cases (`doc/design_review.rst`); R7 to R13 are the findings
of the review of the first cut. Figures are schematic, from
the run named in the column; the sign-off run is `make test` (`signoff run
signoff/channel.toml`), whose spec/table.md and values.csv hold every figure by corner.

| id | finding | guarding run or test | current figure (run, kind) | status |
|---|---|---|---|---|
| R1 | Kickback differs between calibration and operation | cal bench (`cal.cal_vs_op_mV <= 1.0`, own row; `offset_after_cal`, locked), 10 seeds at each of tt, slow_cold and fast_hot; one calibration a run, the offset in operation and with the inputs driven alike in the same transient | cal_vs_op 1.50 to 2.58 mV, offset after calibration 1.13 to 5.74 mV over the 30 seeds (CI run of 2026-12-23 04:07, schematic); first cut 36.9 and 66.9 mV (cal, tt, nominal) | open: on signoff/pending; operation reads lower than calibration at every seed, the input network's memory (R9) |
| R2 | The SAR truncates; the lower half of a sign-magnitude code runs backwards | trim bench (`trim.monotonic = 1`, own row); half-LSB load on the col-side node; ones' complement in the comparator; logic bench residual check (not built yet) | monotonic 1 at slow_cold, 0 at tt and fast_hot (63 to 64 step -0.4 and -1.0 mV) (trim; CI run of 2026-12-23 04:07, schematic) | open: on signoff/pending; the centre step's cause is not found yet |
| R3 | Trim gain spreads over corners | trim bench (`trim.lsb_mV <= 1.3`, own row; spans locked); delay bench at codes 0, 64, 127 | LSB 1.64 / 2.33 / 2.74 mV at slow_cold / tt / fast_hot (spread 1.67:1, under 2:1); spans >= 97.8 mV (trim; CI run of 2026-12-23 04:07, schematic) | open: LSB on signoff/pending (the unit step of two minimum switches is too large for the node); spans met |
| R4 | Column levels ignore body effect and the select | levels bench (doc/levels.md, three corners and four crossings), sink bench (`sink_compliance`, locked), channel bench col_reset_V and col_min_V | step 0.4 V; compliance margin 143 mV at slow_cold; col_min 0.42 V at slow_cold against the 0.38 V allowed (channel; CI run of 2026-12-23 04:07, schematic) | met (model_agreement comes with the model) |
| R5 | A repeated decision at tiny overdrive can glitch out and reset the pixel | delay bench (`delay.q_glitch_pct <= 10`, own row), channel bench (`channel.short_pulses = 0`, own row) | q_glitch 0.34 to 1.13 % over the corners; short_pulses 0 at all three corners (delay, channel; CI run of 2026-12-23 04:07, schematic) | met on the schematic |
| R6 | Run length and CI time were not budgeted | transients stop at the crossing (capped at 1.5x the bench's own estimate); the cal bench approaches in steps and ramps at 0.08 mV a clock only over the last few mV (about 5 us a seed, first cut 15 us); README bench cost table (tools/bench_cost.py, with per-bench sums) | 103.6 run-minutes in 47 runs, about 22 wall s per simulated us with 8 runs side by side; the spec check about 14 minutes on 8 cores (CI run of 2026-12-23 04:07, README table) | open: within the 30-minute aim on 8 cores, over the 60 run-minute budget; the lighter comparator of the next issue cuts the cost of every simulated us |
| C1 | The half-LSB load's node decides whether the SAR rounds | cal bench `cal.offset_shorted_mV <= 1.15` (own row), 10 seeds at each corner; logic bench residual (not built yet) | 0.40 to 3.31 mV over the 30 seeds (CI run of 2026-12-23 04:07, schematic) | open: on signoff/pending |
| C2 | The 50 mV allowance made the tail row easier than use | tail bench `tail.sat_margin_vth_mV >= 0` at slow_cold (own row) beside the locked `sat_margin_mV` | 42.9 mV at vth, 51.6 mV at the follower's lowest output (tail, slow_cold; CI run of 2026-12-23 04:07, schematic) | met |
| R7 | A slow decision is lost, not late | delay bench (`clk_to_out`, locked); `delay.clk_to_out_1mV_ns <= 8` (own row) comes with the comparator redesign | clk_to_out 6.19 / 7.34 / 9.23 ns at slow_cold / tt / fast_hot (CI run of 2026-12-23 04:07, schematic); the cal bench saw a decision at a fraction of a mV take 9.1 ns at fast_hot (doc/failures.md) | open: clk_to_out on signoff/pending; the 1 mV row is not written yet (next issue) |
| R8 | Power is set by switched capacitance | power bench (`power`, locked); the switched charge per cycle comes with the comparator redesign | 47.7 uW at tt (CI run of 2026-12-23 04:07, schematic) | open: on signoff/pending (next issue) |
| R9 | The input network carries each kick into the next decision | cal bench `cal.cal_vs_op_mV <= 1.0` at every corner and seed (own row) | 1.50 to 2.58 mV over the 30 seeds (CI run of 2026-12-23 04:07, schematic) | open: on signoff/pending (next issue: sampled inputs or a short input time constant) |
| R10 | The trim step is too large, corner-dependent and not monotonic at mid code | trim bench (`trim.lsb_mV <= 1.3`, `trim.monotonic = 1`, own rows; spans locked) at every corner; `trim.dnl_lsb <= 0.5` comes with the redesign | LSB 1.64 / 2.33 / 2.74 mV, monotonic 1 / 0 / 0 at slow_cold / tt / fast_hot (CI run of 2026-12-23 04:07, schematic) | open: on signoff/pending (next issue) |
| R11 | Decision noise can defeat the majority vote | noise bench at every corner (stretch row `comparator_noise`); the model's residual with noise comes with the model | 0.45 / 0.59 / 0.80 mV rms at slow_cold / tt / fast_hot, an estimate from .noise (CI run of 2026-12-23 04:07, schematic) | open: stretch row missed at tt and fast_hot; the model is not built yet |
| R12 | A later pass of a multi-pass deck can run without the co-simulated cal line | cal and channel benches: one transient a run; their post scripts fail the run when the pixel was not held in reset during calibration, and print the trim code; the channel post also fails a lock at code 0 or 127, a missing crossing, integrations out of the bench's order (v(iph)) and a current step outside the pixel's reset | cal: pixel held in reset and a value at all 30 seeds, codes 60 to 69 (CI run of 2026-12-23 04:07, schematic); channel: one lock in 31 cycles at code 64 and three crossings at tt, slow_cold and fast_hot (`signoff sim ... channel --corner C`, 2026-12-23, schematic) | met on the schematic: both benches are one transient |
| R13 | The channel's latency is long and fixed | channel bench `latency_ns`: t_d of the least-squares fit t_sat = Q/I + t_d over 1, 3 and 10 nA (printed, no row); the model's t_d (not built yet) | 64.6 / 44.2 / 61.6 ns at tt / slow_cold / fast_hot (`signoff sim ... channel --corner C`, 2026-12-23, schematic) | open: printed; the model and R9's short input time constant come with the next issues |
