# sampler: trim LSB fell out of the window at slow_hot (shared tail)

- Failed: with the trim pair on the input pair's tail, the trim LSB was 1.90 mV at typical but
  1.56 mV at slow_hot, and the range +97.6 mV (limit +-100 mV): `benches/blocks/sampler_bench.py` at
  slow_hot (its first version).
- Cause: the DAC sets the trim gates at 0.714 vdd, 0.466 V at slow_hot against a 0.50 V input; on a
  shared source node the pair with the higher gates takes the tail current and the other starves,
  so the trim pair's gm fell against the input pair's and the LSB with it (about 5 % per 10 mV of
  common-mode difference; the input CM may be anywhere in 0.45..0.55 V).
- Fix: each pair on its own tail (a copy, 42 fins each). slow_hot LSB 1.83 mV at input CM 0.50 V,
  1.88 at 0.45 V, 1.83 at 0.55 V; range -117..+115 mV (`benches/blocks/sampler_bench.py` at slow_hot).
