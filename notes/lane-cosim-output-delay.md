# lane: the co-simulated logic's lines a nanosecond late

- What failed: the interpolator's lines moved at the wrong edge. In the lane run at typical (working
  run on the cells of 4be8b22 with the bench's breakpoint-free clocks), the logic registers its lines
  on the word clock's falling edge, so that the line latches, open while the word clock is low, pass
  them at once. The lines crossed mid-rail 20 ps after the word clock's rising edge instead, just after
  the latches closed, and reached the mixers a whole word clock phase later (12.75 ns for a change
  registered at 10.70 ns). The loop's update toggle came out at the falling edge in the same way.
- Cause: d_cosim holds every output of the co-simulation for its parameter `delay`, which defaults to
  1 ns; the lane deck never set it, and the logic's clock to output of 100 ps (LOGIC_OUT_PS) was
  defined in the bench and not used. A two-flop test deck (Icarus, clock rising at 1.01 ns) gave its
  output at 2.02 ns with the default and at 1.12 ns with `delay=100p`.
- Fix: the lane deck's d_cosim model takes `delay=100p`. The sampler bench's co-simulation reads its
  trims only at the end of the run, so the delay bears on nothing there.
- Runs: a test deck of one flop on each clock edge; lane bench at typical, working runs before and after.
