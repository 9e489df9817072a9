# sampler: the threshold depends on the ramp's direction at slow_hot

- What failed: the over-range case's step A, read on a falling ramp, gave thresholds that the rising
  ramp of its step C did not meet, and at slow_hot with doubled wire loads E1's residual came out at
  +8.68 mV. Step C decks of seed 11 run again with the same ramp reversed gave these thresholds
  (rising less falling, D0 E0 D1 E1): 0.45, 0.10, -0.25 and 0.07 mV at typical; 2.49, 3.26, 2.67 and
  6.43 mV at slow_hot; more than 4.2, 5.60, 3.88 and more than 7.1 mV at slow_hot with doubled loads
  (two samplers did not change on the falling ramp). The shift of the over-range case was not
  applied in these runs.
- Cause: not found. A sampler that decided 1 at the last edge decides 1 again further down, so each
  decision carries part of the one before. Nrdp and Nrdn are sized to recharge dip and din within
  the 42 ps of clk low at slow_hot, and a reset left short there would leave such a memory, but this
  is not checked.
- Fix: none in the cell yet. Every ramp of the sampler bench rises, so its thresholds and residuals
  are read the same way throughout, and the over-range case's step A was changed back to a rising
  ramp (note "sampler: the over-range case's ramp"). The residual row does not show the memory,
  which on data would act as a dependence on the previous decision.
- Runs: `signoff sim signoff/lahar.toml sampler` at typical and slow_hot (cwire 0.15 and 0.3 fF),
  and seed 11's step C decks from those runs by hand with the ramp reversed.
