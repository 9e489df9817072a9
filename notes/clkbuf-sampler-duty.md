# clkbuf: equal fins left the duty low at the sampler pins

- What failed: with the buffers at n = 16 and equal pmos and nmos fins in the last stage, the duty
  at the sampler pins was 48.4 % at typical, 47.6 % at slow_hot, 48.2 % at slow_cold and 48.8 % at
  fast_cold (clock-tree bench, code 0), out of the 50 +-1 % window, while the c2mos outputs held
  49.6 to 49.8 %. n = 24 only brought typical to 48.9 %.
- Cause: the sampler's clock pin loads its rising edge more than its falling edge. As the pin
  rises it turns on the 84 fins of tail, whose drains pull the precharged source node down and
  couple back into the gate, while the falling edge turns on the resets against nodes already at
  vdd. The rising edge at the pin therefore lags.
- Fix: a pmos fin count of its own for the last stage (clkbuf parameter `p`), 22 fins against
  16 nmos fins. The duty is then 49.97 to 50.35 % over the four corners and three codes. p = 20
  gave 49.6 % (typical) and 49.3 % (slow_hot), p = 24 gave 50.6 % at slow_hot.
- Runs: clock-tree bench at the four corners with p = 16, at typical and slow_hot with p = 20, at
  slow_hot with p = 24, and at the four corners with p = 22.
