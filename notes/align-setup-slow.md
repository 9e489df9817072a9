# align: setup at the slow corners

- What failed: the first sign-off run of the whole transistor lane (`signoff run signoff/lahar.toml` of
  2026-12-19 on the work tree, lane bench at every corner) lost 22 of 256 bits at slow_hot and 2 of 248
  at slow_cold, with the samplers' own decisions error-free and typical and fast_cold clean. The lost
  bits were already wrong at align's outputs (D0 against a0: 16 mismatches, D1 against a2: 11, at
  slow_hot), mostly in the first 5 ns after settling and now and then later.
- Cause: the first retiming gave D0 (CKIb flop) and D1 (CKI flop) half a period from their own
  sampling edge: 62.5 ps less the sampler's clk->q, which is 35 to 41 ps at slow_hot in the lane (longest
  while the front end settles). That left 21 to 23 ps (the lane printed 23.3 ps) against a static
  transmission-gate flop whose setup at slow_hot is about that. The handoff figure measures the distance
  from edge to transition, not the flop's own need, so it read 21.8 ps (over the 15 ps row) while bits
  failed.
- Fix: D0 and E0 are captured by the next CKI edge, D1 and E1 by the next CKIb edge and then CKI, so
  every sample has 94 to 125 ps less clk->q of setup and its clk->q (at least 20 ps, at fast_cold) of
  hold. Each output group is now D1, E1, D0, E0 in time; rx_afe's 1:8 order, the lane bench and
  the block contract follow it. Same cell, same flops, inputs swapped.
- A second failure on the way: the first edit of the swap renamed the output inverters of the a0 and a2
  flops but not their slave keepers, so each slave held the other stream's output. The sign-off run of
  2026-12-19 on that cell (lane bench at every corner) lost 28 to 45 bits a corner, with the
  align-to-4 GHz handoff at 0.1 to 3.5 ps, while the samplers-to-align handoff was 18 to 75 ps. Each
  keeper now reads its own flop's output; a lane run with align the only transistor block
  (`benches/lane.py --corner typical`, every other block taken behavioural with `--behav`) gave 0 errors
  and 46 ps of hold into the 4 GHz stage before the next sign-off run.
