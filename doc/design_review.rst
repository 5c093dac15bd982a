Second design review: cases on the plan
=======================================

Cases raised by reading the plan and the specification after the first review
(findings R1 to R6, ``doc/review.md``). Each case that held for the plan is entered
here in the project's own words, with what was done and the run that guards it.
Figures are in ``doc/review.md`` with the run that made them.

Case 1: the node of the half-LSB centring load
----------------------------------------------

The plan put the half-LSB load on "one node". Only one choice rounds. The SAR keeps a
trial bit while the trim does not overshoot, so without the half load it stops just
below the needed trim: the residual is 0 to -1 LSB. The half load must act against
rising codes during calibration, so that the stop point moves up by half a step and the
residual becomes -1/2 to +1/2 LSB once the load is removed. On the other node it adds
to the codes instead, and the residual grows to 1/2 to 3/2 LSB (up to about 2 mV at
1.3 mV a step), which would still pass a few seeds.

Held for the plan. Fixed in the comparator: codes 64 to 127 load the vth-side
integration node, codes 0 to 63 the col-side node (ones' complement), and the half-LSB
load sits on the col-side node, the one that codes 0 to 62 load
(``cells/comparator.spice``; its design notes in ``doc/cells.md``). The logic's
convention matches: a majority of ``cmp = 1`` (positive offset) clears the trial bit
(``rtl/aucal_cal.sv``). Guard: the project's row ``offset_shorted``
(``cal.offset_shorted_mV <= 1.15``, LSB/2 plus DNL), 10 seeds at every corner; the logic
bench's residual check (the model of comparator and trim must place the half load on the
same node) comes with the logic bench and is on ``signoff/pending`` until then.

Case 2: the 50 mV allowance in the tail saturation row
------------------------------------------------------

The plan applies the follower's lowest output (reset level - step - 50 mV) to both the
column sink and the comparator's tail. A lower input is harder for the NMOS sink but
easier for the PMOS tail, whose source-drain voltage falls as the input common mode
rises. In use the column passes the threshold by only a few mV before the decision
(about 0.2 mV/ns at 10 nA, and the latency is one clock), so the tail's real worst case
is with both inputs at vth, not 50 mV below.

Held for the plan. The tail bench prints both: ``tail.sat_margin_mV`` with the inputs at
the follower's lowest output (the locked row), and ``tail.sat_margin_vth_mV`` with both
inputs at vth, held by the project's row ``tail_sat_at_vth`` (>= 0 mV at slow_cold).
The sink keeps the 50 mV allowance (``sink.compliance_margin_mV``).
