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
edge. Cause: Verilator starts every register at 0 and the FSM's synchronised reset is
already low at t = 0, so no reset edge occurs before the first clock. It is an artefact
of the simulation, not of the logic in silicon. Fix (benches): rst_n is held low over
several falling edges, and every bench waits for done before it reads anything; the
stop steps in benches/channel.sp and benches/cal.sp start with `stop when v(done) > 0.9`.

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
