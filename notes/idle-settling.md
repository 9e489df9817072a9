# idle: the supply currents do not settle within the bench's hold

- What failed: the idle bench holds pd for 2 ns and takes the power over the last 1 ns. At typical
  the blocks' power was still falling, 31.7 uW over the first half of that window and 26.6 uW over
  the second, with the CTLE at 11 uW of it. nbias had fallen only to 0.108 V (27 % of its running
  0.394 V) when pd fell, so the wake started from a partly charged nbias. At slow_cold nbias was at
  42 % when pd fell.
- Cause: nbias is grounded in idle by the 2-fin switch of the bias cell, which discharges the 0.5 pF
  decoupling and the tails' gates with a time constant of about 1.6 ns (0.36 V to 0.12 V in 1.75 ns).
  The CTLE's slow tail is likely the degeneration nodes charging through the input pair below
  threshold once the tails are off, which falls off more slowly than an exponential (not shown by a
  run, because the bench writes only the stage outputs).
- Fix: none within the bench's CPU budget, since the lane deck costs about 33 CPU-s a simulated ns at
  typical whether the lane runs or idles (the bench clocks keep the time step small). The first
  version ran 14.1 ns for 470 CPU-s, and the bench now runs 12.25 ns for 400 CPU-s. Because every
  block's idle current falls, the printed power is an upper bound. The bench prints both halves and
  gives no figure if the power rises over the window. It also prints nbias at pd falling, so a
  wake time is read as one from a short idle. After the specified 10 us idle, nbias starts from 0 V
  and the bias, CTLE and clock wakes will be longer by the time nbias takes to recharge to that level.
- Runs: `benches/idle.py --corner typical` (the first version, then the final one) and
  `benches/idle.py --corner slow_cold`.
