# lane: a transistor c2mos behind the behavioural interpolator stalled

- What failed: swapping c2mos in while the interpolators were still behavioural aborted at 0.32 ns,
  "Timestep too small ... trouble with node x1.xpib.m" (`benches/lane.py --corner typical`, every block
  but c2mos taken behavioural with `--behav`).
- Cause: the behavioural mixer's limiter is an ideal B source with a conditional (power-down) that
  drives the transistor converter's gates with no source resistance; its corner at start-up left ngspice
  no step. The transistor interpolator alone into the behavioural c2mos ran (0 errors, run sw_pa of the
  bring-up record).
- Fix: none needed in the product: the clock path was swapped as one (interpolator, c2mos and clock
  buffers together), and the whole transistor lane runs. The mixed deck is not used.
