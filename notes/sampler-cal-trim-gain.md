# sampler: the co-simulation's sampler model against the transistors at large trims

- What failed: at typical, seed 79, D0 was left with a residual of -10.87 mV, close to the 12 mV
  limit. Its threshold at trim 64 was +34.1 mV, and the logic in d_cosim moved it to trim 85.
- Cause: the co-simulation takes a sampler's threshold at a trim as its threshold at 64 less the
  DAC's own tp - tn step, that is a trim pair of unit gain. On the transistors the threshold at trim 85
  lay 9.8 mV below that prediction, so the trim pair's gain there was about 1.24 of the input pair's
  (the sampler bench gives 1.07 near mid-scale, 2.094 mV a code of threshold against 1.964 mV of DAC).
  The error grows with the distance from 64. Over the 16 typical seeds it stayed within 4.3 mV for
  every trim within 15 codes of 64. The product's calibration counts the sampler's own decisions,
  so it would not carry this error. The residual of such a seed is the bench's model error.
- Fix: the bench closes the loop a second time, on a model of each sampler through both of its
  measured points (the threshold at 64 and the one at the first trims, so the trim's own gain), and
  reads the residual at the trims found then. Over the same 16 typical seeds the worst residual fell
  from 10.87 to 4.48 mV, the trims moved by at most 4 codes, and the trim gains read 0.94 to 1.24.
  Each seed that moves costs one more step C.
- Runs: the sampler bench at typical, 16 seeds, before and after the second co-simulation (seeds 79
  and 127 needed the second ramp of step A).
