# lane: fast_cold stalls at a 3 ps step where the logic's first line change lands

- What failed: the sign-off run's CPU. In the release run of 28a7c51 the fast_cold lane bench took
  30.0 CPU minutes where the other corners took 14.7 to 16.2: its transient aborted with "Timestep too
  small; time = 1.03502e-08, timestep = 3.75e-24: cause unrecorded" after 10.7 wall minutes at a 3 ps
  largest step, and the bench ran the whole deck again at 2 ps (18.9 wall minutes), as it does for any
  stall. Its figures are those of the 2 ps run, and they equal the earlier sign-off runs' to the last
  digit, so it stalled there too.
- Cause: 10.35 ns is where the logic's first registered line change reaches the interpolator's lines
  (the loop's first update at 9.79 ns, the lines registered on the next falling edge of the word
  clock plus 100 ps), a 20 ps edge from the co-simulation's bridge. At fast_cold's fast devices ngspice
  cannot take that edge with a 3 ps ceiling; the other corners can.
- Fix: the bench starts fast_cold at 2 ps (`FIRST_TMAX` in `benches/lane.py`), the step with which its
  figures were always made, and no longer spends half a run finding the stall again. The figures are
  unchanged; the stall itself is not mended.
- Runs: the release run of 28a7c51 (`signoff run --release` from a clean clone), its lane folders.
