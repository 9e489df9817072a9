# lane: the bench transmitter sent half the specified swing

- What failed: the first lane deck drove 0.2 V peak-to-peak open-circuit a side, which is 0.2 Vppd
  into 100 ohm, half the specification's 0.4 Vppd; the CTLE designer's eye bench, written from the
  specification, found the difference.
- Cause: the swing was taken as the matched amplitude a side, not the open-circuit swing behind 50 ohm.
- Fix: 0.4 V peak-to-peak open-circuit a side (0.3 to 0.7 V around the 0.5 V common mode), so the
  100 ohm load sees +-0.2 V differential. Every lane figure in the README is from runs after the fix.
