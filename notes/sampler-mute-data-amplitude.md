# sampler bench: the played data at half its swing

- What failed: the first form of the sampler bench with PRBS7 at the pads while muted (737c796) put
  half the channel's swing on the pads. Saved by hand in seed 11's step A at typical, the pads'
  differential over the data window had a mean of 61 mV where the channel's run into 50 ohm a side had
  123 mV. Its figures were too small: the muted levels moved by up to 1.48 mV and the data added up to
  3.47 mV peak-to-peak at typical.
- Cause: the bench's input is a differential source behind 50 ohm a side into the termination, so the
  pads see half of it. The channel's run into 50 ohm a side gives the pads' voltage, not the source's,
  and the bench played it back as it was.
- Fix: the played points are twice the channel's run (cd4c86e). Step A with data now saves the pads
  and stops unless their least-squares gain against the channel's run lies within 0.85 to 1.15, the
  termination's 50 ohm +-15 % with margin. The pads carry 0.999 of it at typical and 1.069 at
  slow_cold.
- Runs: `signoff sim signoff/lahar.toml sampler` at typical and slow_cold on 737c796 and on cd4c86e;
  at typical on cd4c86e the muted levels move by up to 1.64 mV and the data adds up to 5.22 mV
  peak-to-peak.
