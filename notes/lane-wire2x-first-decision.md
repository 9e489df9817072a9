# lane: the bit lost with doubled wire loads at slow_cold was decided before the count began

- What failed: with every wire load doubled, the lane bench at slow_cold counted 1 error in 176 bits
  at the 1:8 outputs while every sampler decision and edge bit after 5 ns was right and no handoff was
  under 26.9 ps (design review L3, sign-off run of 788f831).
- Cause: the wrong bit is the first one counted, d0 of the 1 GHz capture at 5.024 ns. It is the D1
  sampler's decision at the first CKIb edge that reaches vdd/2 after the supply ramp, at 3.948 ns,
  with -156.6 mV at its input: its output was still at its start-up level and did not resolve in that
  first cycle. The 8 GHz clocks at the sampler pins start late at slow_cold after the supply ramp
  (first edges at 3.68 ns with nominal loads and 3.95 ns with doubled loads, the first periods 117 to
  123 ps), the c2mos's slow start of note "c2mos: slow start after a supply ramp at small input". The
  1:8 outputs lag the samplers by about 16 bits (1.08 ns here), so the count at the outputs from 5 ns
  took in decisions made from about 3.9 ns, while the samplers' own count started at 5 ns. The
  retiming is not the cause.
- Fix: the lane bench counts the 1:8 outputs from the bit that the first counted sampler decision
  became, found from the two streams' PRBS offsets, so both counts cover the same decisions. On the
  waveforms of that sign-off run every run then reads 0 errors in 158 to 163 bits, the doubled-load
  runs included. The c2mos's start after power-up and after idle is left to the idle bench, which
  measures each block's wake time.
- Runs: the sign-off run's lane waveforms at every corner and with doubled loads at slow_hot and
  slow_cold, measured again with the new count.
