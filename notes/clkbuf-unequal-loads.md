# clkbuf: CKI and CKIb carried align and the first divider, CKQ and CKQb did not

- What failed: the four 8 GHz phases at the sampler pins were unevenly spaced: CKI to CKQ 28.5 ps,
  CKQ to CKIb 34.0 ps at typical, and 27.4 to 35.1 ps at slow_hot, against 31.25 ps (clock-tree
  bench on the cells before the change; the lane's sign-off run showed the same, review L1).
- Cause: CKI and CKIb each drive align (six flops, 3 + 3 fins of transmission gate on each clock)
  and the first divider (3 + 3 fins) besides their sampler, while CKQ and CKQb drive a sampler
  only, so the I branches arrived about 2.8 ps late at typical and 3.8 ps late at slow_hot.
- Fix: a dummy load on CKQ and CKQb (cell clkdummy), a copy of the clock-pin devices of align and
  the first divider, 21 nmos and 21 pmos fins on each clock, with about half the channels at vss
  and half at vdd as the flops' data leave them. With the buffers of note "clkbuf: the 8 GHz
  buffers were too weak for the sampler pins", every spacing is within 0.07 ps of 31.25 ps at every
  corner.
- Runs: clock-tree bench at the four corners, before the change and with the dummy.
