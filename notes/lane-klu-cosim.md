# lane: KLU against the co-simulated logic

- What failed: the budget. With the logic's clock recovery in the deck through d_cosim, a lane run cost
  several times a run at a static code: the early run at slow_cold took 39 minutes of wall time in the
  sign-off run of 7f8a076, and the whole of `make test` took 271.0 CPU-minutes against 200.
- Cause: `.option klu` with XSPICE's bridges. The early deck of bench lane at slow_cold (start code 8),
  cut to 3 ns: with KLU 1477 CPU-s, 92,454 Newton iterations over 3,347 timepoints (504 rejected); the
  same deck with ngspice's default solver 146.5 CPU-s, 8,486 iterations over 1,654 timepoints (27
  rejected). The same deck at a static code and no bridges, with KLU, took 108.6 CPU-s and 5,192
  iterations. Cut to 0.6 ns, 100 ps bridge edges in place of 20 ps changed nothing (the same 11,670
  iterations), and the bridges' outputs into 1 fF dummies in place of the interpolator's lines cost the
  same as the real deck, so the cost lay in the solver, not in the lines.
- Fix: the lane deck leaves KLU out. The whole early run at slow_cold without it took 735 CPU-s and
  gave the same figures as the sign-off run with it: 0 errors in 176 bits, eye 66.82 mV (model 68.60),
  the code 8 to 9 at 13.66 ns, every handoff the same to 0.01 ps; the sampler input differed by at most
  1.0 mV anywhere.
- Runs: the early deck of bench lane at slow_cold, whole and cut to 3 ns and 0.6 ns, each variant run
  once with the same logic build.
