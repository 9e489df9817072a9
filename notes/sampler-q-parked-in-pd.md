# sampler: q and qb on the keepers' midpoint in idle

- What failed: the idle bench's operating point of the whole lane with `pd` held, the state after a
  long idle, did not converge on the cells of 61a9d43 (div2 already mended). The sampler alone in pd
  at typical settled with `q` = `qb` = 0.347 V and drew 3.39 uA a sampler.
- Cause: in pd the internal clock stays low, so `a` and `b` are reset high and `ia` and `ib` low, and
  every driver of the SR latch is off. Only the 1-fin keepers hold `q` and `qb`, and a DC solution
  may take their metastable point. In a transient the latch keeps its last decision, so a run that
  enters idle from running never shows it.
- Fix: `Nqpd`, a 1-fin nmos from `q` to vss gated by `pd`. It parks `q` low and the keeper holds `qb`
  high; nothing fights, because the drivers are off. One more device a sampler and one more drain
  junction on `q` while running.
- Runs: the idle bench under signoff at typical on 6b6bb69: 0 floating nodes at the four corners
  (the trim DAC's bit nodes, then still listed as analog, stood within 0.5 mV of 0 V, so the list no
  longer names them).
