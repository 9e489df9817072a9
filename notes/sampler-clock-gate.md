# sampler: clock gate in the clk->q path

- Failed: first cut gated the clock with a NAND2 (clk, not pd) and an inverter in front of the tail
  and the resets. clk->q was 42 ps at typical and about 55 ps expected at slow (limit 40 ps at slow).
- Cause: the two gates cost 12.5 ps at typical before the tail turns on (clk 50 % at 110 ps, internal
  clock 50 % at 122.5 ps).
- Fix: a transmission gate (16 + 16 fins, on while pd = 0) passes clk to the latch, with a 1-fin
  pull-down that parks the internal clock low in pd. Adds ~3 ps; clk->q 26.4 ps typical, 35.5 ps
  slow_hot. The clk pin now sees the tail and the resets (about 9 to 12 fF, reported by the bench).
- Run: a working deck of the sampler at typical and slow_hot, written before the sampler bench existed.
