# Calibration logic: timing, conventions, benches and flow

`rtl/aucal_cal.sv` (with `rtl/aucal_cal_pick.sv`) is the start-up calibration of the
comparator's 7-bit trim: a successive approximation, MSB first, three comparator
decisions a bit with a majority vote, then lock.

## Timing

- Every register changes on the **falling** clock edge. The comparator evaluates on the
  rising edge and its output latch q (cmp) settles a few ns later, so a falling edge
  samples the decision made half a period earlier, and a new code lands while the
  comparator is in its reset phase (clk low), stable before the next evaluating edge.
- A trial bit takes four falling edges: phase 0 settles (the decision of the edge just
  after the code change is discarded), phases 1 and 2 store votes[0] and votes[1], phase 3
  takes the third decision, the majority, and sets the next lower trial bit.
- Lock, in rising edges from reset release (released with clk low) to done = 1:
  2 (synchroniser) + 7 x 4 (search) + 1 (hand-over) = 31; with cal_en = 0: 3.
- cmp arrives last: the decision of the rising edge must reach the registers by the
  falling edge 10 ns later, of which the comparator may take 8 ns at 1 mV (review R7). So
  the next state is computed for both values of cmp (with votes[1:0] the majority is their
  OR if cmp = 1 and their AND if cmp = 0), and cmp only selects between them in
  `aucal_cal_pick`, which synthesis keeps whole (`keep_hierarchy`).

## Conventions

- cmp = 1 means "col below vth"; with both inputs on vth during calibration that is a
  positive offset: the code is too high, and the bit is cleared.
- The offset rises by one unit a code over all 128 codes. The code is decoded into the
  comparator's one-sided buses, registered with it: code c >= 64 loads the vth-side node
  with tn = c - 64 units; c <= 63 loads the col-side node with tp = 63 - c units plus the
  sign unit ts. Reset code 64 loads nothing (mid scale).
- cal (1 while calibrating) puts the half unit on the col-side node, so the search rounds
  instead of truncating (review R2).
- cal_en is a static configuration pin, read once, at the first edge after the
  synchroniser releases the FSM. rst_n asserts asynchronously and is released through the
  two-stage synchroniser.

The late-select form of the RTL (commit 73d6d18) is equal in behaviour to the one before
it (commit 6754e56): yosys `equiv_make`, `equiv_simple -seq 2`, `equiv_induct` over the two
(read_slang, proc, async2sync) proved 33 of 33 equivalence points; the same check with
the two inputs of the pick swapped leaves 20 unproven.

## Build rules (`rtl/Makefile.inc`)

Included by the top Makefile and run from the project root:

- `make cosim` builds build/cosim/aucal_cal_cosim.so (Verilator via ngspice vlnggen) for
  the d_cosim instance in the channel netlist.
- `make lint` runs verilator --lint-only -Wall, then yosys read_slang + synth; it fails on
  error.

vlnggen names its library after the last argument ending in ".v"; with .sv sources it
writes ".so" into the current folder, so it runs in a folder of its own and the result is
renamed. The folder is emptied first so that a failed build leaves no old library behind
(ngspice exits 0 even when the script quits on an error: the test -f catches it).

## d_cosim wrapper (`rtl/aucal_cal_cosim.sv`)

aucal_cal as one input and one output vector for ngspice d_cosim: the ngspice vlnggen
build reorders ports, so the channel sees a single vector each way. In
`adut [n3 n2 n1 n0] [m8 ... m0] model` the first node of a vector is its MSB.

| vector | bits |
|---|---|
| din = {clk, rst_n, cal_en, cmp} | din[3] = clk ... din[0] = cmp |
| dout = {trim[6:0], ts, tp[5:0], tn[5:0], cal, done} | dout[21:15] = trim, dout[14] = ts, dout[13:8] = tp, dout[7:2] = tn, dout[1] = cal, dout[0] = done |

## Logic bench (`benches/logic_tb.sv`, row logic_bench)

Icarus runs the RTL against a behavioural model of the comparator and trim
(`python3 -m aucal.rtlbench logic`). The model decides at each rising edge on
offset + trim(ts, tp, tn) - half unit (while cal) + noise, and drives cmp a set delay
later. Its trim has one unit a code, with bit 5 of the vth-side array wide and bit 5 of
the col-side array narrow by the DNL (the two major carries step 1 + DNL and 1 - DNL LSB).
Its parameters stand in one place at the top of the bench, from the trim bench of the CI
run of e1b0ae1 (extracted comparator), and the noise bench of the same run (an estimate
from .noise):

| corner | LSB mV | half unit LSB | DNL LSB | noise mV rms |
|---|---|---|---|---|
| tt | 1.09 | 0.81 | 0.48 | 0.89 |
| slow_cold | 0.72 | 0.88 | 0.46 | 0.61 |
| fast_hot | 1.22 | 0.79 | 0.45 | 1.21 |

Checks (each counted; logic.failures is the number that failed):

- at each corner's figures, noise off, 300 seeded offsets over 1.25 times the trim span
  and two at 3 times: lock within 48 cycles; the code the search must end at (the largest
  whose offset with the half unit is at most 0); |residual| within LSB/2 + |half - 0.5|
  LSB in the span, the code at its rail past it; the code held for 8 cycles after lock;
- after every clock edge: ts, tp and tn decoded from the code, and cal = not done;
- cal_en = 0: mid code and done within 3 cycles;
- reset asserted at 13 points of a calibration: every output at its reset value at
  once, then a clean calibration to the expected code;
- cmp 0.2, 8.0 and 9.5 ns after the evaluating edge (the falling edge is at 10 ns);
- one decision of every bit flipped: the settling one, or each of the three votes.

With noise on (each corner's noise rms, 300 seeded offsets within 0.9 of the span) it
prints the residual's rms and 99th percentile of |residual| for the model.

## Reset test (`benches/logic_reset_tb.sv`, row logic_reset)

Icarus, four runs: the clock starting low or high, cal_en 1 or 0
(`python3 -m aucal.rtlbench reset`). rst_n is unknown at time 0 and falls at 3 ns; cmp is
unknown while in reset. Every output bit (22) is read 1 ns after every clock edge from
the reset on, through a release in one clock phase, lock, a second reset mid clock-high
and a release mid clock-low. logic_reset.unknown_outputs counts the bits found X or Z.

## Flow (`flow/flow.sh`, rows flow_routed, flow_setup_slack, flow_hold_slack)

`bash flow/flow.sh` runs the stock ORFS flow at `$FLOW_HOME` (platform sky130hd,
read_slang in yosys) on `flow/config.mk` and `flow/aucal_cal.sdc`, in build/flow/, on 2
cores: CORNERS = slow fast with the kit's ss -40 C 1.60 V and ff -40 C 1.95 V Liberty,
hold and setup margins of 0.1 ns. Then `flow/figures.tcl` loads 6_final.odb with each
corner's Liberty, the SDC and the flow's extracted 6_final.spef, propagates the clock,
and prints the worst setup (and recovery) and hold (and removal) slack of each corner;
`aucal/flow.py` adds the router's DRC count (5_route_drc.rpt, which must agree with the
router's own metric) and antenna nets, and the area from the flow's final report.

SDC: 50 MHz; setup uncertainty 0.2 ns, hold 0.05 ns; 5 % derate early and late on cells
and nets; cmp valid 1 to 8 ns after the rising edge (R7); every output settled within
5 ns of the falling edge, before the next evaluation; rst_n (synchronised) and cal_en
(static) bounded at 10 ns with no hold check.

## Figures

Runs of commit 73d6d18 with `signoff sim signoff/channel.toml BENCH --corner tt -j 2`
(Icarus 13, OpenROAD 26Q2, ORFS at /opt/orfs/flow, fixed seeds in the benches; the logic
bench is a model, the flow a layout of the logic alone):

| bench | figure | value | row |
|---|---|---|---|
| logic | failures (of 301584 checks) | 0 | logic_bench met |
| logic | largest \|residual\|, noise off, against LSB/2 + \|half - 0.5\| | 0.879 / 0.883 mV (tt), 0.628 / 0.634 (slow_cold), 0.960 / 0.964 (fast_hot) | printed |
| logic | residual with noise: rms, 99th percentile of \|residual\| | 0.75, 1.89 mV at 0.89 mV rms (tt); 0.55, 1.39 at 0.61 (slow_cold); 0.89, 2.26 at 1.21 (fast_hot) | printed (for the model) |
| logic_reset | unknown outputs (of 1026 samples x 22 bits) | 0 | logic_reset met |
| flow | route violations (DRC and antenna nets) | 0 | flow_routed met |
| flow | setup slack, slow / fast | 0.532 / 1.516 ns | flow_setup_slack met (0.532) |
| flow | hold slack, slow / fast | 0.551 / 0.130 ns | flow_hold_slack met (0.130) |
| flow | standard-cell area (taps, no fill) / die | 3013 / 8574 um2 | printed |

Worst setup path: cmp (8 ns after the rising edge) through the input buffer, a buf_12
fanning out to the 20 picks, and a mux2 into a register, at the slow corner. Worst hold
path: the synchroniser's second stage at the fast corner.

Wall seconds of a run on this machine (2 cores, shared): logic 5.4 s, logic_reset 1.2 s,
flow 182 s (3.0 run-minutes); 3.1 run-minutes together, against a budget of 10;
the fault majority_two_votes reruns the logic bench once.

Fault majority_two_votes (tests/faults/majority_two_votes.patch): the patched copy fails
logic_bench with 40 failed checks, all in the flipped-vote sequences
(`signoff run signoff/channel.toml --only faults -j 1`, commit 73d6d18, its run of the
patched copy); that run's clean rerun of every row did not finish within signoff's
60 minutes on one core, so its faults check ended in error, not in a verdict.
