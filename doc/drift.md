# Drift of the calibrated offset over temperature (review R15)

Hand-written from the run `make drift` (`signoff sim signoff/channel.toml drift --corner
tt,slow_cold,fast_hot`) at commit aaa20d3, no uncommitted changes, 2026-12-24 01:44 to
01:46 UTC, 101 to 107 s a run. The comparator is the drawn core, extracted by signoff;
the bias, column sink, pixel, output latch and line drivers around it are schematics.
No mismatch: every device is at its corner's nominal.

## Method (benches/drift.sp)

The circuit of the trim bench (benches/trim.sp): the threshold from a pixel in reset on
its column sink, minus the step, through 10 kohm with C_vth; col from a bench source
through 25 kohm with C_col; the clock into aucal_clkbuf; cal = 0; the trim lines driven
as the logic decodes a code. Steps of at most 0.2 ns, reltol 1e-4.

- Codes held: 44 (20 units below mid), 64 (mid), 84 (20 units above mid).
- Temperatures: -40, 27 and 85 C, set in the deck (`option temp` before each
  temperature's operating point and searches). The process and supply are the corner's.
- At each temperature: the operating point, vth = col reset level - step, then at each
  code a 14-step bisection of col - vth over +/-128 mV (16 uV), a transient of two clocks
  a trial, the decision read at q 10 ns after the second edge.
- Printed: vos_codeC_tT_mV (T = m40, 27, 85), lsb_mid_tT_mV = (Vos(84) - Vos(44)) / 40,
  col_reset_tT_V, drift_codeC_uV_per_K (least-squares slope over the three
  temperatures), shift_codeC_mV = Vos(85 C) - Vos(-40 C).

The temperature takes effect: ngspice reports 43 analyses at each of -40, 27 and 85 C
in each run log, and the column reset level that the deck reads at tt (1.02795,
1.05968, 1.08298 V) equals, to the printed digits, the sink bench's at the same
temperatures set by signoff's own `.temp` (`signoff sim signoff/channel.toml sink
--corner tt --at temp=-40,27,85`, same commit: 1.02795, 1.05968, 1.08298 V). At each
corner's own temperature Vos(64) agrees with the trim bench's offset_mid_mV of
`make corners` within the trim bench's 0.0625 mV step (tt -0.023 / -0.026 mV,
slow_cold -0.070 / -0.054 mV, fast_hot -0.023 / -0.048 mV).

## Figures (extracted comparator core, no mismatch)

Offset Vos (mV) at each held code, and the trim step about mid code:

| process, supply | T (C) | Vos code 44 | Vos code 64 | Vos code 84 | LSB about mid (mV) |
|---|---|---|---|---|---|
| tt, 1.8 V | -40 | -20.93 | 0.05 | 20.82 | 1.044 |
| tt, 1.8 V | 27 | -26.12 | -0.02 | 25.66 | 1.295 |
| tt, 1.8 V | 85 | -30.01 | -0.10 | 29.13 | 1.479 |
| ss, 1.62 V | -40 | -17.30 | -0.07 | 17.05 | 0.859 |
| ss, 1.62 V | 27 | -23.74 | -0.15 | 23.10 | 1.171 |
| ss, 1.62 V | 85 | -28.13 | -0.23 | 27.15 | 1.382 |
| ff, 1.98 V | -40 | -23.21 | 0.18 | 23.29 | 1.163 |
| ff, 1.98 V | 27 | -27.98 | 0.09 | 27.63 | 1.390 |
| ff, 1.98 V | 85 | -31.40 | -0.02 | 30.80 | 1.555 |

Drift (least-squares slope over -40, 27, 85 C) and shift from -40 to 85 C:

| process, supply (corner) | code 44 | code 64 | code 84 |
|---|---|---|---|
| tt, 1.8 V (tt) | -72.7 uV/K, -9.08 mV | -1.2 uV/K, -0.16 mV | +66.6 uV/K, +8.31 mV |
| ss, 1.62 V (slow_cold) | -86.9 uV/K, -10.83 mV | -1.2 uV/K, -0.16 mV | +81.0 uV/K, +10.09 mV |
| ff, 1.98 V (fast_hot) | -65.6 uV/K, -8.19 mV | -1.6 uV/K, -0.20 mV | +60.2 uV/K, +7.52 mV |

## What it says

- The comparator's own offset at mid code hardly moves (at most 1.6 uV/K); the trim's
  step does: about mid code it grows by 42 % (tt), 61 % (ss, 1.62 V) and 34 % (ff,
  1.98 V) from -40 to 85 C, so a held code's offset drifts in proportion to its distance
  from mid: 60 to 87 uV/K at 20 units.
- A die whose mismatch offset sets its code 20 units from mid is trimmed by about 20 mV;
  if that mismatch offset (mostly threshold mismatch) does not move, its calibrated offset
  drifts as the held code's: calibrated at -40 C and used at 85 C it is off by 7.5 to
  10.1 mV, against the 3 mV limit. At 81 to 87 uV/K (ss, 1.62 V) the 3 mV is used up by
  35 to 37 K of change after start-up; about 20 K once the largest offset after
  calibration over the corners' seeds is counted (1.33 mV, fast_hot, doc/corners.md).
- Not run here: mismatch seeds (the drift of the mismatch offset itself, which R15
  expects to be small), codes further from mid (if the drift grows with the distance
  from mid, the rail codes, 64 units away, drift about three times as much), and a recalibration after a temperature change. The
  bench has no sign-off row (`signoff run` does not run it).
