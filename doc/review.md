# Review table

Each design-review finding with the run or test that guards it, its current figure and
its status. R1 to R6 are the first review's findings (before any circuit existed); C1 and
C2 are the second review's cases (`doc/design_review.rst`); R7 to R13 are the findings
of the review of the first cut; R14 to R18 those of the review of the drawn comparator;
R19 to R21 those of the review of the built specification, and R22 to R26 those of the
review of the column plan, none of them built yet.
Unless a line says otherwise, figures are from "CI e56c77a", the clean-clone CI run of e56c77a (2026-12-24 00:12 UTC, `.ci/run` with an empty HOME): the sign-off run `make test`
(`signoff run signoff/channel.toml` and `signoff/comparator.toml`), on the channel with
the extracted comparator core and the other blocks as schematics; its spec/table.md and
values.csv hold every figure by corner. Ranges over mismatch seeds are the least to the
greatest of 10 fixed seeds at each corner.

| id | finding | guarding run or test | current figure (run, kind) | status |
|---|---|---|---|---|
| R1 | Kickback differs between calibration and operation | cal bench (`cal.cal_vs_op_mV <= 1.0`, own row; `offset_after_cal`, locked), 10 seeds at each corner, steps of at most 0.2 ns; sampled inputs (the gates float on equal C_loc during evaluation) | cal_vs_op 0.02 to 0.46 / 0.00 to 0.32 / 0.00 to 0.21 mV and offset after calibration 0.04 to 0.97 / 0.04 to 0.87 / 0.07 to 1.33 mV at tt / slow_cold / fast_hot (CI e56c77a, extracted) | met |
| R2 | The SAR truncates; the lower half of a sign-magnitude code runs backwards | trim bench (`trim.monotonic = 1`, `trim.dnl_lsb <= 0.5`, own rows; `half_lsb` printed); the sign unit ts makes every step one unit; the half unit on dip while cal | monotonic at every corner; half_lsb 0.80 / 0.92 / 0.76 (CI e56c77a, extracted) | monotonic met; the drawn half unit is above 0.5 LSB (offset_shorted on signoff/pending) |
| R2 (logic) | The search must round to within LSB/2 (plus the half unit's error) | logic bench (`logic.failures = 0`, locked row logic_bench): the RTL against a comparator and trim model with each corner's LSB, half unit and DNL, 906 seeded offsets across the span and past it, noise off; rails past the span | 0 failed checks (CI e56c77a, model); 0 of 301584, largest \|residual\| 0.879 / 0.628 / 0.960 mV against 0.883 / 0.634 / 0.964 at tt / slow_cold / fast_hot figures (`signoff sim signoff/channel.toml logic --corner tt`, commit 73d6d18, model) | met |
| R3 | Trim gain spreads over corners | trim bench (`trim.lsb_mV <= 1.3`, own row; spans locked) | LSB 1.04 / 0.71 / 1.25 mV; spans >= 44.3 mV (CI e56c77a, extracted) | met at the three corners; 1.307 mV at fs 1.8 V 27 C (crossings_trim on signoff/pending) |
| R4 | Column levels ignore body effect and the select | levels bench (doc/levels.md), sink bench (`sink_compliance`, locked), channel bench col_reset_V and col_min_V; the model takes the charge between the measured pd levels (model bench: C(V) from a pd ramp, v_release after the reset's kick, v_cross from col(pd)), `model_agreement` (locked); own row `pixel_charge_margin`: the model's 10 nA crossing >= 1.3 us at fast_hot, the budget C_add was sized for (planted fault cadd_half) | compliance margin 143 mV at slow_cold (CI e56c77a); model t_sat at 10 nA 1.712 / 1.953 / 1.472 us, Q_cross 16.96 / 19.34 / 14.61 fC (make model at 6c04bfe, model from block simulations with the extracted comparator) | met |
| R5 | A repeated decision at tiny overdrive can glitch out and reset the pixel | delay bench (`delay.q_glitch_pct <= 10`, own row), channel bench (`channel.short_pulses = 0`, own row); output-latch inverters trip at 0.56 to 0.67 vdd | q_glitch 0.73 / 0.94 / 0.76 %; short_pulses 0 (CI e56c77a, extracted) | met |
| R6 | Run length and CI time were not budgeted | transients stop at their figure; cal bench one calibration, short approaches, and the offset before calibration only outside the sign-off (make corners); README bench-cost table (tools/bench_cost.py) | 81.5 run-minutes in all, 66.6 for the closure, 12.9 for the model bench and its fault; `.ci/run` took 14.6 minutes on 8 cores (clean-clone CI run of 7acd66a, README bench-cost table); the closure summed 75.9 in the run of e56c77a | met: within 80 (closure) and 90 (all); the machine's speed moves a sum by up to 14 % from run to run |
| C1 | The half-LSB load's node decides whether the SAR rounds | cal bench `cal.offset_shorted_mV <= 1.15` (own row), 10 seeds at each corner | 0.23 to 1.44 / 0.02 to 0.94 / 0.07 to 1.37 mV, 3 of 30 seeds above (CI e56c77a, extracted) | open (signoff/pending): the drawn half unit is 0.76 to 0.92 LSB |
| C2 | The 50 mV allowance made the tail row easier than use | tail bench `tail.sat_margin_vth_mV >= 0` at slow_cold (own row); Vdsat from a bench replica of a tail finger | 53.8 mV at vth and 53.7 mV at the follower's lowest output, both the dip as the tail switch closes (CI e56c77a, extracted) | met |
| R7 | A slow decision is lost, not late | delay bench (`clk_to_out`, locked; `delay.clk_to_out_1mV_ns <= 8`, own row), codes 0, 64, 127, previous decision opposite, each code's offset found with the timed edge; comparator.toml runs the same on the core alone | clk_to_out 3.18 / 3.27 / 3.55 ns, at 1 mV 3.43 / 3.77 / 3.67 ns; the core alone 3.18 / 3.27 / 3.55 ns, SIGNOFF PASS (CI e56c77a, extracted) | met |
| R8 | Power is set by switched capacitance | power bench (`power`, locked, 10 seeds at tt), prints switched_charge_fC, switched_cap_fF and where the charge goes | 29.25 to 30.04 uW; 268 fC a cycle at the worst seed (code 53): integration nodes 123, tail node 50, outputs 26, clock lines 57, output latch 14 (CI e56c77a, extracted) | met |
| R9 | The input network carries each kick into the next decision | cal bench `cal.cal_vs_op_mV <= 1.0` at every corner and seed; sampled inputs and the tail-node reset | as R1 | met |
| R10 | The trim step is too large, corner-dependent and not monotonic at mid code | trim bench (`trim.lsb_mV`, `trim.monotonic`, `trim.dnl_lsb`, own rows; spans locked) at every corner, reltol 1e-4; doc/crossings.md at eight more corners | DNL 0.44 / 0.40 / 0.48 LSB (CI e56c77a, extracted); fs 1.8 V 27 C LSB 1.307 mV, DNL 0.522, the seven other crossing corners met (doc/crossings.md, make crossings at 2e514c9, extracted) | met at the three corners; crossing corners on signoff/pending after three attempts (doc/failures.md) |
| R11 | Decision noise can defeat the majority vote | noise bench at every corner (stretch row `comparator_noise`); model bench own row `residual_with_noise` (<= 3 mV at every corner): p99 of the offset after 20000 simulated calibrations, the RTL's search with the comparator's noise estimate drawn for each of the three decisions a bit, on the trim transfer, half unit and DNL measured at the corner | noise 0.93 / 0.68 / 1.26 mV rms, an estimate (CI e56c77a, extracted); residual p99 2.15 / 1.52 / 2.69 mV with noise, 1.15 / 0.81 / 1.37 mV without; the half unit is 1.12 / 1.16 / 1.10 of the mean LSB, so the noiseless residual sits on one side of zero (make model at 6c04bfe, model) | residual row met; the stretch noise row missed after three recorded attempts (doc/failures.md) |
| R12 | A later pass of a multi-pass deck can run without the co-simulated cal line | cal and channel benches: one transient a run; their posts fail the run on a pixel out of reset during calibration, a lock at a rail, a missing crossing | one lock in 31 cycles at every run and corner (CI e56c77a) | met |
| R13 | The channel's latency is long and fixed | channel bench `latency_ns`; the model carries the latency and the clock's quantisation from block figures (model bench: t_start after the last rising edge, t_d from the pin's edge to out at 0.7 mV) and is held to the transistor channel at 3 nA (`model_agreement`, locked) | latency_ns 15.96 / 16.15 / 31.23 ns (CI e56c77a, extracted); t_d 2.82 / 3.29 / 2.94 ns, t_start 10.65 / 10.82 / 10.57 ns; model against the channel at 3 nA 0.001 / 0.31 / 0.41 % (make model at 6c04bfe) | met |
| R14 | The channel bench decided with 1 ns time steps | channel, cal and power benches with steps of at most 0.2 ns; trim at 0.2 ns and reltol 1e-4, delay at 0.1 ns; the channel post prints col - vth at each crossing's deciding edge and the edge before; own row `offset_in_use` (<= 3 mV) on the 1 nA crossing at every corner | offset in use 0.36 / 0.20 / 0.16 mV; code 64 at every corner (CI e56c77a, extracted) | met |
| R15 | Calibration holds only at the temperature it was done at | model bench: `drift_code84_uV_per_K`, `drift_code44_uV_per_K`, `drift_mV_per_K` and `recal_step_K` at every corner (offsets at the held codes at two temperatures); the drift bench (benches/drift.sp, `make drift`, outside CI) holds codes 44, 64, 84 at -40, 27 and 85 C; the datasheet's rule: rst_n at every frame start | model 57.8 / 89.4 / 54.6 uV/K at code 84, recalibrate within 13.5 / 15.3 / 5.3 K (make model at 6c04bfe, model); transistors 66.6 / 81.0 / 60.2 uV/K at code 84, -72.7 / -86.9 / -65.6 at code 44, 8 to 11 mV from -40 to 85 C (make drift at aaa20d3, extracted, doc/drift.md) | guarded by the recalibration rule (doc/datasheet.md); the drift itself is the design's, not a row |
| R16 | A shared threshold line brings back offset that calibration cannot see | `make threshold_line` (outside CI): the cal bench with its threshold source at 10, 40 and 160 kohm, 6 seeds at each corner; doc/threshold_line.md; the datasheet states the allowed source resistance x channels | worst offset after calibration 1.33 / 1.81 / 3.73 mV at 10 / 40 / 160 kohm (make threshold_line at aaa20d3, extracted) | met with the datasheet's limit: source resistance x channels on the line <= 40 kohm |
| R17 | The power row was met at one trim code only | power bench, 10 seeds at tt (locked); charge bench (`signoff sim signoff/channel.toml charge`) at codes 0, 64 and 127 | 29.25 to 30.04 uW, worst seed at code 53 (CI e56c77a, extracted); charge bench: comparator 216 / 189 / 216 fC a cycle and channel 31.56 / 29.05 / 31.56 uW at codes 0 / 64 / 127 (`signoff sim`, tt, extracted, at 2e514c9) | met: worst seed 0.36 uW under the 30.4 uW margin |
| R18 | The input pair was mirrored, not common-centroid | layout/comparator.py interleaves the pair (A B B A B A A B) with a dummy at each end, computes each device's finger centroid from the drawn gates and stops when they differ; `make layout` prints them; tests/test_layout_pair.py; comparator.toml DRC, LVS | XM1 and XM2 at x = 0.000 um, y = 1.000 um (8 fingers each); DRC clean, LVS match, SIGNOFF PASS (CI e56c77a, drawn and extracted) | met |
| issue 24 | No power-up wait before rst_n's release | `make powerup`, outside CI | 9 of 10 seeds at the settled code after 10 us; seed 9 one off, split votes (af53199, tt, extracted) | datasheet rule; seed 9 pending |
| R19 | The residual holds at p99 only, and sits on one side | planned: half unit row (trim bench), offset_shorted at every seed, model's residual p99.9 own row with the 1e-4 tail, logic bench with the final phase | not built | open (signoff/pending: residual_tail) |
| R20 | A frame restart makes out pulses and caps exposure at a frame | planned: channel bench with no out pulse while done = 0, logic bench's recalibration mode, datasheet rule | not built; the datasheet's out row says out is valid only while done = 1 | open (signoff/pending: out_qualified, recalibration) |
| R21 | The LSB row judges the mean step, not the step where dies land | planned: local step over codes 44 to 84 printed by the trim bench at every corner, the p99.9 row | not built | open (signoff/pending: residual_tail) |
| R22 to R26 | The column plan: sample memory, round-locked intervals, one threshold for 16 followers, counter size, single-row mode | planned: column bench, model comparison, PRNU, logic bench's saturation and mode change (shared architecture, the column) | not built | open (signoff/pending: column) |
