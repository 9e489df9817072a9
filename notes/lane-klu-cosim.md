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

## Revisited on ngspice 45 and today's lane (KLU kept)

- What changed: the same comparison on today's lane deck (1,626 transistors, the logic's CDR in d_cosim,
  largest step 3 ps, 2 ps at fast_cold) no longer shows the blow-up. Cut to 5 ns at typical, both solvers
  took 1,688 time points with none rejected, 7,786 Newton iterations with Sparse 1.3 and 7,798 with KLU,
  and 71 against 62 CPU-s. Of the Sparse run's 67 s of transient, 58 s was the devices' load, 5.6 s the
  factor and 1.7 s the solve.
- Whole runs (`benches/lane.py --params` with the model's parameters of one run of `model_runs.py` at
  each corner, so both solvers started from the same code and trims), CPU of the bench in minutes:

  | Corner | Sparse 1.3 | KLU | Printed figures |
  |---|---|---|---|
  | typical | 5.5 | 4.3 | all the same |
  | slow_cold | 4.6 | 4.1 | all the same |
  | fast_cold | 6.5 | 5.7 | the same but four clock-pin levels, 0.1 mV apart |
  | slow_hot | 4.4 | 3.8 | the same errors, codes, trims and handoff margin; eye 170.86 against 170.96 mV, clock-pin levels within 0.2 mV and spacings within 0.01 ps, loop delay within one time point |

  The runs shared the machine with other simulations, so their CPU moves by some percent from run to run.
- Fix: the lane deck takes `.options klu` again. The largest step stays as it was: at typical a 4.5 ps
  ceiling took 1,434 time points with 214 rejected and as many Newton iterations (65 against 62 CPU-s over
  the first 5 ns), and 6 ps stalled at 2.6 ns.
- Tried in the same way on the sampler bench's transient decks (typical, two seeds): 77 CPU-s with KLU
  against 75 without, so that bench is unchanged.
