# Column levels and the threshold step

All figures: **schematic** (cells/pixel.spice, cells/colsink.spice, cells/aucal_bias.spice,
kit models, no extraction), from `benches/levels.sp` and `benches/sink.sp`, each run with
`signoff sim` at one corner, no mismatch (nominal models). The three sign-off corners and
the four crossings were run; mismatch samples were not.

**Threshold step: 0.4 V** at the column, one value for every corner:
`vth = col_reset_V - step`. It is `.param step = 0.4` in cells/aucal_bias.spice, which
every bench that includes that file reads.

## Why 0.4 V

- Upper bound, sink compliance at slow_cold (ss, 1.62 V, -40 C): the follower's lowest
  output is `col_reset - step - 50 mV` = 0.834 - step - 0.05 V, and the sink's compliance
  there is 0.241 V, so the step may be at most about 0.54 V. At 0.4 V the margin is 143 mV,
  which leaves room for mismatch of the reset level and the sink, and for the column's real
  minimum (the 50 mV allowance is checked by the channel bench).
- Lower bound, crossing time at fast_hot: the pd swing from reset release to the crossing is
  about step / 0.89 plus ~30 mV (release kick and the follower's softer top). With
  C_pd ~29.5 fF (average over the swing), 10 nA needs a swing of 0.44 V for 1.3 us, i.e. a
  step of about 0.37 V. At 0.4 V it takes 1.41 us.
- A larger step also lowers the comparator's common mode (0.43 V at slow_cold), which the
  PMOS input pair's tail headroom prefers; a smaller one shortens the 1 nA runs. 0.4 V sits
  inside both bounds with margin on each side.

## Table (step 0.4 V)

Columns: col_reset (pixel in reset, on its sink), vth = col_reset - step, lowest = vth -
50 mV, compliance (col where the sink current has fallen 1% below its value at col_reset),
margin = lowest - compliance, pd_cross (pd where col = vth, DC), gain_sf (dcol/dpd over
the first 50 mV below reset), gain_mid (around col_reset - step/2), col_slow (pd drop for
the first 20 mV of col drop, less 20 mV / gain_mid), sel_vds (select drop in reset),
C_pd (small-signal, pd at vdd, reset off, follower running, 100 kHz), q_cross (charge from
reset release to pd_cross, transient at 10 nA), t_10nA and t_1nA = q_cross / I,
r_out (col, 1 kHz), t_reset (rst_b falling to pd within 1 mV of vdd, from pd = 1.0 V),
vbp (aucal_bias output, sink bench).

| run (process, vdd, temp) | col_reset V | vth V | lowest V | compliance V | margin mV | pd_cross V | gain_sf | gain_mid | col_slow mV | sel_vds mV | C_pd fF | q_cross fC | t_10nA us | t_1nA us | r_out kOhm | t_reset ns | vbp V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (tt, 1.80, 27) | 1.060 | 0.660 | 0.610 | 0.286 | 323 | 1.346 | 0.856 | 0.886 | 1.0 | 4.1 | 34.0 | 16.50 | 1.65 | 16.5 | 26.3 | 5.6 | 0.724 |
| slow_cold (ss, 1.62, -40) | 0.834 | 0.434 | 0.384 | 0.241 | 143 | 1.161 | 0.821 | 0.881 | 2.2 | 6.0 | 39.2 | 18.87 | 1.89 | 18.9 | 22.6 | 7.7 | 0.428 |
| fast_hot (ff, 1.98, 85) | 1.276 | 0.876 | 0.826 | 0.328 | 499 | 1.529 | 0.874 | 0.890 | 0.5 | 3.1 | 28.7 | 14.14 | 1.41 | 14.1 | 28.6 | 3.7 | 1.008 |
| crossing (ss, 1.98, 85) | 1.215 | 0.815 | 0.765 | 0.332 | 433 | 1.525 | 0.850 | 0.886 | 1.2 | 5.2 | 38.8 | 18.89 | 1.89 | 18.9 | 29.6 | 6.0 | 0.978 |
| crossing (ff, 1.62, -40) | 0.895 | 0.495 | 0.445 | 0.238 | 207 | 1.166 | 0.869 | 0.885 | 0.6 | 2.5 | 28.9 | 13.98 | 1.40 | 14.0 | 22.4 | 4.7 | 0.457 |
| crossing (tt, 1.62, 27) | 0.897 | 0.497 | 0.447 | 0.281 | 166 | 1.162 | 0.845 | 0.880 | 1.2 | 4.6 | 34.5 | 16.76 | 1.68 | 16.8 | 26.2 | 6.9 | 0.544 |
| crossing (tt, 1.98, 27) | 1.223 | 0.823 | 0.773 | 0.293 | 480 | 1.529 | 0.866 | 0.892 | 0.9 | 3.7 | 33.5 | 16.28 | 1.63 | 16.3 | 26.3 | 4.8 | 0.904 |

The sign-off corners' rows (tt, slow_cold, fast_hot) use the corners' res/cap settings
(ss: high, ff: low); the crossings were run as `--corner slow_cold --at vdd=1.98 --at
temp=85`, `--corner fast_hot --at vdd=1.62 --at temp=-40` and `--corner tt --at
vdd=1.62,1.98`. The sink bench gives the same col_reset, compliance and margin as the
levels bench (to 0.1 mV).

Notes:
- The photodiode junction alone is 32 fF at 0 V and 23 fF at 1.2 V (tt); C_add (MIM,
  2.3 x 2.3 um, ~10.6 fF) and the follower's gate bring C_pd to 28.7..39.2 fF over the
  corners. The charge between two fixed pd voltages is what sets the crossing time; the
  model takes it between the measured pd at release and pd_cross, not step / gain.
- pd sits 8..28 mV above vdd 20 ns after reset release (the reset PMOS's gate kick);
  q_cross counts from release, so it includes that.
- The select stays in triode over the whole swing: its drop is largest at reset (2.5..6 mV)
  and falls as col falls; col lags pd by at most 2.2 mV (slow_cold).
- Leakage at pd (pd at pd_cross, reset off; positive discharges pd like the photocurrent):
  +703 fA at fast_hot, -270 fA at ss 1.98 V 85 C (the reset PMOS's leakage wins there),
  0.5..0.9 fA at 27 C and -40 C, which is the floor of the bench's gmin (1e-15 S). With
  ngspice's default gmin (1e-12 S across every junction) the same bench reads 891 fA at
  tt: an artefact of the size of the 1 pA end of the range.
- C that one selected pixel adds at col: 16.3 fF (fast_hot), 17.2 fF (tt), 18.1 fF
  (slow_cold), mostly the wide select and the follower's source node behind it.

![col against pd and the sink current against col](levels.png)

The plot: `python3 -m aucal.levels plot doc/levels.png LABEL=PATH ...` on the
levels_sweep.txt that benches/levels.sp writes in its run folder, at tt, slow_cold and
fast_hot (schematic).
