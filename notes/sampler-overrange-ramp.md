# sampler: the over-range case's ramp

- What failed: the over-range case's step A first ran one rising ramp, coarse from far below (where
  the shifted D0's threshold lies at trim 0) and then with step A's slope across the other samplers'
  thresholds. At slow_hot with doubled wire loads E1 decided 1 from the first instant of the fine
  part (-12.4 mV) to its end, so the step ran again with twice the span. A falling ramp, fine part
  first, missed nothing, but its thresholds lay up to 10 mV below those of step C's rising ramp, and
  E1's residual at the trims found was +8.68 mV (note "sampler: the threshold depends on the ramp's
  direction at slow_hot").
- Cause: the CTLE's output leads a steep ramp. Where the ramp slowed from coarse to fine it fell back
  from -3 to -12 mV at E1's instants, so the fine part began above its planned level, and E1's
  threshold at its trim lay just below it.
- Fix: the ramp rises and holds for one period between its coarse and fine parts. At slow_hot with
  doubled loads the case then needed one step A, and the residuals of E0, D1 and E1 were -1.01,
  +0.91 and -2.84 mV.
- Runs: the sampler bench under `signoff sim` at slow_hot with cwire = 0.3 fF with each of the three
  ramps, and the case's step A deck by hand at the same corner.
