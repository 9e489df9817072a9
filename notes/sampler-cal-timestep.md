# sampler: step A stalled at fast_cold

- What failed: step A of seed 11 at fast_cold stopped at 1.57 ns with "Timestep too small" at
  xsd0.pdb, with the largest step at 3 ps.
- Cause: the same stall that the lane deck meets with these models (note "lane: the whole transistor
  deck stalled at a 5 ps largest step"). ngspice cuts the step to nothing at a sampler's static pd
  inverter.
- Fix: as in the lane bench, a transient that ngspice aborts this way is run again with a largest
  step of 2 ps and then 1 ps, and the run says so in a comment line. No figure comes from an aborted
  run.
- Runs: the sampler bench at fast_cold, 4 seeds.
