# Review table

Each design-review finding with the run or test that guards it, its current figure and
its status. R1 to R6 are the first review's findings (before any circuit existed); C1 and
C2 are the second review's cases (`doc/design_review.rst`); R7 to R13 are the findings
of the review of the first cut. Figures are schematic, from
the run named in the column; the sign-off run is `make test` (`signoff run
signoff/channel.toml`), whose spec/table.md and values.csv hold every figure by corner.

| id | finding | guarding run or test | current figure (run, kind) | status |
|---|---|---|---|---|
| R1 | Kickback differs between calibration and operation | cal bench (`cal.cal_vs_op_mV <= 1.0`, own row; `offset_after_cal`, locked), 10 seeds at tt | cal_vs_op 1.6 to 2.1 mV, offset after calibration 2.5 to 3.5 mV over the seeds that gave a value (CI run of 2026-12-22 23:51, schematic); first cut 36.9 and 66.9 mV (cal, tt, nominal) | open: on signoff/pending; input TGs at L = 4 and clkb kick dummies cut it 20-fold, the evaluation-phase kick remains (doc/failures.md) |
| R2 | The SAR truncates; the lower half of a sign-magnitude code runs backwards | trim bench (`trim.monotonic = 1`, own row); half-LSB load on the col-side node; ones' complement in the comparator; logic bench residual check (not built yet) | monotonic 1 at slow_cold, 0 at tt and fast_hot (63 to 64 step -0.4 and -1.0 mV) (trim, schematic) | open: on signoff/pending; the centre step's cause is not found yet |
| R3 | Trim gain spreads over corners | trim bench (`trim.lsb_mV <= 1.3`, own row; spans locked); delay bench at codes 0, 64, 127 | LSB 1.64 / 2.33 / 2.74 mV at slow_cold / tt / fast_hot (spread 1.67:1, under 2:1); spans >= 97.8 mV (trim, schematic) | open: LSB on signoff/pending (the unit step of two minimum switches is too large for the node); spans met |
| R4 | Column levels ignore body effect and the select | levels bench (doc/levels.md, three corners and four crossings), sink bench (`sink_compliance`, locked), channel bench col_reset_V and col_min_V | step 0.4 V; compliance margin 143 mV at slow_cold; col_min 0.42 V at slow_cold against the 0.38 V allowed (channel, schematic) | met (model_agreement comes with the model) |
| R5 | A repeated decision at tiny overdrive can glitch out and reset the pixel | delay bench (`delay.q_glitch_pct <= 10`, own row), channel bench (`channel.short_pulses = 0`, own row) | q_glitch 0.34 to 1.13 % over the corners; short_pulses 0 at all three corners (delay, channel, schematic; CI run of 2026-12-22 23:51) | met on the schematic |
| R6 | Run length and CI time were not budgeted | transients stop at the crossing (capped at 1.5x the bench's own estimate); slow ramps only over the last 20 mV; README bench cost table (tools/bench_cost.py) | about 24 wall s per simulated us with 8 runs side by side; the spec check 917 s and .ci/run about 18 minutes on 8 cores (CI run of 2026-12-22 23:51, README table) | met: within the 30-minute aim |
| C1 | The half-LSB load's node decides whether the SAR rounds | cal bench `cal.offset_shorted_mV <= 1.15` (own row), 10 seeds; logic bench residual (not built yet) | 0.4 to 1.6 mV over the seeds that gave a value (cal, schematic) | open: on signoff/pending |
| C2 | The 50 mV allowance made the tail row easier than use | tail bench `tail.sat_margin_vth_mV >= 0` at slow_cold (own row) beside the locked `sat_margin_mV` | 42.9 mV at vth, 51.6 mV at the follower's lowest output (tail, slow_cold, schematic) | met |
