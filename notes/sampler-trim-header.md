# sampler: trim DAC header drop

- Failed: a 4-fin pd header feeding the trim DAC dropped 35 mV (typical) to 43 mV (slow_hot): the DAC
  common mode sat at 0.475 V instead of 0.500 V and the LSB, which scales with the DAC supply, lost
  5 to 6 % with a process and temperature dependence of its own.
- Cause: ~20 uA of DAC current through a 1.8 kohm header.
- Fix: 16-fin header (about 10 mV); the antiphase legs keep the header current independent of the code,
  so what drop remains is a fixed scale, not a nonlinearity.
- Run: a working deck of the sampler at typical and slow_hot (vtcm measure).
