# Benches: method and figures

One section per ngspice deck in benches/: what it simulates, how each printed figure is
defined, and the circuit around the block under test. The decks carry a one-line title
and short labels; this file holds their method. The logic's Icarus benches
(benches/logic_tb.sv, benches/logic_reset_tb.sv) are described in doc/logic.md.

## cal (benches/cal.sp): offset before and after start-up calibration

The whole channel (transistors, calibration FSM in d_cosim), one mismatch sample and
**one** transient a run (review R12). Each stretch of the transient ends at a stop, a
read loop or an out edge. v(ph) marks the phases for the post script:

| v(ph) | phase |
|---|---|
| 0 | pixel held in reset by px_rst; col read once a clock until it settles (it moves less than 0.1 mV a clock; at most 50 reads), vth = it - step; reset release 95 ns later (95.2 ns after that read, mid clock-low), cal_en = 1: calibration, lock |
| 1 | in operation, through pixel and follower: 100 nA to vth + 150 mV (the last two reads give the column's fall per ampere), 20 nA to vth + 12 mV, then a coarse ramp of 1 mV a clock to the decision (the pixel resets itself) |
| 2 | the pixel restarts from reset: the same approach to 20 mV above the coarse decision (20 nA falls about 9 mV a clock, and the column lags by up to 6 mV more), then 1 mV a clock to 5 mV above it (the coarse decision lies up to 1 mV below the threshold) |
| 3 | fine ramp 0.1 mV a clock (review R6) to the decision and the end of its out pulse: offset_after |
| 4 | inputs driven alike: pixel deselected, col from a 10 kohm source like vth's, coarse ramp 1 mV a clock from about vth + 7 mV (the sink drops about 20 mV across the 10 kohm) |
| 5 | the source steps to 2.5 mV above the coarse decision; once out has cleared, a fine ramp of 0.1 mV a clock to one clock past the decision: offset_shorted |
| 6 | FSM reset again with cal_en = 0 (lock at mid code 64), inputs driven alike, col held at vth + 20 mV to three clocks past done (the inputs settle), then a coarse ramp of 2 mV a clock |
| 7 | the source steps to 4 mV above that decision; once out has cleared, a ramp of 0.25 mV a clock to one clock past the decision: offset_before |

Phases 6 and 7 run only with the deck's parameter cal_before = 1
(`signoff sim signoff/channel.toml cal --at cal_before=1`): the offset before calibration
is a characterisation figure, not a row, so the sign-off's cal runs end after phase 5
(about 14 % of a run: `signoff sim signoff/channel.toml cal --corner tt --samples 0`
with and without `--at cal_before=1`, the deck of 2e514c9, extracted: 64 s against 74 s).

Each slow stretch is long enough for the column to settle from the faster one before it
(the follower's and the input network's lag grow with the rate). Levels are read as the
comparator reads them, 0.3 ns before a rising clock edge, once a clock (mid level at
10.1 ns + k x 20 ns); logic levels are judged at vdd / 2, as the post script judges them.
The photocurrents for the ramps come from the column's fall at 100 nA.

The source ramps of phases 4 to 7 are a bench B-source whose start, rate and start time
are altered: ramp = start - rate (mV a clock) x (time - t0 in us), through 10 kohm like
vth's; 1 Tohm (off) before. Time steps are at most 0.2 ns: with the 1 ns default the
decisions near the threshold scattered over about 3 mV (doc/failures.md).

Around the channel: the control pins through 1 kohm drivers, rst_n and px_rst stepped by
the control block; bench probes for the step and the phase marker. The threshold's
source resistance is the parameter rth (10 kohm; `make threshold_line` runs 40 and
160 kohm, review R16).

The post script (`python3 -m aucal.posts cal`) prints offset_before_mV (with phases 6
and 7 only),
offset_after_mV, offset_shorted_mV, cal_vs_op_mV, lock_cycles, trim_code and the fine
ramps' rates. How it reads an offset from a ramp: README, "How the cal bench reads an
offset".

## channel (benches/channel.sp): calibration lock, then one crossing each at 10, 3 and 1 nA

The whole channel (transistors, calibration FSM in d_cosim) in **one** transient (R12):
the FSM in reset (cal holds the pixel in reset) until col has settled, vth = col - step,
release mid clock-low, one calibration; then integrations at 10, 3 and 1 nA, each ended
by out resetting the pixel (feedback, as in use); the current steps while rst_b is low.
The run ends with the 1 nA out pulse.

- Reset level: col read once a clock, 0.3 ns before a rising edge, until it moves less
  than 0.1 mV a clock (at most 50 reads); then vth, and the release 95 ns after the read
  (mid clock-low, as cal.sp: 89.8 ns -> 185 ns).
- Each integration: its start (rst_b high), the crossing (out high), the pixel in reset
  (rst_b low: the current steps there), the end of the out pulse (out low). The
  integration starts (rst_b high) within 3 clocks: out may still hold the last
  calibration decision at lock, and is not this integration's crossing.
- Caps by count: 50 reads, lock 1 us (after the release), 10 nA 1.5 x (45 fF x step/0.75
  / 10 nA), 3 and 1 nA 1.5 x the 10 nA lock-to-crossing time scaled, reset and pulse end
  3 clocks. The caps are estimates; tstop only bounds the sum of the caps.
- Steps of at most 0.2 ns: decisions near the threshold scatter at 1 ns (R14).

Around the channel:

- clock: 50 MHz, 200 ps edges, 100 ohm source;
- threshold: a 10 kohm source;
- bias reference: 1 uA with 100 Mohm of output resistance, from the supply;
- control pins from the array's drivers (1 kohm); rst_n stepped by the control block;
- photocurrent from pd to ground, v(iph) in nA (the junction's own current is in the
  pixel);
- out drives the array's readout: a gate and its wire.

One record, ch.txt, for the post script (`python3 -m aucal.posts channel`). What the post
script measures and when it fails the run: README, "How the channel bench runs".

## charge (benches/charge.sp): the comparator's switched charge a cycle and the channel's power at trim codes 0, 64, 127

The channel's blocks as after lock, without the FSM:

- the trim buses and cal (= 0) driven from bench levels through their line drivers
  (aucal_line, as the logic decodes them), as in benches/trim.sp;
- the clock buffer with its gated output (aucal_clkgate, cal low: the refresh clock held
  high); the clock 50 MHz, 200 ps edges, 100 ohm, held low from 125 ns;
- the pixel held in reset on its column sink, so col sits at its reset level, a step above
  vth (each clock decides col > vth, as in integration); the threshold col's reset
  level - step, through 10 kohm with C_vth;
- the comparator (its clk pin on the gated clock, as in the channel) and the output latch,
  with the NOR3 and 5 fF on q.

Each block has its own supply, all at vdd. Per code, one transient with steps of at most
0.2 ns: three clocks to settle, three clocks averaged (50 to 110 ns), then the clock held
low from 125 ns and the static current averaged over 140 to 160 ns.

| figure | definition |
|---|---|
| q_cmp_codeC_fC | comparator core supply, (clocked - static) current x 20 ns |
| q_channel_codeC_fC | all supplies, the same (core, clock buffer, lines, latch, rest) |
| channel_codeC_uW | all supplies' power in the clocked window, the 1 uA bias reference included: the channel's analog power at that code |

## delay (benches/delay.sp): clock-to-q of the comparator and output latch, and q glitches on repeated decisions

Around the comparator: inputs, bias, clock and lines as in benches/trim.sp (vth: 10 kohm
+ ~50 fF MIM; col: 25 kohm + ~50 fF MIM, a bench source like the follower's output
resistance; vbp from aucal_bias); cal = 0 (operation), trim buses as the logic decodes
them (aucal_line drivers); q loaded as in the channel, by a NOR3 input and a few fF of
wire.

Clock to q:

- **clk_to_out_ns**: from the clock pin (ckin, before aucal_clkbuf) crossing vdd/2 on its
  rising edge to q crossing vdd/2, at codes 0, 64 and 127, overdrive +/-10 mV about that
  code's own offset, previous decision opposite: one evaluation at the opposite
  overdrive, then col steps (during reset) and settles for 25 ns (the clock held low),
  then the timed edge. The edge at 5 ns decides at 10 mV the other way, col steps at
  20 ns, the timed edge is at 45 ns (25 ns: over 5 time constants of the col source with
  C_col and C_loc). q must start opposite and end as decided, or tq is not this edge's.
- **clk_to_out_1mV_ns**: the same at +/-1 mV (R7).
- Vos(code): a 10-step bisection over +/-250 mV of single decisions (at 5 ns from the
  operating point, 0.5 mV), then for each history a 5-step bisection over +/-2 mV
  (0.125 mV, an eighth of the 1 mV overdrive) of the timed edge itself, since the offset
  moves with the previous decision by up to ~2 mV. With `delay_edges_only` (the
  comparator configuration, 10 mV edges alone) 3 steps (0.5 mV, a twentieth of the
  overdrive).
- Printed per case: t_cCODE_pos_ns, t_cCODE_neg_ns (10 mV), t1mV_cCODE_pos_ns,
  t1mV_cCODE_neg_ns (1 mV); pos: q rises.

Glitches:

- **q_glitch_pct**: at code 64, the same decision repeated for 8 clocks at 0.1 mV and at
  10 uV overdrive of both signs (50 MHz clock); the largest excursion of q and of qb from
  the held level over clocks 5..8, in % of vdd.
- **offset_rep_c64_mV**: Vos for this, a bisection to 2.44 uV or finer on the eighth of
  eight decisions at 50 MHz, so the kick history is that of repeated clocks (it has
  settled to ~0.2% by then). The window runs from 0.5 mV below the lower to 0.5 mV above
  the higher of code 64's two timed-edge offsets (repeated decisions see one of those two
  histories); a result at the window's edge is searched again over +/-5 mV about the
  coarse offset (12 steps).
- Only cycles whose decision equals the previous one are glitch cycles (R5: q or qb moving
  while the decision stays); a decision that genuinely flips at 10 uV is not a glitch.
  Clocks 5..8 have their edges at 85, 105, 125 and 145 ns; a cycle counts when its
  decision (q 0.5 ns before the next edge) equals the previous one (q 0.2 ns before its
  own edge).
- **q_glitch_cycles** counts them; with none, q_glitch_pct is not printed (the row fails).

With `delay_edges_only` set (by signoff/comparator.toml) the deck runs the 10 mV edges
alone, for that configuration's one row.

## drift (benches/drift.sp): offset at held codes over temperature (review R15)

The trim bench's circuit (benches/trim.sp), no mismatch, steps of at most 0.2 ns, reltol
1e-4. The deck holds codes 44, 64 and 84 and sets the temperature itself (`option temp`)
to -40, 27 and 85 C; at each it reads vth = col reset - step from the operating point and
bisects the offset at each code over +/-128 mV (14 steps, 16 uV). Prints
vos_codeC_tT_mV, lsb_mid_tT_mV = (Vos(84) - Vos(44)) / 40, drift_codeC_uV_per_K (the
least-squares slope over the three temperatures) and shift_codeC_mV (85 C less -40 C).
No row uses it: `make drift` runs it at the corners' process and supply (doc/drift.md).

## levels (benches/levels.sp): DC sweep of pixel, select and column sink; the threshold step's margins

Parts of the deck:

- **A**: pixel in reset (rst_b low from the level above's NOR3), on its sink: col_reset_V.
- **B**: pixel with pd driven by a bench source (reset off), on its sink; pd swept from
  0 V up to vdd: col vs pd, the sink current vs col, C at pd (AC), follower output
  resistance at col (AC). The sweep's curves go to the run folder for doc/levels.png
  (aucal/levels.py plot).
- **C**: pixel released from reset with 10 nA from pd to vss (bench current source): the
  charge from reset release to the pd voltage where col = vth = col_reset - step.
- **D**: the pixel alone, col held at col_reset_V by a bench source (2 uA through the
  follower).
- **E**: reset from a discharged pd (1.0 V, below every corner's crossing).

gmin is 1e-15 S: the default 1e-12 S sits across every junction (~1 pA at pd), an
artefact that would swamp the real fA leakage at 27 C.

Figures (schematic):

| figure | definition (part) |
|---|---|
| col_reset_V | col of the pixel in reset (A) |
| compliance_V | col where the sink current has fallen 1% below its value at col_reset_V (B) |
| sel_vds_reset_mV | the select's drain-source drop with the pixel in reset (A): triode if a few mV |
| margin_mV | (col_reset_V - step - 50 mV) - compliance_V |
| gain_sf | dcol/dpd over the first 50 mV below reset (B) |
| gain_mid | dcol/dpd over +/-25 mV of col around col_reset - step/2 (B) |
| col_slow_mV | pd drop needed for the first 20 mV of col drop, less 20 mV / gain_mid (B) |
| pd_cross_V | pd where col = col_reset - step (B) |
| dark_fA | net leakage discharging pd at pd_cross_V, reset off (junction, reset PMOS) |
| C_pd_fF | small-signal C at pd with pd at vdd, reset off, follower running (B, 100 kHz) |
| q_cross_fC | charge from reset release (rst_b at vdd/2) to pd = pd_cross_V, at 10 nA (C) |
| c_avg_fF | q_cross / (pd just after release - pd_cross_V) (C) |
| t_10nA_us, t_1nA_us | q_cross over 10 nA and 1 nA (leakage is fA: negligible) |
| rout_col_kohm | follower + sink output resistance at col with pd at reset level (B, 1 kHz) |
| t_reset_ns | rst_b falling to pd within 1 mV of vdd, from pd = 1.0 V (E); the reset must fit in the ~20 ns that out holds rst_b low |
| c_col_px_fF | C that one pixel (selected, pd at vdd) adds at col (D, 100 kHz) |

## model (aucal/modelbench.py, a command bench): the model's parameters, its figures, and the transistor channel at 3 nA

One run a corner, `cell = "comparator"`: $SIGNOFF_NETLIST holds the extracted core; the
pixel, colsink and output latch are included as schematics from cells/, as in every other
bench. The script composes each deck below with the corner's header and runs it in the
run folder, one at a time, one thread each; a deck that fails or a figure that is missing
fails the run. Benches share no results: every parameter of the model comes from these
decks, at this corner. The model is aucal/model.py (its docstrings hold the equations).

Decks, in the order they run:
- **model_pixel.sp** (gmin 1e-15 S, as the levels bench): the pixel in reset on its sink
  gives col_reset and vth = col_reset - step; with pd forced by a source, reset off and no
  photocurrent, a DC sweep from 0 to vdd + 60 mV gives col(pd) (the crossing level
  v_cross where col = vth, and the follower's gain there) and the current the source
  supplies (the leakage at pd, positive where it discharges pd like the photocurrent); a
  ramp of pd from vdd + 50 mV down to 0.3 V at 0.8 V/us gives C(V) = -I / (dV/dt),
  averaged in 10 mV bins; a reset release through the NOR3 with no photocurrent gives
  v_release, pd 10 ns after rst_b rises (the reset device's gate kick lifts it above vdd).
- **model_latency.sp**: the clock gate, the comparator at mid code and the output latch
  with out's loads, as in the channel. The column steps to 1 mV below the threshold just
  after an evaluating edge; the first decision after it gives t_d, the pin's rising edge
  to out's rise, with its overdrive read 0.3 ns before the edge (C_loc's memory of the
  step leaves it at 0.6 to 0.8 mV). A NOR3 on the cal line alone, cal falling 0.25 ns
  after a falling clock edge with a 200 ps edge (the FSM's d_cosim delay and bridge),
  gives t_start, the integration's start after the last rising edge.
- **noise.sp**: the comparator's input-referred noise, an estimate from .noise (as the
  noise bench).
- **model_trim.sp** (steps of 0.2 ns, reltol 1e-4, as the trim bench): offsets found by
  bisection at codes 64, 127, 0, 63, 65, 84 and 44 and with the half unit on at code 64,
  at the corner's temperature; then, after `option temp`, at codes 64, 84 and 44 at a
  second temperature (27 C, or 85 C at tt). Each window is centred on the offsets found
  so far; a result at a window's edge repeats the search over +/-128 mV.
- **model_clockless.sp** (gmin 1e-15 S): pixel, follower, sink and C_col, no clock, no
  comparator: the time from rst_b's rise to col = vth at 1 pA, 10 pA, 100 pA, 1 nA, 3 nA
  and 10 nA (steps of at most 1/2000 of the run).
- **model_ref.sp**: the transistor channel as the channel bench runs it (steps of at most
  0.2 ns, one transient, R12): the column's reset level, vth, calibration, then one
  integration at 3 nA from lock to out's rise.

The model at each current: t_cross = integral from v_cross to v_release of C(V) /
(I + i_leak(V)) dV; t_sat = the first rising edge at or after t_start + t_cross, minus
t_start, plus t_d. Printed:
- `tsat_error_3nA_pct` (locked row model_agreement): |model - transistors| / transistors
  at 3 nA, the transistors' t_sat from model_ref.sp (rst_b's rise to out's rise).
- `range_error_pct` (stretch row model_range, at tt): the largest error from 1 pA to
  10 nA; below the currents a clocked transient can reach, the reference is the clockless
  transient's crossing time with the comparator's latency and the clock's quantisation
  from the block figures above (t_start, t_d); at 3 nA both references count.
  `error_<I>_pct` each current; model_curve.csv holds the curve.
- `t_cross_10nA_us` (own row pixel_charge_margin at fast_hot, R4): the model's t_sat at
  10 nA.
- Parameters: q_cross_fC, c_release_fF, c_cross_fF, v_release_V, v_cross_V, col_reset_V,
  gain_cross, i_leak_cross_fA, t_d_ns, t_start_ns.
- `noise_<term>_<I>_pct` at 1 pA, 1 nA and 10 nA: the relative rms noise of t_sat from
  reset kT/C, photon shot, dark (leakage) shot noise, the comparator (its .noise estimate
  at the column, referred to pd by the follower's gain) and quantisation, and their total.
- `residual_p99_mV` (own row residual_with_noise, R11): the p99 of |offset after
  calibration| over 20000 simulated calibrations (seed 1) of dies whose offset is uniform
  within the trim's reach less 2 LSB: the RTL's search, three decisions a bit with the
  comparator's noise estimate drawn for each, on the trim transfer through the measured
  codes, the half unit as measured, and a step error at the unmeasured major carries
  (31 -> 32, 95 -> 96) equal to the larger measured one (63 -> 64, 64 -> 65);
  `residual_p99_noiseless_mV` the same without noise.
- Drift (R15): a die calibrated to code c keeps its intrinsic offset (threshold mismatch,
  taken as independent of temperature), so its calibrated offset drifts as the offset at
  the held code, measured at codes 44 and 84 at both temperatures (the trim is not linear
  about mid: 1.29 mV a unit there against 1.04 mV mean at tt): `drift_code84_uV_per_K`,
  `drift_code44_uV_per_K` (20 units either side of mid), `drift_mV_per_K` the larger,
  `recal_step_K` = (3 mV - residual_p99) / drift_mV_per_K.

## noise (benches/noise.sp): input-referred noise of the comparator, an estimate from .noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
noise of this clocked circuit is estimated in passes:

1. **op**: the column reset level; vth = col_reset - step, both inputs at vth, code 64.
2. **transient** (50 MHz clock, col 1 mV below vth): the integration time T_int, from clkb
   falling through vdd/2 to the first comparator output reaching 0.1 vdd (the latch takes
   over; the noise that counts is integrated before that).
3. **.noise about a frozen integration-phase operating point**: clock held high (tail on),
   outputs held near 0 V through 1 kohm each (the integration phase: the cross PMOS
   conduct into outputs that have not risen yet; open, 1 Tohm, in pass 2), output
   v(outp,outn), input the col bench source. The equivalent input density S_eq is the
   output density divided by the gain at 1 MHz (below the corner of the source resistors
   with C_loc, so noise made behind that RC is not blown up by it): it holds the col and
   vth source resistors and the transmission gates (their noise shaped by C_loc, as it
   reaches the pair), the pair, and the latch's devices (pessimistic: while integrating
   the loads are capacitors, not the held cross PMOS). Integrating over T_int weights the
   density by sinc^2(pi f T_int):
   sqrt( integral from 1 kHz to 10 GHz of S_eq(f) sinc^2(pi f T_int) df ).
4. **the sample**: .noise with the clock low (sampling TGs on, tail off), the noise of
   inp - inn integrated over all frequencies: kT/C of C_loc behind the TGs and sources
   (sample_rms_mV). The inputs are sampled and float during evaluation, so this is the
   noise a decision sees from the input network; pass 3 holds the TGs on (mode 1: the
   sampling gates from a bench B-source) to reach the pair through the input, so it
   counts the source and TG noise once more: input_rms_mV = sqrt(pass 3^2 + pass 4^2) is
   pessimistic.

Around the comparator: cal = 0 (operation), trim buses as the logic decodes them
(aucal_line drivers); q loaded as in the channel, by a NOR3 input and a few fF of wire;
the sampling TG gates from the clock (mode 0), or held on with the tail on (mode 1,
pass 3).

| figure | definition |
|---|---|
| input_rms_mV | sqrt(pass 3^2 + pass 4^2), pessimistic |
| integration_rms_mV | pass 3 |
| sample_rms_mV | pass 4 |
| t_int_ns | T_int, pass 2 |
| in_100M_nV_rtHz | the density at 100 MHz |

## powerup (benches/powerup.sp): calibration after a supply ramp, against one with a settled bias

The whole channel (transistors, calibration FSM in d_cosim) in **one** transient from no
initial condition (`uic`): vdd rises from 0 at 10 ns to vdd at 110 ns; the clock runs
from the start; 1 uA at ibias (100 Mohm) and 10 nA at pd come with the supply; cal_en and
sel are tied to vdd through 1 kohm, px_rst to ground. rst_n (1 kohm, 100 fF) is low from
the start.

- Power-up calibration: 20 ns before the release, vth = col - step (the pixel is in reset:
  the FSM's cal); rst_n is released 125 ns + wait_us after time 0 (wait_us + 15 ns after
  vdd is up, mid clock-low); lock capped at 1 us; then the pixel's release (3 clocks) and
  its 10 nA crossing (capped at 4 us), and 100 ns for the out pulse.
- Reference calibration: rst_n low; vth set again 20 ns before its release, at
  125 ns + ref_us, or the first mid clock-low 1 us after rst_n fell if that is later; the
  run ends 1.2 us (60 clocks) after it.
- Steps of at most 0.2 ns (R14). Parameters wait_us (10) and ref_us (14); `make powerup`
  sets wait_us, and a comma list sweeps it.

One record, pu.txt, for the post script (`python3 -m aucal.posts powerup`), which prints
wait_us (from vdd at 99.9 % to rst_n's first rise), trim_code and lock_cycles of the
power-up calibration, trim_code_settled and lock_cycles_settled of the reference,
code_error = |trim_code - trim_code_settled|, vbp_error_mV, ibias_error_mV and
col_reset_error_mV (each at the power-up release less at the reference release, both mid
clock-low), vbp_settled_V, and t_cross_10nA_us (rst_b's rise to out's rise). It fails the
run on rst_n not rising, falling and rising once each, a release before the supply is up,
either calibration not locking or the pixel out of reset during it, the reference at a
rail code, vbp moving more than 0.5 mV between the reference release and the same clock
phase at the run's end (the reference's bias not settled), or no crossing after the
power-up lock (printed after the codes). Rows (powerup/powerup.toml, outside CI, 10 seeds
at tt): code_error = 0, lock_cycles <= 48, t_cross_10nA_us >= 1.

## power (benches/power.sp): analog supply power over 25 clocks of integration at 3 nA, after lock

The whole channel with its 50 MHz clock, one transient with steps of at most 0.2 ns
(R14). The FSM is held in reset while the column's reset level is read and the threshold
set (col reset - step); then reset is released, the channel calibrates and the pixel
integrates at 3 nA. Each block has its own supply (aucal_channel_pwr), all at vdd.

- **analog_uW**: the average power of all supplies over the 25 clock periods that start
  two periods after done rises (the 1 uA bias reference is fed from vdd; the bench's
  clock driver is not).
- Then the clock is held low: **static_uW** is the power without the clock (0.1 us after
  50 ns to settle), and **switched_charge_fC** = (clocked - static supply current) x
  20 ns (**switched_cap_fF** = that over vdd; R8).

Where that charge goes, in fC a cycle, supply by supply (exact) or node by node (the
sweep below):

| figure | what |
|---|---|
| q_int_fC | integration nodes dip and din (the trim arrays, the pair's drains, wires) |
| q_out_fC | comparator outputs outp and outn (the output latch's input gates included) |
| q_tail_fC | tail node s (the pair's sources and channels). nt is not reset: it lends charge to s as the clock rises and the tail source refills it, so its own charge is counted in s |
| q_clock_fC | clock buffer supply: clk, clkb, clkg with all their gates and wires |
| q_bus_fC | trim and cal line drivers' supply (after lock the lines stand still) |
| q_latch_fC | output latch supply (its input inverters' crossover, its own nodes) |
| q_rest_fC | pixel, column sink, bias and NOR3 supply |
| q_remainder_fC | switched_charge_fC less the seven above: the core's charge that the node sweep does not place (the latch's crossover, kicks on the inputs) |
| q_core_fC | the comparator core's own supply, for reference |

trim_code: the calibrated code.

Node sweep: after the static window (the comparator in reset), each node is driven from a
source along a triangle from its reset level to its level at the end of an evaluation in
the clocked window and back, 10 ns each way; dip, din, s and the output that ends high
together, and the output that only peaks (to its highest level there) alone 30 ns later.
Half the difference of the source's charge out and back is the node's charge over its
swing: conduction through the resets is equal both ways and cancels. The sweep's times
are fixed (tsweep), after the static window.

- Two triangles 0 -> 1 -> 0 (10 ns, 1 ns flat, 10 ns), A at tsweep and B 30 ns later;
  the source of each node runs from its reset level (Ve) to its far level (Vf) and back,
  along A (nodes that swing past vdd/2) or B (the others).
- e: the reset level, read before the switches close; end: the level at the end of the
  window's last evaluation; f: end, or for a node that ends near its reset level, its
  extreme in the window.

Around the channel: the clock (50 MHz, 200 ps edges, 100 ohm) is held low by cken = 0.

## sink (benches/sink.sp): column sink compliance against the pixel's reset level (DC)

Two copies: A, the pixel in reset on its column sink (ibias a 1 uA bench source with
100 Mohm in parallel; px_rst high -> rst_b low through the kit NOR3 of the level above);
B, the sink alone, col swept by a bench source. The next stage on col (comparator TG,
C_col) draws no DC current, so DC needs no model of it.

| figure | definition |
|---|---|
| compliance_V | the col voltage where the sink current has fallen 1% below its value at the column reset level (col swept up from 0 V, first crossing) |
| col_reset_V | col of the real pixel in reset (pd held at vdd by the reset PMOS through the kit NOR3 of the level above), loaded by its own sink |
| compliance_margin_mV | (col_reset_V - step - 50 mV) - compliance_V, i.e. the follower's lowest output minus the compliance |
| i_sink_uA | sink current at that lowest output |

## tail (benches/tail.sp): saturation margin of the comparator's tail current source while it evaluates

| figure | definition |
|---|---|
| sat_margin_mV | min over the integration window of (Vsd - Vdsat) of the tail source XMcs (pfet_01v8, gate at vbp, source at vdd, drain at node nt), both inputs at the follower's lowest output (vth - 50 mV, the locked row) |
| sat_margin_vth_mV | the same with both inputs at vth |

Also printed, for each case: the tail's Vsd at the end of the window and Vdsat.

- Vdsat is the model's own saturation voltage (BSIM4 vdsat) of a bench replica of one
  tail finger (pfet_01v8 W=2 L=0.5, as XMcs's fingers) at the tail's gate voltage and its
  least Vsd in the window, biased apart by two bench sources; so it holds on the extracted
  netlist too (whose devices are renumbered).
- Window: the second evaluation, from clkb falling through 0.1 vdd (the clocked switch
  conducts) until either comparator output reaches 0.65 vdd (the output latch trips: the
  decision is taken).
- col sits 1 mV below vth (a defined decision, the slowest there is short of a tie), code
  64.
- vth: pass 1 sets vth = col_reset - step; the threshold pin and col are then driven
  through 10 kohm and 25 kohm with their ~50 fF MIM capacitors.

## trim (benches/trim.sp): comparator offset against the trim code

Vos(c) = the col - vth at which the decision flips (q = 1 when col < vth + Vos), found by
bisection to 0.0625 mV at each measured code:

- over +/-128 mV (12 steps) at code 0;
- then over a window about the offset that the codes so far predict (code 15: on the line
  from code 0 to zero at mid code, +/-8 mV, 8 steps; an adjacent code: +/-2 mV, 6 steps;
  further codes: +/-8 mV, 8 steps), searched again over +/-128 mV when the result lands at
  the window's edge.

Each trial is a transient of two clock periods from the operating point (first edge at
1 ns); the second decision is read at q, 10 ns after its edge (the first, from the
operating point's latch states, strays by up to 1 mV). The deck runs at reltol 1e-4:
at the default tolerance the decisions within a fraction of a mV of the offset scatter
(doc/failures.md).

Codes: 0, 15, 16, 31, 32, 62, 63, 64, 65, 95, 96, 111, 112, 127 (the carries of both
arrays and the sign step 63 -> 64).

| figure | definition |
|---|---|
| span_pos_mV | Vos(127) - Vos(64) |
| span_neg_mV | Vos(64) - Vos(0) |
| lsb_mV | max(span_pos/63, span_neg/64) |
| monotonic | 1 when Vos rises at every measured step |
| dnl_lsb | largest \|step/LSB - 1\| over the adjacent pairs |
| half_lsb | the half unit's shift at code 64 (hl = 1) over the 63 -> 64 step |

The adjacent pairs of dnl_lsb, each on its own side's LSB: 15-16, 31-32 (the col side's
largest carry), 62-63, 63-64 (sign unit against the first vth-side unit, on the mean
LSB), 64-65, 95-96 (the vth side's largest carry), 111-112.

Around the comparator: vth, the col reset level (a pixel in reset on its sink) - step,
through 10 kohm with ~50 fF; col, a bench source through 25 kohm (the follower's output
resistance) with ~50 fF. vbp from aucal_bias; clock 100 ohm, 200 ps edges, into
aucal_clkbuf; lines by aucal_line.
