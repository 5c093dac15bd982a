# Design failures

Each failure met while designing, with its cause and its fix. Figures name the run
that showed them (bench, corner; all schematic unless said).

## Column sink too soft (colsink, first cut)
Seen: `sink` bench at tt, schematic: the sink current fell 1% below its value at the
column reset level already at col = 0.65 V, a compliance margin of -54 mV; output
resistance 17 to 24 Mohm. Cause: a short bottom device (W=1 L=3) under a top device only
6 times stronger, so the slope of the current, not its knee, failed the 1% test. Fix:
bottom W=1 L=8, top W=8 L=2 (32:1): 70 to 90 Mohm, compliance 0.24 to 0.33 V, margin
143 mV at slow_cold (`sink` bench, three corners).

## Column lagging the photodiode at slow_cold (pixel, first cut)
Seen: `levels` bench at slow_cold, schematic: with a follower W=2 and a select W=4 the
select ran in weak inversion at reset (31 mV across it), gain near reset 0.53, and col
lagged pd by 17 mV (review R4). Cause: too little gate overdrive on the select for the
follower's output level. Fix: select W=8, follower W=1: gain near reset 0.82, lag 2.2 mV,
at the cost of 31 mV of reset level.

## Simulator gmin posing as junction leakage (levels bench)
Seen: `levels` bench at 27 C: about 0.9 pA leaving pd, the size of the 1 pA end of the
range. Cause: ngspice's default gmin of 1e-12 S across every junction. Fix: `option
gmin=1e-15` in the levels deck; the real leakage is then 0.7 fA at 27 C. Any bench near
the 1 pA end (the model's range row) needs the same.

## Co-simulated FSM outputs zero until the first falling clock edge (channel benches)
Seen: a throw-away d_cosim deck: trim, cal and done read 0 until the first falling clock
edge; one of ten mismatch samples of the cal bench (signoff run, tt, sample 3) stopped
with "Timestep too small" at 19 ns, during the first evaluation with those start-up
values; the same deck run again alone passed. Cause: Verilator starts every register at
0 and the FSM's synchronised reset is already low at t = 0, so no reset edge occurs
before the first clock. It is an artefact of the co-simulation, not of the logic.
Attempt: hold the state in registers whose reset value is all zeros (trim ^ 64, ~cal,
bit index ^ 6), so that zero registers already show the reset outputs. Equal to the
first encoding in Icarus (400 random searches), but it broke every bench pass after the
first in the same ngspice run: d_cosim gives its outputs as events, each new transient
starts their nodes at 0 again, and an output that the logic never changes (trim 64 in
reset, bit 6 kept at 1) then never reaches the circuit (cal bench: "before" code 0,
calibrated code 63; channel bench: no crossing; signoff run on a clean clone). Reverted
to the first encoding, whose outputs change at the first falling edge of every pass.
The benches wait for done before they read anything; the rare start-up time-step
failure stays a known risk of the cal bench, listed on signoff/pending when it occurs.

## Bench records cut off before the decision could be read (channel and cal decks)
Seen: tests/test_posts.py, on records shaped as the first decks wrote them. Cause: the
decks stopped as soon as done*out passed 0.9 V, before out reached vdd/2 and a few ns
after the deciding edge, so the post scripts could read no crossing and no firing edge;
and a run could stop at lock when the last calibration decision left out high. Fix: each
pass now stops in steps (lock, integration start, out high, out low again), so the
record holds the whole out pulse. The two post-script cases stay in the tests as listed
misses (the post scripts still cannot read a record cut off that early).

## A comment read as a Verilator pragma (rtl)
Seen: `make lint`: BADVLTPRAGMA. Cause: a `//` comment starting with the word Verilator.
Fix: no comment starts with that word.

## Comparator first cut (comparator, outlatch): headroom, binning, trim loads, tail order
- A pfet_01v8 input pair and cross PMOS (|Vt| 1.0 to 1.2 V) left no headroom at the
  0.4 to 0.75 V common mode; the outputs barely moved. Fix: pfet_01v8_lvt.
- pfet_01v8_lvt at L = 0.15 gave "could not find a valid modelname": the lvt PMOS is
  binned from L = 0.35. Fix: L >= 0.35.
- The same switch order on both trim arrays: a unit whose switch at the node is on and
  whose second switch is off still loads the node with about 1.25 fF; that gave an 8 to
  9 mV jump at codes 63/64 (trim bench, tt). Fix: mirrored switch order per bit, so the
  partly-on loads cancel in the differential.
- One 40 um tail finger carried about 12 uA instead of 20 uA: the models are binned by
  finger width. Fix: fingers of W = 2.
- Tail switch above the current source: the tail node dipped at the clock edge and the
  pair started about 2 ns late. Fix: current source on top, switch below.
- Bench control language: a `let` after a `tran` lands in that plot and is lost with it,
  so bisections and later passes silently used nothing (trim bench; the channel
  and cal benches too: "no such variable"). Fix: scalars that must outlive a plot are
  passed through `set` variables.
- Noise referred to the col bench source blew up above the RC corner (3.5 V rms). Fix:
  divide the output noise by the gain at 1 MHz.

## Simulation time of the channel benches (review R6)
Seen: the power bench at tt took 80 s for 2.2 us, 36 s a simulated us. Cause: `tran
0.1n` makes 0.1 ns the largest step (ngspice's default), so every clock period took at
least 200 points though the circuit needed about 90. Fix: `tran 1n` (largest step
1 ns) and KLU: 15 s a simulated us, about 2.4x faster, same figure to 0.1 uW.

## Channel offset dominated by kickback memory (comparator first cut in the channel; R1)
Seen: cal bench at tt, nominal (signoff sim --samples 0), schematic: offset before
calibration 66.9 mV, after 66.9 mV (the calibration ended at code 64), with the inputs
driven alike 30.0 mV, cal_vs_op 36.9 mV. The column dips about 60 mV and vth about 40 mV
at every falling clock edge (the StrongARM's reset pulls its integration nodes from near
vdd to ground through the input pair's gate-drain capacitance) and they recover over
the 10 ns to the next evaluating edge; the column, behind the follower and about 340 fF
of C_loc and gate, recovers more slowly than vth. The calibration, with both inputs on
vth, never sees the difference (R1 as the review foresaw it). The same effect made the
bench's own level stops fire early on a dip. Fix of the bench: levels and rates are read
on the settled column just before a falling edge. Fix of the circuit: see the next
attempts below.

## Kickback memory, second attempt (comparator; R1)
Attempts, each judged with the cal bench at tt, nominal (signoff sim --samples 0), and
a quick comparator deck (schematic):
1. Input TGs lengthened from L = 0.5 to L = 8 (R_TG about 200 kohm, far above the
   lines' own source impedances): the input network (about 60 ns) became too slow; the
   comparator never fired after lock in the cal bench. Reverted.
2. A full-size dummy of the input pair on each input, drain, source and body on clkb,
   to return the pair's edge charge: overcompensated (+21.5 mV at the deciding edge).
3. Kept: TGs at L = 4 (about 100 kohm, R_TG * C_loc about 30 ns) and quarter-size clkb
   dummies. Offset in operation 66.9 -> 11.4 mV, with the inputs driven alike 30.0 ->
   6.1 mV, cal_vs_op 36.9 -> 5.3 mV (cal, tt, nominal). Still above the limits (3, 1.15,
   1.0 mV): the evaluation phase's kick (the pair's drains rising to vdd) remains.
Next: a smaller pair (it is wide today for the trim's small step), isolating the
integration nodes from the pair's drains, or a sampled input (TGs open during the
decision).

## Offset read at the wrong instant (cal post script)
Seen: a quick comparator deck: at 0.3 ns before a falling edge (the end of
evaluation), where the cal post first read the lines, the vth line sat 21 mV off by the
evaluation's kick, against 6 mV at the deciding edge (first-cut comparator). Cause:
reading "settled" lines at the end of the high phase, which is the most disturbed
instant. Fix: the offset is read 0.3 ns before the deciding (rising) edge, the column
pin against the threshold source, v(vths), which no kick reaches; the kick residue at
that instant counts as the comparator's own offset.

## Delay bench counted real decisions as glitches (delay bench, R5)
Seen: q_glitch_pct about 104% at every corner (delay bench, first cut). Cause: at 0.1 mV
and 10 uV the decision may really flip from clock to clock; the bench counted a flip as
a glitch. Fix: only cycles whose decision repeats are counted (q_glitch_cycles printed;
no counted cycle = no figure = a failed row); q_glitch_pct is now 0.3 to 1.1%.
An ngspice trap met on the way: in .control, `let a = x > y` redirects output to a file.

## Channel bench cap from the wrong edge (channel bench, fast_hot)
Seen: clean-clone CI run, channel at fast_hot: "3n: no crossing after lock". Cause: the
3 and 1 nA passes are capped from the 10 nA pass's lock-to-crossing time, taken as the
last crossing of out minus the last rise of the pixel's rst_b; once each pass ran on to
the end of its out pulse, the last rst_b rise at fast_hot came after the crossing (the
pixel leaving its reset), so the time came out negative and the 3 nA cap fell short.
Fix: lock (done) to crossing, an upper estimate; the next CI run met channel_works at
all three corners.

## Cal bench seeds with no value (cal bench, first cut)
Seen: CI run of 2026-12-22 23:51, cal at tt: 4 of 10 seeds printed nothing, so
`offset_after_cal` and `lock_cycles` had no value there. Cause: (1) the bench calibrated
twice in one ngspice run (operation, then inputs driven alike), and the second
calibration, with the co-simulated logic and the comparator's kick memory carried over
from the first pass, ended one code away in 2 seeds; (2) in 2 seeds the reads at the two
edges around the decision were out of order by about 0.1 mV of kick memory, and the
bracket read refused them. Fix: one calibration and one transient a run, its phases
marked by a bench probe v(ph) (review R12); the offset is the midpoint of a line fitted
through the last 16 reads before the decision (`measure.offset_from_ramp`). Both cases
are kept in tests/test_posts.py.

## Fast approach left the column falling (cal bench, one-transient rewrite)
Seen: the new cal deck's first try (`signoff sim ... cal --corner tt --samples 0`,
schematic): after a 100 nA approach (2.2 mV/ns at the column) switched straight to a
1 mV a clock ramp, the column went on falling 14, 7.5, 5.5, 4 mV a clock, about 35 mV in
all, and the fine ramp decided at its third edge. Cause: at that rate part of the sink's
2 uA charges C_col and, through the 100 kohm series TG, C_loc, so the follower runs at
less current and a smaller Vgs; when the rate drops, its Vgs comes back over about
100 ns (the input network's time constant, review R9). A level stop (`stop when v(col) <
level`) also tripped early on the ±6 mV kicks at the column pin. Fix: a stepped
approach, 100 nA, 20 nA, 1 mV a clock, 0.08 mV a clock, each slower stretch long enough
for the column to settle from the faster one; levels read once a clock, 0.3 ns before a
rising edge, in a control loop. The coarse decision reads 2 to 3 mV low (the lag at 1 mV
a clock), so the fine ramp starts 6 mV above it in operation and 3.5 mV above it with
the inputs driven alike.

## Slow decisions and fixed stop levels at fast_hot (cal bench, one-transient rewrite)
Seen: `signoff sim signoff/channel.toml cal --samples 10` (schematic, 30 runs): 3 of the
10 fast_hot seeds gave no value. In two, out rose 9.1 ns after the deciding edge (a
decision at a fraction of a mV, review R7), and the post read a decision from out 9 ns
after its edge, so the ramp "never fired". In one, the deck stopped at done > 0.9 V,
below vdd/2 at 1.98 V, so the phase marker moved before done crossed the post's level
and the post saw the lock after the operation phases began. Fix: a decision is read
from out 19.5 ns after its edge, just before the next evaluating edge (the output latch
holds it through the reset phase); the deck's stops use vdd/2, the post's level.

A second `--corner fast_hot --samples 10` run showed two more bench faults. Sample 10:
the 20 nA stage overshot its level by one 13 mV step, so the coarse stretch was too short
to settle and the fine ramp decided at its seventh edge while the column still fell
0.4 mV a clock. Fix: the 20 nA stage ends 45 mV above the coarse decision. Sample 9: the
comparator's kick memory lifted the last two reads before the decision by 0.6 and
0.9 mV (a decision near the threshold kicks the input differently; review R9), and a
line through 8 reads rose. Fix: the line is fitted through the last 16 reads; the case
is a test of `measure.offset_from_ramp`.

## Trunks of one via under the met3 minimum area (comparator layout, first cut)
Seen: `signoff run signoff/comparator.toml --only drc,lvs` (first GDS): 4 KLayout m3.6
and 12 Magic met3.6 errors, all on met3 trunks that met a single track (0.4 x 0.5 um).
Cause: a trunk ran only from its first to its last via. Fix: every trunk is at least
1 um long.

## Integration nodes loaded unequally (comparator layout, first cut)
Seen: `signoff extract` of the first GDS, summed by tools/netcap.py: 61.2 fF of wiring
on dip and 53.8 fF on din, 41.6 and 38.4 fF on outp and outn, 34.6 and 29.6 fF on inp
and inn. Cause: the A B B A pair row puts the dip drains outside the din drains, so
only dip's track ran the row's length; trunks sat at the edges in the same order on both sides, so each node's long
trunk lay inside on one side and outside on the other; outp and outn had their pins at
the same edge. Fix: a cross-coupled quad, whose mirror image swaps A and B; trunks
beside their pins at mirrored places (dip on the left where din is on the right); the
output pins at opposite edges. Now (same tool, `make layout`) 42.6 and 40.5 fF, 17.6 and 17.4, 18.3 and 18.4 fF;
the rest of dip's surplus is its coupling to cal, calb and ts, the lines the din side
does not have.

## Column reset level read before it settled (channel bench, one-transient rewrite)
Seen: the first one-transient channel deck (`signoff sim signoff/channel.toml channel
--corner tt`, schematic) read the column at 99 ns, as the four-pass deck read it at
85 ns: 1.0465 V, while the column settled at 1.0595 V by about 390 ns (levels bench:
1.060 V). vth came out 13 mV low, a step of 0.413 V instead of 0.4 V: every crossing
about 3% late (10 nA 1.775 us against 1.715 us with the settled level), in the
direction that helps `t_cross_10nA`. Cause: the run starts with the pixel out of reset
(the FSM's outputs are 0 until the first falling clock edge) and pd below ground; at tt
the column's last approach to its reset level takes a few hundred ns. Fix: the deck
reads the column once a clock, 0.3 ns before a rising edge, until it moves less than
0.1 mV a clock (at most 50 reads), sets vth, and releases reset 95 ns later, mid
clock-low: tt 1.0593 V at 309.8 ns, slow_cold 0.8336 V at 109.8 ns. benches/cal.sp
still reads at 99 ns (open).

## Merge kept both comparators (cells/comparator.spice)
Seen: the merge of the redesigned comparator into the layout branch left conflict markers
and both schematics (old and new) in cells/comparator.spice. Fix: the file as on the main
line; the layout script stops at any line it cannot read, so such a file cannot be drawn.

## Contact columns 45 nm short of their stripe's li (comparator layout, redesign)
Seen: `signoff run signoff/comparator.toml --only drc,lvs,pex` (first GDS of the
redesign): 117 nets in the layout against 36, KLayout li.3 (84) and Magic li.3 (188) at
the ends of every contact column. Cause: a stripe's li stops 45 nm inside its diffusion,
and the columns that lead a terminal out started at the diffusion edge. Fix: every such
column starts inside the stripe's li.

## Substrate tap carving the latch well (comparator layout, redesign)
Seen: same run: KLayout nwell.1 and nwell.2a, Magic diff/tap.8 (58), LU.3, hvi.5 and
psd.10b around the latch PMOS. Cause: the tap of the dip reset sat 140 nm outside the
latch n-well, and the well is cut 0.34 um around every substrate tap, so a 0.2 um notch
left part of the latch's dip diffusion outside the well. Fix: the dip reset's source goes
to the vss line on met1 with no tap of its own (the taps of the top band are within
5 um); the top band's tap stands 0.8 um farther out.

## Integration nodes over their wiring target (comparator layout, redesign)
Seen: `make layout` (signoff extract, tools/netcap.py) on the first clean GDS: dip and din
7.60 fF each against the 5 fF target, s 6.07 fF, nt 11.7 fF. Cause: on dip, 3.5 fF from
the trim array's poly over the well (65 minimum gates, their 0.13 um endcaps and the bars
that join them), 0.8 fF to s and 0.6 fF to inp beside the pair's full-width drain
contacts, 0.6 fF to vss from the dip bar over the substrate pocket; on s, 1.8 fF to nt
inside the tail switch. Fix: trim stripes of 0.30 um, dip bars at the 75 nm minimum from
their rows, the pair's drains contacted on their upper 60% and its sources on their lower
60% (the switch and the tail alike), the nt bar split at the switch and joined under it:
dip and din 6.48 fF, s 4.89 fF, nt 9.27 fF. dip and din stay over the 5 fF target (open:
the array alone is about 4.4 fF; signoff/pending).
