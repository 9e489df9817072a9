# model runs: the interpolator sweep stalled at fast_cold after the sampler's equalizers

- What failed: the first `.ci/run` of ed555af. The lane bench at fast_cold stopped after 3.2 CPU
  minutes, because the model's interpolator sweep (`sweep.sp`, both interpolators with their real
  loads, 3 ps largest step) aborted with "Timestep too small; time = 7.56812e-09, timestep =
  3.75e-24: trouble with node l0", a line of the interpolator's latch as its code changes. The same
  deck had run at every corner on the sampler before its reset equalizers (9c73a27, and the lane at
  fast_cold on 6b6bb69).
- Cause: the equalizers put 10 more gate fins on each sampler clock pin, which the sweep loads with
  four samplers, and at fast_cold ngspice could no longer take that code change with a 3 ps ceiling.
  The stall is numerical: the deck runs at 2 ps.
- Fix: `model_runs.transient` runs a deck that stalls on a time step too small again at 2 ps and then
  1 ps, as the lane and sampler benches already did for their own decks. Decks that do not stall run
  as before, so their figures are unchanged. In the sign-off run of 10c2348 the fast_cold sweep took 226
  CPU-s, of which the 3 ps attempt ran to 7.57 of its 8.88 ns before it stalled, so the sweep now
  starts at fast_cold at 2 ps (`SWEEP_FIRST_TMAX`), the step its figures come from.
- Runs: `python3 benches/model_runs.py --corner fast_cold` (the sweep stalled at 3 ps and ran at 2 ps);
  the model bench under signoff at fast_cold on 10c2348 (relock 95 word clocks, lock 900 ppm, jitter
  tolerance 0.476 UIpp), and again on a7737df with the sweep starting at 2 ps: every parameter of the
  model equal to that of the sign-off run's fast_cold lane, the same figures, and the sweep in 107
  CPU-s in place of 226.
- Later (review W6): with each line driven through 1 kohm and its wire load, the sweep runs at
  fast_cold at 3 ps and starts there at 3 ps again (26.4 CPU-s against 34.8 at 2 ps, one machine;
  18.5 against 36.6 side by side once the sweep also dropped its two samplers, note "pi code path").
