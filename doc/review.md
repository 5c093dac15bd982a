# Review table

Each design-review finding with the run or test that guards it, its current figure and
its status. R1 to R6 are the first review's findings (before any circuit existed); C1 and
C2 are the second review's cases (`doc/design_review.rst`); R7 to R13 are the findings
of the review of the first cut. Figures are from the run named in the column, on the
channel with the extracted comparator core (the other blocks as schematics) unless the
column says schematic; the sign-off run is `make test` (`signoff run
signoff/channel.toml`), whose spec/table.md and values.csv hold every figure by corner.

| id | finding | guarding run or test | current figure (run, kind) | status |
|---|---|---|---|---|
| R1 | Kickback differs between calibration and operation | cal bench (`cal.cal_vs_op_mV <= 1.0`, own row; `offset_after_cal`, locked), 10 seeds at each corner; sampled inputs (the gates float on equal C_loc during evaluation) | see the README results (CI runs of 2026-12-23 08:20 (7508a8f) and 08:36 (e1b0ae1), equal figures, extracted) | cal_vs_op met; offset_after_cal met at all 30 seeds (0.00 to 1.25 mV) once the cal bench takes steps of at most 0.2 ns (`signoff sim signoff/channel.toml cal`, 2026-12-23 15:15, extracted; not yet a CI run) |
| R2 | The SAR truncates; the lower half of a sign-magnitude code runs backwards | trim bench (`trim.monotonic = 1`, `trim.dnl_lsb <= 0.5`, own rows; `half_lsb` printed); the sign unit ts makes every step one unit; the half unit on dip while cal | monotonic at every corner; half_lsb 0.79 to 0.88 (CI runs of 2026-12-23 08:20 (7508a8f) and 08:36 (e1b0ae1), equal figures, extracted) | monotonic met; the drawn half unit is above 0.5 LSB (offset_shorted on signoff/pending); logic bench residual check met (next line) |
| R2 (logic) | The search must round to within LSB/2 (plus the half unit's error) | logic bench (`logic.failures = 0`, locked row logic_bench): the RTL against a comparator and trim model with each corner's LSB, half unit and DNL, 906 seeded offsets across the span and past it, noise off; rails past the span | 0 failed of 301584 checks; largest \|residual\| 0.879 / 0.628 / 0.960 mV against 0.883 / 0.634 / 0.964 at tt / slow_cold / fast_hot figures (`signoff sim signoff/channel.toml logic --corner tt`, commit 73d6d18, model) | met |
| R3 | Trim gain spreads over corners | trim bench (`trim.lsb_mV <= 1.3`, own row; spans locked) | LSB 0.72 / 1.09 / 1.22 mV at slow_cold / tt / fast_hot; spans >= 44.8 mV (CI runs of 2026-12-23 08:20 (7508a8f) and 08:36 (e1b0ae1), equal figures, extracted) | met |
| R4 | Column levels ignore body effect and the select | levels bench (doc/levels.md), sink bench (`sink_compliance`, locked), channel bench col_reset_V and col_min_V | compliance margin 143 mV at slow_cold; col_min 0.43 V at slow_cold (CI runs of 2026-12-23 08:20 (7508a8f) and 08:36 (e1b0ae1), equal figures) | met (model_agreement comes with the model) |
| R5 | A repeated decision at tiny overdrive can glitch out and reset the pixel | delay bench (`delay.q_glitch_pct <= 10`, own row), channel bench (`channel.short_pulses = 0`, own row); output-latch inverters trip at 0.56 to 0.67 vdd | q_glitch 0.46 to 0.80 %; short_pulses 0 (CI runs of 2026-12-23 08:20 (7508a8f) and 08:36 (e1b0ae1), equal figures, extracted) | met |
| R6 | Run length and CI time were not budgeted | transients stop at their figure; cal bench one calibration and short approaches (about 5 us a seed); README bench cost table (tools/bench_cost.py) | 58.5 run-minutes in all, 10.4 minutes of CI on 8 cores (CI run of 2026-12-23 08:36 (e1b0ae1), README table); 61.9 in the clean-clone run of 4eb9a0b | open: at the 60 run-minute budget, over it in one of two runs |
| C1 | The half-LSB load's node decides whether the SAR rounds | cal bench `cal.offset_shorted_mV <= 1.15` (own row), 10 seeds at each corner | see the README results (CI runs of 2026-12-23 08:20 (7508a8f) and 08:36 (e1b0ae1), equal figures, extracted) | open (signoff/pending): the drawn half unit is 0.8 LSB |
| C2 | The 50 mV allowance made the tail row easier than use | tail bench `tail.sat_margin_vth_mV >= 0` at slow_cold (own row); Vdsat from a bench replica of a tail finger | 28.6 mV at vth, 108 mV at the follower's lowest output (CI runs of 2026-12-23 08:20 (7508a8f) and 08:36 (e1b0ae1), equal figures, extracted) | met |
| R7 | A slow decision is lost, not late | delay bench (`clk_to_out`, locked; `delay.clk_to_out_1mV_ns <= 8`, own row), codes 0, 64, 127, previous decision opposite, each code's offset found with the timed edge; comparator.toml runs the same on the core alone | clk_to_out 3.26 / 3.41 / 3.66 ns, at 1 mV 3.46 / 3.83 / 3.78 ns at tt / slow_cold / fast_hot (CI runs of 2026-12-23 08:20 (7508a8f) and 08:36 (e1b0ae1), equal figures, extracted) | met |
| R8 | Power is set by switched capacitance | power bench (`power`, locked), prints switched_charge_fC and switched_cap_fF | 31.9 uW at tt, 158 fF switched a cycle (CI runs of 2026-12-23 08:20 (7508a8f) and 08:36 (e1b0ae1), equal figures, extracted) | met (0.1 uW to spare) |
| R9 | The input network carries each kick into the next decision | cal bench `cal.cal_vs_op_mV <= 1.0` at every corner and seed; sampled inputs and the tail-node reset | see the README results (CI runs of 2026-12-23 08:20 (7508a8f) and 08:36 (e1b0ae1), equal figures, extracted) | met |
| R10 | The trim step is too large, corner-dependent and not monotonic at mid code | trim bench (`trim.lsb_mV`, `trim.monotonic`, `trim.dnl_lsb`, own rows; spans locked) at every corner; doc/crossings.md at eight more corners | DNL 0.48 / 0.46 / 0.45 LSB at tt / slow_cold / fast_hot (CI runs of 2026-12-23 08:20 (7508a8f) and 08:36 (e1b0ae1), equal figures, extracted); 0.62 at ff 1.98 V -40 C, LSB 1.38 mV at fs (doc/crossings.md, make crossings at e1b0ae1, extracted) | met at the three corners; two crossing corners on signoff/pending |
| R11 | Decision noise can defeat the majority vote | noise bench at every corner (stretch row `comparator_noise`): integration noise plus the sample's kT/C; the model's residual with noise comes with the model | 0.61 / 0.89 / 1.21 mV rms at slow_cold / tt / fast_hot, an estimate (CI runs of 2026-12-23 08:20 (7508a8f) and 08:36 (e1b0ae1), equal figures, extracted) | stretch row missed; the model is not built yet |
| R12 | A later pass of a multi-pass deck can run without the co-simulated cal line | cal and channel benches: one transient a run; their posts fail the run on a pixel out of reset during calibration, a lock at a rail, a missing crossing | one lock in 31 cycles at every run and corner (CI runs of 2026-12-23 08:20 (7508a8f) and 08:36 (e1b0ae1), equal figures) | met |
| R13 | The channel's latency is long and fixed | channel bench `latency_ns` (t_d of t_sat = Q/I + t_d over 1, 3, 10 nA) | 35.2 / 20.8 / 49.7 ns at tt / slow_cold / fast_hot (CI runs of 2026-12-23 08:20 (7508a8f) and 08:36 (e1b0ae1), equal figures, extracted; the first cut 64.6 at tt) | printed; the model carries it (next issue) |
