# ci-budget, attempt 2: the lane deck on KLU, and the model's sweep without its unread samplers

- Tried: the lane deck on KLU again (12 to 22 % less CPU a lane run at equal figures, note "lane: KLU
  against the co-simulated logic"); the model's interpolator sweep without the two samplers that it
  does not read (30 to 50 % of the sweep, note "pi code path"). Not kept: a 4.5 or 6 ps step ceiling
  in the lane (as many Newton iterations, or a stall), KLU in the sampler bench (77 against 75 CPU-s),
  the word clock's phase measured in every pi and sweep run (96 CPU-s a corner at slow_cold).
- Run: `.ci/run` from a clean clone of 39abbda, 8 cores, alone on the machine.
- Figure: 33.2 wall and 110.3 CPU minutes with the pulse deck at 13.17 CPU-s in the run, 271.5
  reference minutes against 200.
- Note: "CI: the sign-off run with the route and no shared results is over its budget".
