# clkbuf: a small first stage moved the duty at slow

- What failed: with the first stage at n/3 (1 fin for n = 4) the buffer moved the duty from 50.3 %
  (c2mos out) to 51.5 % at slow_hot, 51.0 % at slow_cold, over the 50 +-1 % line.
- Cause: the first stage ran at a fan-out of ~8 and its slow pull-up (pmos weaker at ss, 105 C)
  delayed y's falling edge far more than the second stage's asymmetry took back.
- Fix: first stage n/2, so both stages see a fan-out near 2 and their opposite asymmetries
  cancel: 50.58 % at slow_hot, 50.18 % typical after c2mos and clkbuf. n = 1 is not offered
  (its 1-fin first stage moves the duty by 1.4 % at 3 pins, typical).
- Runs: `benches/blocks/c2mos_duty.py` at slow_hot (before and after), `benches/blocks/clkbuf_load.py`
  at typical.
