# clkbuf: the 8 GHz buffers were too weak for the sampler pins

- What failed: with clkbuf n = 4 on the four 8 GHz branches the clocks at the sampler pins never
  reached the rails and their duty fell far below 50 % while the c2mos outputs held 49.6 to 49.9 %.
  In the clock-tree bench (`benches/blocks/clock_tree.py`, codes 0, 21 and 42) the pins swung
  0.054 to 0.589 V at typical (41.7 to 42.7 % duty) and stopped 9.8 % of vdd above vss and 23.6 %
  below vdd at slow_hot (37.2 % worst duty). The lane's sign-off run showed the same (review L2).
- Cause: each pin carries a sampler's clock input (tail, resets and pass gate, about 9 to 12 fF)
  and, on CKI and CKIb, align and the first divider. A 4-fin last stage cannot slew that within
  the 62.5 ps half period, so every edge is cut short, and the rising edge, which turns on the
  sampler's tail, is the slower one.
- Fix: n = 16 on the four branches (first stage 8 fins, fan-out about 2.7 from the c2mos output's
  3 fins). The pins then swing within 3 % of vdd of both rails at every corner. The duty needed
  a second change (note "clkbuf: equal fins left the duty low at the sampler pins").
- Runs: clock-tree bench at typical, slow_hot, slow_cold and fast_cold on the cells before the
  change and with n = 12, 16 and 24 at typical, n = 16 at the other three corners.
