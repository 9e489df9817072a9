# sampler: kickback on the CTLE output moved the model's pulse with the clock phase

- What failed: the link model's pulse response, taken from a lone 1 among zeros with the four samplers
  clocked as in the lane, matched a transistor PRBS7 run of the same deck only at the clock phase of
  the pulse run. At typical, with the data clocks at that phase, the model's eye at the data pins was
  204 and 207 mV against 202 and 206 mV; with every clock 15.6 ps later it was 148 and 143 mV against
  162 and 157 mV, and its samples were 19 mV rms off the transistors'.
- Cause: each sampler kicks the shared CTLE output as it fires, and the kick grows with what the
  sampler sees. At the zero level the output carries a 25 mV pp ripple at typical (15 mV at
  slow_hot) and stands 8.3 mV (7.0 mV) below its mean at every sampler's own clock edge; with the
  trims at 0, 64 and 127 the zero level at the pins moved from 12.8 to 8.2 to 4.9 mV below the mean.
  As the pulse passes, this ripple changes, and the pulse response keeps the change at the pulse run's
  clock instants. A pulse run with every trim at 0, where no decision changes, gave the same errors,
  so the part that follows the input, not the decisions, carries it.
- Fix: the model low-passes the pulse response from 18 to 26 GHz (the ripple sits around the four
  phases' 32 GHz). Against the same PRBS7 runs the model's eye came within 5 % of the transistors' at
  both phases (196 mV against 202 and 206; 159 and 153 against 162 and 157), and at slow_hot within
  5 % at 9 and 18 ps early of the eye centre (147 and 150 against 150 and 154; 85 and 87 against 84
  and 91 mV). The kickback itself stays in the design: samples at the pins differ from the model by
  10 to 15 mV rms, which the model does not carry.
- Runs: the model's block runs (`benches/model_runs.py`, pulse run) at typical and slow_hot; PRBS7
  runs of 150 bits on the pulse run's deck at typical (clocks at its phase and 15.6 ps later) and at
  slow_hot (9 and 18 ps early of the model's best instant); pulse runs with every trim at 0 and
  zero-level runs at trims 0, 64 and 127, at typical.
