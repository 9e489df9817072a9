# sampler: one clock buffer could not clock three samplers at slow_hot

- What failed: the model's sampler run (staircases of inp - inn at trims 64, 0 and 127) found no
  change of decision at slow_hot: the sampler at trim 64 decided 0 on every step from -8 to +8 mV.
- Cause: the three samplers shared one clock buffer sized as rx_afe's CKI branch (n = 16, p = 22),
  which in the lane drives one sampler with align and a divider. With three sampler clock pins its
  output swung only 0.05 to 0.61 V at 0.665 V, the latches were never reset, and q never rose.
- Fix: one buffer a sampler. The run then gave a threshold of +1.8 mV at trim 64 and an LSB of
  1.906 mV at slow_hot, and 0.2 mV and 2.094 mV at typical (sampler bench: 1.82 to 2.18 mV).
- Runs: the model's sampler run (`benches/model_runs.py`) at slow_hot and typical.
