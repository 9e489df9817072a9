# c2mos: an inverter self-biased by its own output set the wrong duty

- What failed: the first c2mos biased each AC-coupled input inverter with a resistor from its own
  output. In the interpolator bench the c2mos outputs ran at about 25 % / 75 % duty and took
  ~0.35 ns to start toggling.
- Cause: with a large input the stage-1 output is nearly square; the feedback resistor then makes
  the input's DC equal the output's average (duty x vdd), not the inverter's trip point, so the
  crossing moves off the threshold (and the 2 ns R x C made it slow to settle).
- Fix: bias both inputs through 20 kohm from a replica inverter (input tied to output) that
  carries no signal: the input is centred on the stage-1 trip point at every corner and CM.
  Standalone bench: duty 50.03 to 50.26 % at the c2mos outputs at all four corners.
- Runs: a working deck of pi_mixer and c2mos at typical (self-biased); `benches/blocks/c2mos_duty.py`
  at typical, slow_hot, slow_cold and fast_cold (replica-biased).
