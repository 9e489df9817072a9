# Bench clocks: breakpoints at every corner of the I/Q pwl

- What failed: the budget. The model's interpolator sweep at typical took 124 CPU-s for 8.9 ns, an
  average step of 1.74 ps under a 3 ps ceiling (5,088 points), and every deck with the bench's I/Q
  clocks ran at about that pace.
- Cause: the four I/Q clocks were pwl sources with four corners a period each, eight distinct corners
  every 125 ps. ngspice sets a breakpoint at each corner and restarts its step at a tenth of the gap
  after it, so the step never grew to its ceiling. The transmitter's pwl and the interpolator lines of
  the pi bench did the same at each of their corners.
- Fix: the bench clocks, the transmitter and the pi bench's lines are B sources whose value is a pwl of
  time (the clocks a periodic trapezoid through `floor`), the same waveform with no breakpoints. The
  sweep then took 71.6 CPU-s over 3,396 points.
- Equal results: against the same deck at a 1 ps ceiling, where the two forms agree within 0.006 ps at
  the mixer and 0.025 ps at the c2mos output, the pwl form at 3 ps was off by at most 0.05 and 0.49 ps,
  and the B form by at most 0.10 and 0.54 ps. INL at the c2mos output: 4.83 deg (pwl), 4.33 deg (B
  source), 4.57 and 4.55 deg at 1 ps. A sinusoid-like clock (tanh of a sine at the same crossing slope)
  was cheaper still but moved the INL by 1.1 deg, because the mixer weighs the clocks' shape, so it was
  not taken.
- The pi bench at typical gave the same: INL 4.33 deg with the pwl sources and 3.63 deg with the B
  sources at a 3 ps ceiling, 3.96 and 3.89 deg at 1 ps, no reversal and no glitch in any of the four
  runs, 685 and 422 CPU-s at 3 ps (13,941 and 8,378 points). The whole lane deck at typical went from
  11,970 points to 7,161 over 21.1 ns, which puts its average step at the 3 ps ceiling; a 4 ps and a 5
  ps ceiling both stopped with "Timestep too small" early in the run.
- Runs: the model's sweep deck, the pi bench and the lane bench at typical, working runs on the cells
  of 4be8b22, each variant once.
