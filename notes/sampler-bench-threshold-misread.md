# sampler bench: a threshold read across the CTLE's overshoot (design review W5)

- What failed: `make sampler-seeds` on 532232d stopped at slow_cold, at both wire loads, at seed 41.
  Step A's first decision of D0 fell in the CTLE's overshoot after the one-period jump to the ramp's
  start, so D0 read 0 at -61.7 mV and 1 at -28.4 mV, and `threshold()` took the middle of that
  33.3 mV gap, -45.05 mV. The logic trimmed D0 to 41 on it, and in step C D0 decided 0 over the whole
  of the widest ramp (-31.6 to +19.9 mV). The bench as it was at 643f6b8, run again on seed 41 at
  slow_cold, gave these same figures. The "slope dependence" of the `sampler-seeds-slow-cold`
  pending row is this misread.
- Cause: the CTLE overshoots a jump by up to two thirds of it within the first period. A deck of step
  A with the start level held six periods (seed 41, slow_cold) read D0 at -63.3 mV in that period on
  a level of -37.8 mV. In the next period every sampler lay within 1.0 mV of the level (0.3 mV at
  slow_hot with doubled loads and at fast_cold). `threshold()` took the middle of any gap, however wide.
- Fix: every ramp holds its start level for one period before its first counted decision (steps A
  and C, the second ramps of step A and both parts of the over-range ramp), and `threshold()` stops
  the bench with the gap when the last 0 and the first 1 lie more than two of the ramp's steps apart.
  A wide gap is never taken for a missed crossing, so no caller widens the ramp on it.
- A second cause of wide gaps: a sampler's decision kicks the shared CTLE output, and the next
  sampler in phase sees its level move by up to 1.6 mV (typical) when that decision changes. In step
  C the four samplers are trimmed together and change within a few decisions of each other, so on the
  1 mV ramp that step C had, the first run of the fix stopped at typical on seed 67 (E0: last 0 at
  -1.57 mV, first 1 at +0.89 mV, 2.45 steps). Seeds 67, 79 and 83 had six such readings of 2.4 to 2.6
  steps. Step C's ramp is therefore widened about its middle to at least 2 mV a decision. Its
  residuals are then read to about 1 mV rather than 0.5 mV, and the worst residual at slow_cold over
  16 seeds rose from 4.54 to 5.85 mV. The widest gap in the run below was 1.70 steps (typical).

All 16 named seeds of `make sampler-seeds` on c060ab9 (the bench run by hand a corner at a time, the
command of the Makefile's target, run folders under /tmp/helper-sampler/seeds2):

| Corner | Loads | Seeds | Worst residual (mV) | Residuals within (mV) | Trims, least / most | LSB (mV) | Over-range flagged, others calibrated |
|---|---|---|---|---|---|---|---|
| typical | nominal | 16 | 5.08 (seed 67, E1) | -5.08 to +1.58 | 44 / 79 | 2.002 | 1, 3 |
| slow_hot | nominal | 16 | 3.94 (seed 163, D0) | -3.94 to +2.47 | 42 / 79 | 1.898 | 1, 3 |
| slow_cold | nominal | 16 | 5.85 (seed 163, E0) | -5.85 to +3.39 | 42 / 79 | 1.901 | 1, 3 |
| fast_cold | nominal | 16 | 3.08 (seed 11, D1) | -3.08 to +3.08 | 44 / 79 | 2.104 | 1, 3 |
| slow_hot | doubled | 16 | 3.97 (seed 97, E1) | -3.97 to +2.96 | 41 / 80 | 1.898 | 1, 3 |
| slow_cold | doubled | 16 | 5.79 (seed 163, E0) | -5.79 to +3.28 | 42 / 79 | 1.901 | 1, 3 |

Seed 41 at slow_cold now reads D0 at -26.99 mV at trim 64 (0 at -28.92 mV and 1 at -25.04 mV, 0.89
of the ramp's 4.34 mV step apart). The logic trims it to 52 and its residual is -4.52 mV, seed 41's
worst. With the 1 mV step C of e778e6c it was trimmed to 51 with -2.05 mV.

The sign-off's sampler bench at typical (`signoff sim signoff/lahar.toml sampler --corner typical
-j 1`) read 4.126 mV (5.439 mV with doubled loads) against 3.622 mV (5.418 mV) on 643f6b8. The
holds add 5.4 % to the transients' time points (6,630 to 6,990 at typical). Its CPU was 74 and
75 CPU-s before and 94 and 96 CPU-s after, in runs on a shared machine where the unchanged DAC decks
took 10.4 to 20.7 CPU-s.

- Runs: working decks of step A with a six-period hold (seed 41 at slow_cold, slow_cold with doubled
  loads, slow_hot with doubled loads and fast_cold); the bench of 643f6b8 on seed 41 at slow_cold;
  `--seed 41` at slow_cold at both loads on e778e6c; all 16 seeds at the six corner and load pairs
  on e778e6c (/tmp/helper-sampler/seeds, stopped at typical, the others read) and on c060ab9;
  the sign-off bench at typical, twice on 643f6b8 and twice on c060ab9.
