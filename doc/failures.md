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
now settles the same way (comparator redesign).

# Comparator redesign (issue 6)

Each note names the deck run (`signoff sim signoff/channel.toml BENCH --corner C`,
schematic, on a copy of the project with the comparator variant) that showed it.

## Mid code with no step (plan: codes 63 and 64 load nothing)
Seen: by the plan's decode, codes 63 and 64 load neither node, so the 63 -> 64 step is 0
(DNL -1 LSB) while the row allows 0.5. Fix: a sign unit ts on the col side, on for
codes <= 63, so code c loads 64 - c units there and every step is one unit.

## No half unit from one device
Seen: the unit is already the kit's smallest device (W 0.42, L 0.15), so a half unit
cannot be one smaller device; a unit of twice that (W 0.84) doubled the node capacitance
needed for the LSB and the power (43.6 uW, trim at tt). A minimum unit on outp instead
shifted 0.79 to 0.93 LSB (trim, half_lsb, three variants). Fix: the half unit is a unit
whose line hg floats during evaluation and is refreshed to hl in reset, so it loads dip in
series with hg's own capacitance: half_lsb 0.60 to 0.71 over the corners.

## Bit 5 weighed less than bits 0 to 4 (bus driver)
Seen: with one kit inv_1 on every bus line the 31 -> 32 step was -0.12 mV (trim, tt)
against 1.6 mV at mid code; with ideal line sources it was 1.2 mV. Cause: the units'
channel current bounces a line by R_drive x its unit count, which takes a share of each
unit's step that grows with the count: bit 5's 32 units on one inv_1. Fix: bit 5 on inv_4,
bit 4 on inv_2 (as many units per unit of drive as bits 1 to 3): the carries step
0.9 to 1.0 of the side's LSB. The planted fault bus_driver_min puts bit 5 back on inv_1.

## Array junctions set the power (NMOS capacitor units)
Seen: with NMOS units (gate on the line, channel to the node) the power bench read 31 to
32 uW at tt before any wiring (power, tt). Cause: each unit put its source and drain
junctions and both overlaps on the node, about 0.5 fF, 33 fF a node for 67 units, charged
to vdd every clock. Fix: PMOS units with the gate on the node and the channel to the line
(n-well at vdd): no junction on the node; 25.6 uW in the same variant.

## Common kick met unequal lines (continuous input transmission gates)
Seen: with the TGs on through evaluation, the trim bench's mid-code offset was +4 to
+10 mV (col through 25 kohm, vth through 10 kohm), and the cal bench read operation and
calibration 0.8 to 1.9 mV apart (cal, tt, nominal). Cause: the pair's common kick during
evaluation flows into two lines of unlike impedance, which give it back at unlike rates
within the decision. Fix: sampled inputs: the gates float on equal C_loc during
evaluation (mid-code offset -0.5 mV, cal_vs_op 0.003 to 0.10 mV at tt).

## Decisions remembered the last one (tail node floating in reset)
Seen: with sampled inputs alone, the offset from a single decision and after eight
clocks at 50 MHz differed by 1.6 mV at code 0 (a deck with both searches, tt), and the
delay bench's 1 mV edges went the wrong way. Cause: s decays slowly through the pair in
reset, so the next evaluation starts from a level, and a gate kick, that depend on the
last one. Fix: XMr resets s with the other nodes (cal: offset_shorted 0.1 mV at tt,
nominal). The delay bench also finds each code's offset with the timed edge itself.

## Evaluation kick dumped on the lines (sampling switch closed with the clock)
Seen: offset_shorted above its limit at 4 of 10 fast_hot seeds, 1.25 to 2.26 mV, all of
one sign (cal, fast_hot, 10 seeds; sampling TGs on clk and clkb). Cause: the sampling TG
reconnected the gates to col and vth as the clock fell, before the reset had pulled s
and the drains back, so each gate's evaluation kick went onto its line; col (with the
pixel) and vth give it back unequally, and in calibration both gates share vth. Tried:
smp, a window from two kit delay gates after the falling edge to one gate after the
rising edge, with NMOS-only switches: 2 of 10 seeds above the limit (1.22 and 2.11 mV),
and the delay gates cost 4.2 uW (power 34.6 uW at tt). Kept: NMOS-only sampling switches
on clkb (no window): 1 of 10 above (1.32 mV), power 30.4 uW. Still missed at fast_hot
(signoff/pending): there the centre trim step is 1.8 mV and the half unit 0.6 of it, so
rounding alone leaves up to 1.1 mV.

## Tail starved at slow_cold
Seen: the LSB at slow_cold was 0.66x, at fast_hot 1.3x the typical one (ratio 2.0
against the 2.05 that trim_lsb and the spans leave; trim, three corners). Cause: the tail
fingers (L = 1) needed about 0.5 V to saturate and the 2 um switch dropped 0.3 V, so at
1.62 V the tail ran in triode with less current. Fix: fingers and bias diode at L = 0.5,
a 6 um switch: ratio 1.9.

## Skewed inverters at 0.65 vdd cost 2 uW
Seen: the output latch's input inverters that trip at 0.65 vdd at slow_cold (PMOS W 3,
NMOS L 4) put about 23 fF on each comparator output, one of which charges every clock:
+2 uW and 1 ns of clock-to-output (power and delay, tt). Fix: PMOS W 1, NMOS L 2, tripping
at 0.585 vdd at slow_cold; the delay bench's q_glitch (0.2 to 0.8 %) shows only resolved
outputs act (R5).

## Noise bench printed 15 mV
Seen: sample_rms_mV = 15.26 (noise, tt). Cause: ngspice's onoise_total is the rms value,
and the deck took its square root. Fix: onoise_total itself (0.23 mV).

## Power bench stopped at every step
Seen: the one-transient power deck's averages were exactly 0. Cause: stop conditions
accumulate in ngspice: without `delete all` after each resume, the first stop fired again
at every step; a `meas ... when` after a stop also found its crossing "out of interval".
Fix: `delete all` after every resume, and the lock time from the last time point.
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

## The first decision from the operating point strayed (extracted core, trim bench)
Seen: on the extracted core at tt the trim bench read codes 14 to 17 as -53.07, -53.01,
-53.99 and -53.07 mV (monotonic 0, DNL 1.94), and 110 to 113 likewise, while fast_hot
and slow_cold were smooth (trim, extracted). With ideal line sources, or reading the
second decision of each trial, the same codes stepped evenly by 0.8 to 0.9 mV. Cause:
each trial was one decision from the operating point, whose latch states the extracted
netlist's small capacitors change from code to code. Fix: the trim bench reads the
second decision of each trial again (a transient of two clock periods).

## Tail bench read a device the extraction renames
Seen: `tail` gave no value on the extracted core ("no such vector as vdsv"). Cause: the
deck read XMcs's BSIM4 vdsat by its schematic instance path. Fix: a bench replica of one
tail finger, biased by two bench sources at the tail's gate voltage and least
source-drain voltage in the window, gives the model's vdsat on any netlist.

## The drawn tail takes 40 fingers
Seen: with 48 tail fingers `make layout` extracted vss and vbp as one net (signoff
extract: "the ports vss and vbp are shorted"). Cause: the tail's two halves grew past
the supply risers at the core's edges. Fix: 40 fingers (40 uA), as the floorplan holds.

## Extracted wiring pushed the power over its limit
Seen: power 33.2 uW at tt on the extracted core with the 1.6 um node MIMs dropped (power,
extracted; 30.4 uW on the schematic with them). Cause: 6.5 fF of wiring on dip and din
each against a 3 fF estimate, 4.9 fF on s, 9.3 fF on nt. Fix: the vbp reference copies
ibias at 1:2 into a diode of two tail fingers in series (0.9 uW), the output latch's
input inverters a size smaller (0.4 uW): 31.9 uW.

## vth picked up the clock in the drawn core
Seen: on the extracted core every cal seed read 2 to 5 mV after calibration, all of one
sign (clean-clone CI run of 2494ddf: cal at 28 of 30 seeds, extracted), and 2.1 mV at mid
code with the inputs driven alike against 0.6 mV on the schematic (cal, tt, nominal).
Stripping the extracted capacitors of col, vth, cal and calb took it to 0.4 mV. Cause: the
vth met3 line ran beside the clk line across the core, 1.9 fF apart; each clock edge kicked
vth (10 kohm, 50 fF) as the sampling switch opened. In calibration both gates sample vth
and see the same kick; in operation only inn does. Fix: the vdd met3 line between clk and
vth: 0.1 mV at mid code (cal, tt, nominal, extracted).

## Calibration lands high at fast_hot on the drawn core (open)
Seen: after the vth shield, 3 of 10 fast_hot seeds read 3.0 to 3.4 mV after calibration
and 8 of 10 above 1.15 mV with the inputs driven alike (cal, fast_hot, 10 seeds,
extracted); at nominal fast_hot the search ends at code 66 where code 64 reads 1.1 mV.
The drawn half unit reads 0.79 to 0.88 LSB (trim, half_lsb, extracted) against 0.6 on the
schematic (hg's 0.76 fF of wiring). Stripping the extracted capacitors of hl, hg and hgn
(or of cal, calb, col and vth) ends the nominal search at 64 (1.2 mV): the half unit's
refresh transmission gate kicks the cal line (hl is cal in the channel), which couples
into m and inp. Tried: hl on its own line driver: the fine ramp then started below the
threshold (no value). Open: on signoff/pending.

## The coarse decision read 4 mV low at fast_hot (cal bench)
Seen: 2 of 10 fast_hot seeds gave no value (clean-clone CI run of 96004ea: "fewer than
two evaluating edges in the ramp"): the fine operation ramp started below the threshold.
Cause: the column lags the 1 mV-a-clock coarse ramp by up to 4 mV at fast_hot, so the
coarse decision read low, and the second approach stopped only 5 mV above it. Fix: it
stops 8 mV above (a value at all 10 fast_hot seeds).

## Decisions near the threshold scattered over 3 mV (cal bench time step)
Seen: on the extracted core at fast_hot the coarse 1 mV-a-clock ramp of phase 4 fired
up to 4 mV below the level at which the fine ramp of phase 5 fired (cal, fast_hot,
extracted); a fine ramp continued past its first firing gave firings and non-firings
mixed over 3.3 mV (2.27 to -1.0 mV). All node voltages before the deciding edges matched
to 0.2 mV. Cause: the cal bench's transient (`tran 1n 12u`) let ngspice take steps of up
to 1 ns, too coarse for the latch's regeneration at a fraction of a mV; calibration
decisions scattered alike, so the search ended one or two codes off. With steps of at
most 0.3 ns the mixed stretch was 0.4 mV, at 0.2 ns none (one firing edge, 0.67 mV). Fix:
`tran 1n 12u 0 0.2n`; the approaches stop closer to the decision (phase 2 at 5 mV, phase 5
at 2.5 mV, phase 7 at 4 mV above the coarse decision) to pay for the finer steps. The
earlier notes that blamed the column's lag and the half unit's coupling for the fast_hot
miss read figures of this scatter.

# Comparator closure (issue 12)

## Comparator noise above the stretch row: the integration charge sets it (noise, stretch)
Seen: input_rms_mV 0.89 / 0.61 / 1.21 mV at tt / slow_cold / fast_hot against 0.5 (noise,
extracted, CI run of a0e44d8); at tt 0.86 mV of it is the integration phase (33 nV/rtHz at
100 MHz over t_int 0.76 ns) and 0.22 mV the sample's kT/C on C_loc (noise, tt, extracted).
Cause: the integration nodes gather the pair's noise charge for t_int only, so
sigma^2 = S / (2 t_int) with S ~ 8 kT gamma / gm, and t_int = C_node dV / I_D:
sigma^2 ~ 8 kT gamma (I_D/gm) / (C_node dV). Halving sigma takes four times the charge
each node integrates per decision; the tail current alone does not move it while the pair
is near weak inversion (gm ~ I_D). Attempts (`signoff sim signoff/channel.toml noise` and
`power --samples 0`, tt, schematic core, 1 ns power steps, one run each; schematic
reference 0.98 mV, 25.9 uW):
1. Tail halved (20 fingers): 0.96 mV (t_int 1.59 ns, but 52 nV/rtHz), 26.5 uW.
2. A 20 fF MIM on each integration node: 0.71 mV (t_int 1.30 ns), 33.4 uW.
3. A 64 fF MIM on each node: 0.55 mV (t_int 2.60 ns, integration 0.49 mV), 46.9 uW.
Out of reach within the 32 uW power row: 0.5 mV needs about 80 fF more on each node, about
26 uW more (each fF switched a cycle costs 0.16 uW at 1.8 V). The stretch row stays missed
and printed; the majority of three carries the noise into the residual (R11, the model).

## Delay bench: searches and timed edges at different steps disagreed (delay, fast_hot)
Seen: with the offset searches at steps of at most 0.2 ns and the timed edges at 0.1 ns
(to save time), the timed 1 mV edge at code 0 after a negative history decided the wrong
way ("the measure tq found nothing"); all at 0.2 ns, the edges read 0.05 to 0.1 ns shorter
than all at 0.1 ns. Cause: a decision within about 1 mV of the offset depends on the step
of the transient that found the offset. Fix: the delay bench keeps 0.1 ns throughout; the
comparator configuration runs its 10 mV edges alone (`delay_edges_only`), 109 s against
210 s at tt.

## A flat ramp passed the offset fit (measure.offset_from_ramp)
Seen: tests/test_measure.py, the flat-ramp case: no error raised under the installed numpy.
Cause: np.polyfit returned a slope of about -4e-16 for five equal reads, which passed the
"reads must fall" check. Fix: the least-squares line about the means, whose slope is exactly
0 for equal reads.

## Time steps of the channel bench (R14)
Seen: at 1 ns steps the channel locked at code 66 at fast_hot and its 1 nA crossing fired
3.94 mV above vth (review R14). With `tran 1n T 0 0.2n` (channel, fast_hot, extracted,
`signoff sim`): code 65, the 1 nA crossing decided at +0.96 mV with +1.54 mV at the edge
before, latency 26.0 ns; 430 s against about 250 s at 1 ns. Cheaper settings tried on the
cal bench (tt, nominal, extracted) against its figures at 0.2 ns (after 0.898, shorted
0.975, before -0.382 mV) and at 0.1 ns (0.869, 0.976, -0.382 mV): 0.4 ns with reltol 5e-4
read 0.952 / 1.058 / -0.381 in 54 s, 1 ns with reltol 2e-4 0.805 / 0.979 / -0.633 in 65 s,
0.2 ns with ngspice's trtol left at 7 for the XSPICE devices (`set xtrtol=7`) 0.928 /
1.065 / -0.634 in 60 s; 0.2 ns took 80 s and 0.1 ns 82 s. Kept: 0.2 ns, equal to 0.1 ns
within 0.03 mV.

# Calibration logic: bench, reset test and flow

## The comparator's decision missed the falling edge (stock flow, slow corner)
Seen: setup slack -0.49 ns at the slow corner (ss -40 C 1.60 V Liberty, 5 % derate), 16
endpoints, every one from cmp to trim, tp or tn (first run of flow/flow.sh's flow on the
RTL of 6754e56; ORFS: "Unable to repair all setup violations"); -0.32 ns without port
buffers and with sizing across footprints. Cause: cmp, valid 8 ns after the rising edge
(R7), went through the majority, the next-code logic, the decode and each register's
enable mux (five gates and three buffers) against the 2 ns left to the falling edge.
Tried: the majority alone in a kept module ahead of a mux: -0.33 ns (the majority gate
drove 20 loads). Fix: the next state computed for both values of cmp, and cmp selecting
it in a kept 2:1 mux (rtl/aucal_cal_pick.sv): +0.53 ns; equal in behaviour to the old
RTL (yosys equivalence, doc/logic.md), and the channel at tt co-simulates as before
(`signoff sim signoff/channel.toml channel --corner tt`: lock in 31, code 65, crossings
1.712 / 5.70 / 16.96 us, extracted comparator).

## OpenSTA crashed counting fanout violations (flow figures script)
Seen: openroad aborted in sta::max_fanout_violation_count (CheckFanouts::check) with the
final odb and two corners loaded (flow/figures.tcl, first cut). Fix: the script counts
slew and capacitance violations only; the SDC sets no fanout limit.

# Comparator layout: common-centroid pair (R18)

## The interleaved pair's drains cost wiring on dip and din (comparator layout, R18)
Seen: `make layout` (signoff extract, tools/netcap.py) on the first common-centroid GDS:
dip 7.45 and din 7.54 fF against 6.47 on the mirrored pair, 0.70 fF of it between dip and
din; inp 13.65 and inn 14.04 fF. Cause: with XM1 and XM2 interleaved, each node's bar
(the dip bar over the left half, the din bar over the right) lies over drains of the
other node, and those drains reach their own node through a cross line over the stripe,
which couples to every gate, drain and source region it passes and to the other bar
(about 0.15 fF a um of met1 there: a 2 um longer line added 0.32 fF to dip). The two gate
tracks below the stripe ran 140 nm apart, the inn track 0.3 um from the nt bar. Tried:
cross lines on met3 with their via stacks (dip 7.64 fF); jogs to keep the lines apart
(no gain). Kept: drains contacted on the top 40% of the stripe and sources on the bottom
40% (two licons each), lines 0.14 um wide between their contacts, one line height a node
(dip 1.33, din 1.70 um), bars 0.23 um wide, the gate tracks 0.37 um apart, the nt bar
lower: dip 7.28, din 7.22, s 3.56 fF (`make layout` at 8d8f405). dip and din stay 0.8 fF
over the mirrored pair, above the 0.5 fF budgeted for each (open); 0.66 fF of dip is to din,
the two nodes that rise together in evaluation (0.04 fF before); s lost 1.3 fF with the
s bar (its 1.7 fF to nt) gone into the stripe.

## One gate track nearer the stripe: 3.6 mV of systematic offset (comparator layout, R18)
Seen: `signoff sim signoff/channel.toml cal --corner tt --samples 0` on the extraction of
7c480d6: offset before calibration 3.62 mV (code 62 after calibration) against -0.38 mV
(code 65) on the mirrored pair (same run, main line). Cause: XM2's gate track ran nearer
the stripe all along and XM1's nearer the nt bar: inn had 0.36 fF more to s, inp 0.38 fF
more to nt (netcap of the extraction), and s and nt swing in evaluation while the gates
float on C_loc. Fix: the tracks change places under the centre, XM1 by a met1 step and
XM2 by a poly jumper, so that each gate runs near on one half and far on the other:
0.12 mV before calibration, code 64 (same run at 8d8f405). inn keeps 0.43 fF more than
inp (the jumper's poly and li over the well), to static nodes.

## Dummy gates left floating (comparator layout, R18)
Seen: first `make layout` of the interleaved pair: "the layout does not match the
schematic": two lvt gates on nets of their own. Cause: the dummy fingers' poly stopped at
the 0.13 um endcap, 0.09 um short of their contact head. Fix: the dummy gates reach down
to their heads like the pair's.

## Heads and pads too close (comparator layout, R18)
Seen: `signoff run signoff/comparator.toml --only drc,lvs`: KLayout m1.2 and Magic met1.2
(24) between a gate track's contact pad and its riser via 0.36 um away, and licon.9 +
psdm.5a (5) between the trim bars' heads and the dummies' outer diffusion. Fix: pads
closer than 0.5 um are joined by one met1 box; the trim rows start 0.66 um outside the
stripe. With the trim rows, the pocket's XHS moved out; its clkb head, midway to XM7,
then met the end of the clkb met3 line by 20 nm (at nf = 12 it missed it: met3.6). The
head now stays 0.655 um from XM7, as before.

## Cross lines shared a height (comparator layout, R18)
Seen: drawing the pair at nf = 4 (a copy of the schematic, `signoff run ... --only
drc,lvs` in a scratch copy): LVS shorted dip to din. Cause: the first routing let both
nodes' cross lines use one height away from the centre, which only the antisymmetric
order (ABBABAAB at nf = 8) keeps apart; at nf = 4 (ABBA) the dip line ran through the din
contacts. Fix: one line height a node. The rest of the floorplan is drawn for the
present pair: at nf = 2, 4, 10 and 12 the stripe meets the tail switch, the input
switches or C_loc (DRC), so the script now stops with a message outside nf = 6 or 8 at
2 um fingers; nf = 6 passes DRC and LVS.

# Power at every seed (review R17)

Figures: `signoff sim signoff/channel.toml BENCH --corner C` on the extracted core, unless a
note names a scratch copy of a run folder (`build/`, not kept) with one change made by hand.

## Power above the 5 % margin at every seed (R17)
Seen: `power` at tt, 10 seeds, 0.2 ns steps (first deck of this branch): 31.73 to 32.35 uW,
switched 282 to 289 fC a cycle. The charge by supply (scratch copy of seed 3 with one supply
a block): comparator core 204 fC, clock buffer 72, output latch 12, the rest 0.6; of the
core, dip and din 120, s 55, the outputs 30 (node sweep). Cause: after lock the clk line of
the comparator (8 fF of wire and the half unit's refresh PMOS, with the inverter it fed)
still toggled though the half unit's line is low; the vbp reference ran 0.5 uA; the cross
pairs, and the s reset, were larger than their job. Fix: aucal_clkgate (clkg = NAND(xb,
cal) on the comparator's clk pin, high after lock), the vbp reference at 1:4 (0.25 uA),
XM3/XM4 W 1.5, XM5/XM6 W 1, XMr W 0.42: 29.24 to 29.67 uW, 260 to 265 fC (power, tt, 10
seeds). Not taken: a narrower tail switch and a stronger clkb driver (below).

## The node sweep counted charge twice (power bench)
Seen: the first breakdown, with the clock held high and all six nodes (nt too) swept
together to the far end of their swings, summed to 242 fC against the core supply's 198
(a remainder of -44 fC; power, tt, nominal). Cause: nt is never reset: it lends charge to s
at the clock edge and the tail source refills it, so it costs nothing of its own; the output
that only peaks was swept against the others falling, which counts their coupling twice;
and s was driven far from nt across the closed tail switch. Fix: the sweep runs in the reset
state, from each node's reset level to its level at the end of an evaluation, the peaking
output alone, nt not counted: remainder -1.6 to -4.0 fC (power, tt, 10 seeds).

## An ideal switch closing stopped the transient (power bench)
Seen: "Timestep too small ... bclk#branch" as the sweep's switches (ngspice sw, ron 0.1 ohm,
roff 1e14 ohm) closed. Fix: each source reaches its node through a behavioural conductance,
1 S times the control level, which is exactly 0 while open.

## The sweep's triangle missed its peak (power bench)
Seen: a test deck: 10 fF swept by 1.6 V read 15.76 fC, and beside 10 kohm to ground the two
halves did not cancel (135 fC). Cause: a pulse altered in a stopped transient sets no
breakpoints, so the steps straddled the peak. Fix: the sweep's pulses are in the netlist at
fixed times (tsweep), with a 1 ns flat top: 16.00 fC, and 15.95 fC beside the 10 kohm.

## Node vectors shadowed the deck's times (power bench)
Seen: "no such vector vf" at every seed once the trim pins t6..t0 were saved. Cause: the
saved nodes t1 and t2 took the names of the deck's window times. Fix: pins tr6..tr0.

## A narrower tail switch leaves its well apart (layout)
Seen: `make layout` with XMsw W 4 or 5 (was 6): "port vdd lacks 1 pfet_01v8 body; unmatched
nets of the layout: well@(-0.87,-4.78)". Cause: layout/comparator.py draws the switch at
fixed coordinates, and below W 6 its well no longer joins the tail's. Kept: W 6. At W 4 the
worst seed read 0.66 uW less (scratch copy of the power run, the extracted netlist scaled),
a lever for the layout script.

## A faster clkb fall moved the trim LSB (clock buffer)
Seen: clkb driven by an inv_1 in place of the clkinv_1: 0.33 uW less at the worst seed, but
trim's LSB at fast_hot 1.280 mV against 1.236 (trim, fast_hot, default tolerance; 1.249 in
the final run). Fix: clkinv_1 kept on clkb. (The inv_1 stages in front of it read
slow_cold's LSB 0.80 against 0.75 mV with the former clkbuf_1, at the default tolerance
only: 0.711 at reltol 1e-4, next note; scratch copies.)

## Trim figures move with the solver's tolerance (trim bench)
Seen: on this branch trim at tt read monotonic 0 and dnl_lsb 1 (codes 15 and 16 alike) and
slow_cold dnl_lsb 0.517 at ngspice's default reltol (trim, tt and slow_cold). The same run
folders with reltol 1e-4: tt LSB 1.043 mV, DNL 0.478; slow_cold 0.711, 0.416; fast_hot
1.244, 0.455; monotonic at all three, each code moved by up to 3 mV. The main line's core
at reltol 1e-4: tt 1.022 mV, DNL 0.448; fast_hot 1.207, 0.472. At reltol 0.8e-3 the tt run
of this branch read DNL 0.46, monotonic 1 (scratch copies of the trim run folders). Cause:
the bisection's decisions at the default tolerance scatter by more than the 0.06 mV step,
as the 1 ns steps did in the cal bench. After the merge the main line read DNL 0.581 at
tt (trim, tt, default tolerance). Fix: `option reltol=1e-4` in benches/trim.sp: tt 1.040 mV,
DNL 0.490; slow_cold 0.712, 0.398; fast_hot 1.254, 0.483 (trim, three corners); a run takes
about 130 s against 85 s. The first clock edge moved from 5 to 1 ns (the second decision is
read 10 ns after its edge, as before) takes 4 ns from each trial: fast_hot and slow_cold
read the same codes to the last digit.

# Comparator closure: crossing corners and run time (issue 12)

## Trim rows at the crossing corners (crossings_trim, three attempts)
Seen: trim.lsb_mV 1.38 at fs 1.8 V 27 C against 1.3, trim.dnl_lsb 0.62 at ff 1.98 V -40 C
and 0.52 at fs (doc/crossings.md, make crossings at e1b0ae1, extracted). Attempts, each
`signoff sim crossings/crossings.toml trim --corner C` on the extracted core after the power
merge (6e89778), the three main corners with `signoff sim signoff/channel.toml trim`:
1. The trim deck at reltol 1e-4 (note above): ff 1.98 V -40 C LSB 0.919 mV, DNL 0.451
   (met); fs LSB 1.308 mV, DNL 0.757: the 111 -> 112 step read 0.31 mV, bit 4 (16 units
   on inv_2) weighing less than bits 0 to 3 together.
2. Bus drivers doubled, bit 4 on inv_4 and bit 5 on inv_8, so each line's bounce under its
   units' channel current is a smaller share of a unit: fs LSB 1.308 mV, DNL 0.514 (the
   64 -> 65 step, 1.90 mV, is 1.51 of its side's LSB); ff 1.98 V -40 C 0.921 mV, 0.449; at
   the main corners tt DNL 0.437 (from 0.490), slow_cold 0.385, fast_hot 0.478. Kept.
3. Tail current at 0.75 (the vbp diode of three tail fingers in series, not four; a scratch
   copy): fs LSB 1.218 mV (met) but DNL 0.544 (64 -> 65 at 1.54 LSB); spans 41.3 / 42.2 mV
   at slow_cold and 41.6 / 42.8 at ss 1.62 V -40 C against 40; clk_to_out 4.51 ns at
   fast_hot against 3.66 (delay). Not kept. (Five fingers, 1.25 times the current, read fs
   LSB 1.403 mV: the LSB follows the pair's I/gm.)
Cause: the LSB follows the pair's I/gm, largest at fs (slow PMOS); the one-sided arrays
load the node more as the code leaves mid code, so the steps shrink outwards and the centre
step stands at 1.5 LSB where I/gm is largest. What would mend it: a fixed capacitance on
each integration node (less compression; 1 fF on each node costs about 0.32 uW, with 0.36 uW
left at the worst power seed), or arrays whose units move between dip and din (constant
node load), a redesign of the arrays and their layout. Open on signoff/pending with the
figures of attempt 2 in `make crossings` at 2e514c9 (trim trials 4 ns shorter): fs LSB
1.307 mV, DNL 0.522; the seven other crossing corners meet both rows (doc/crossings.md).


## Sign-off run time over the 80 run-minute budget (review R6)
Seen: after the power merge and the fixes above the sign-off summed 85.7 run-minutes in
the channel configuration alone (`make test` at 8db865d, 2026-12-23 22:43: cal 31.7,
channel 24.9, delay 8.6, trim 6.9, bus_driver_min 5.4, power 5.4, flow 2.3), and one cal
seed at slow_cold gave no value (next note). Tried: fewer runs side by side (delay at -j 3
alone, 158 to 162 s a run, against 162 to 184 s at eight; channel 474 to 600 s either
way): not the cause. The trim deck at reltol 3e-4 (86 to 116 s a run against 130): DNL
0.531 at fast_hot and 0.675 at ff 1.98 V -40 C (scratch copy, trim and crossing trim):
the scatter returns, not taken. `option bypass=1` in the power deck: 7 % faster, the
power 0.02 uW off (a scratch copy of one power run): not taken. A breakpoint-free clock
source (a B-source): slower. Kept: the cal bench's offset before calibration (phases 6
and 7, about 14 % of a run) only with cal_before = 1, outside the sign-off (make
corners will run it); the power bench averages 25 clocks instead of 50 (each seed at
its same code read between 0.01 uW less and 0.12 uW more, the bus drivers also changed
between the two runs); the trim trials 4 ns shorter. `make test` at 2e514c9: 77.6
run-minutes with the logic and flow benches, 75.6 without; the clean-clone CI run of
2e91d20, the same benches, 82.4 and 80.5 (the machine's speed moved by about 6 %).
After the changes below, the clean-clone CI run of e56c77a: 78.4 and 75.9.
Then, to keep a margin: the delay bench finds each history's offset to 0.125 mV (0.5 mV
for the 10 mV edges alone, comparator configuration) instead of 0.06 mV, and the
repeated-decision offset between code 64's two history offsets (12 steps over +/-5 mV
before); the trim bench predicts code 15 and searches adjacent codes over +/-2 mV in 6
steps (same 0.0625 mV). Figures: clk_to_out unchanged to 0.002 ns, at 1 mV within
0.014 ns, q_glitch 0.73 to 0.94 % against 0.67 to 0.92 (delay, three corners); trim
rows unchanged but slow_cold DNL 0.397 against 0.385 (the search paths differ by a step);
bus_driver_min still caught (DNL 2.06 at tt). Tried and not kept: the glitch trials at
0.2 ns steps (q_glitch 0.22 % at fast_hot against 0.76: the short spikes were
undersampled). The doubled trim bus drivers (crossing trim, attempt 2) cost about 6 % of
every channel deck's time (24 more kit transistors; one power run alone 23.9 s against
22.6 s with the former drivers): kept for the DNL margin at tt (0.44 against 0.49).

## A cal seed lagged into its fine ramp (cal bench, slow_cold)
Seen: "comparator fired at edge 3: fewer than 4 reads of the ramp before it" at slow_cold
sample 2 (`make test` at 8db865d). The 20 nA approach of phase 2 stopped at a read 7.3 mV
above the threshold (its stop level 14 mV above the coarse decision), and the lagging
column fell 5.6 mV more by the next read, so the 1 mV a clock stretch ended at once and
the fine ramp began 1.7 mV above the decision. Fix: the 20 nA stretch stops 20 mV above
the coarse decision (all 30 seeds gave values in `make test` at 2e514c9).

# The model and its bench (issue 14)

## The column step had not settled by the next edge (model bench, latency deck)
Seen: model_latency.sp at tt, first version: with the column stepped to 1 mV below the
threshold 9 ns before an evaluating edge, that edge did not decide. Cause: in each reset
phase the sampling switch shares C_loc's 130 fF, still holding the earlier sample, with
the column behind its 25 kohm; at the edge the column was 0.5 mV above the threshold.
Fix: the step comes just after an edge, and the deck takes the first decision after it
and reads its overdrive 0.3 ns before that edge (0.71 mV at tt).

## Latency printed in seconds under a name in ns (model bench)
Seen: the first tt run printed t_d_ns = 2.8e-9, so every model time fell on the clock's
20 ns grid, and the error at 10 nA read 0.000 %. Cause: model_latency.sp echoed the
difference of two times in seconds. Fix: the deck scales to ns. The figures then match
the transistor reference's own record at tt: the integration starts 10.62 ns after a
rising edge (deck 10.65 ns) and out rises 2.88 ns after its edge (deck 2.82 ns).

## Table points beyond the integrator's limit (model)
Seen: the first model bench run at tt stopped in scipy's quad with "The input is
invalid". Cause: the leakage table from the 2 mV sweep gave over 200 break points, quad's
default limit. Fix: quad's limit follows the number of points (aucal/model.py), and the
bench takes the leakage every 10 mV and C(V) in 10 mV bins.

## Absolute tolerances that passed wrong femto-scale values (tests)
Seen: while writing tests/test_model.py, `30e-15 == pytest.approx(15e-15, rel=1e-9)` is
true: pytest.approx's default absolute tolerance is 1e-12, so two wrong noise terms
passed. The same default sat in the checks of Q in tests/test_measure.py and of the
capacitances in tests/test_netcap.py, and np.allclose's default absolute tolerance (1e-8)
let the model bench's reader accept 20 nA for 10 nA (caught by its garbled-input test).
Fix: `abs=0` and `atol=0` wherever the values are that small.

## The model's drift read a quarter low (model bench, R15)
Seen: the first model bench took each held code's offset as mid + (c - 64) x the mean
LSB (from codes 0, 64, 127): 45.7 uV/K at code 84 at tt (make model at 2e5653f), against
59.8 uV/K from 27 to 85 C on transistors (make drift at aaa20d3). Cause: the trim is not
linear about mid: 1.29 mV a unit over codes 44 to 84 against 1.04 mV mean at tt. Fix:
the model bench measures codes 44 and 84 at both temperatures; the model then reads
57.8 uV/K (make model at 6c04bfe).
