# sampler: both sign-off seeds drew the same offsets

- What failed: in the sign-off runs of 73a4af6 and 8814ee8 the sampler bench printed the same trims,
  thresholds and residuals for seeds 11 and 23 at every corner, while the working runs of `make
  sampler-seeds` gave different draws for each seed.
- Cause: the bench wrote `.option seed=N` after including the corner's header. signoff's header sets
  `.option seed=1` of its own, and ngspice keeps the first seed it reads, so every named seed drew the
  offsets of seed 1. The working runs' header (tools/corner_header.py) sets no seed.
- Fix: the seed line goes ahead of the header include. Two .op decks of the DAC under signoff's
  header gave the same output for seeds 11 and 23 before the fix and different outputs after, the
  one for seed 11 equal to the working run's to the last digit. `signoff sim signoff/lahar.toml
  sampler --corner slow_cold` then gave 3.34 mV (4.09 mV with doubled loads), the worst of seeds 11
  and 23 in `make sampler-seeds`.
- Runs: the sampler bench under signoff at slow_cold, before (sign-off run of 73a4af6) and after
  (signoff sim at 10d315c's parent, 057a1eb).
