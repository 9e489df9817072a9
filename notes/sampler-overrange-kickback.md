# sampler: an over-range sampler moves the other samplers' zero

- What failed: the first form of the sampler bench's over-range case shifted D0's Nin_p by 188 mV on
  seed 11 at typical and took the other three samplers' thresholds at trim 64 from the seed's own
  step A, measured without the shift. With D0 at trim 0, the muted level at E1's instants came out at
  +12.9 mV against the seed's -2.0 mV (E0 -6.4 against -2.7 mV). The logic in d_cosim moved E1 from
  the seed's trim 68 to 61, and E1's residual on the transistors at 61 was +8.6 mV, against about
  1 mV for every sampler of the seed itself.
- Cause: D0, with its input pair 188 mV out of balance, kicks the shared CTLE output differently as
  it fires, and the change is still there at the other samplers' instants (note "sampler: kickback
  on the CTLE output moved the model's pulse with the clock phase"). It moves both the muted level and the other samplers' thresholds, so the
  seed's thresholds no longer fit them. The logic calibrates against the level it sees, so this is
  a flaw of the bench's model and not of the calibration.
- Fix: the case measures every sampler again with the shift applied. Its step A runs at the trims
  where the logic will leave them (D0 at 0, the others at the seed's trims), the model of each
  sampler goes through that point, and step C reads the others' residuals at the logic's trims. In
  the sign-off sim at typical the residuals of E0, D1 and E1 were -1.57, -1.27 and -1.13 mV.
- Runs: working runs of the over-range case alone at typical on seed 11, before and after; `signoff
  sim signoff/lahar.toml sampler --corner typical` after.
