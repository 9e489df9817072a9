# sampler: the trims were left out of the wake

- What failed: the design review (finding W8) found that neither the idle bench nor the model counted
  the trim DAC's return after a wake. In idle every DAC header is off and tp, tn sit at 0.1 to 4.9 mV.
  The idle bench's lane deck stopped 6.2 ns after pd fell, and the model gave every sampler its trimmed
  threshold from the first word after an idle. The bench also ran the lane at mid-scale trims and did not
  probe tp and tn.
- Cause: the wake figures were taken for the blocks that draw current (bias, CTLE, clocks, dividers).
  The DAC's outputs come back through 15 kohm onto Ctp's 200 fF and the ladders' own capacitance, with a
  time constant of 3.2 ns at typical and 4.3 ns at slow_hot (fitted on tp of trim 0).
- Measured: a small deck holds one sampler a trim with the clock stopped, starts from the idle state
  (the transient's first point is the pwl's pd = 1) and takes the running values from an op at pd = 0.
  Every node's band is half an LSB of tp - tn. At trims 0, 127, 64 and 32 the last node settles 20.47 ns
  after pd falls at typical, 27.20 at slow_hot, 27.09 at slow_cold and 14.78 at fast_cold. tp - tn alone
  settles in 15.87, 21.00, 20.99 and 11.48 ns, which are the review's 20 ns at slow. Every figure is
  within WAKE_TIME (40 ns), the time between pd falling and the dividers' release.
- Also found: tp - tn does not return as one waveform scaled by the code. Each bit's legs reach tp and
  tn through their own part of the ladders, so at mid-scale (bit 6 alone against bits 0 to 5) tp - tn
  strays 4.5 LSB at typical and 4.7 at slow_hot while waking, though it starts and ends near zero. An
  untrimmed sampler is then not the worst case during the return. The model now takes the error of
  tp - tn as trim 0's error plus each set bit's own part, from one sampler at trim 0, one at each bit
  alone and one at 127 (the bits' sum against the run's own trims: 0.03 LSB at typical, 0.59 at
  slow_hot, 0.01 at slow_cold and fast_cold).
- Fix: the idle bench runs its trim deck at every sign-off corner beside the idle operating points,
  checks that each deck starts at the lane's idle tp and tn, prints `trim_settle_ns` for each corner
  and the worst, and compares the deck with the lane's own tp and tn over the lane's run at its corner.
  The lane's trims are now (0, 127, 64, 32) too. The lane's running clocks kick the nodes by up to
  3.8 mV, nearly alike on tp and tn (0.45 LSB in tp - tn at typical), which the stopped clock leaves
  out. The model bench measures the same deck at nine trims in its own block runs, and each sampler's
  threshold after an idle carries its trim's error from the first sample of the first word on, which
  is at least WAKE_TIME later than in the lane. The relock runs with D0 given an offset of 63.5 LSB,
  so that the calibration trims it 63 codes below mid-scale (trim 1 in the runs).
- Result: relock is unchanged, 86 word clocks at typical (86 in the sign-off run of 73515ee). With D0
  at trim 1 the model's D0 decides wrong only in the first two words after the restart, where the bias
  wake leaves no data anyway (D1 is wrong there too), and those words come during the clk_word
  qualification, before the logic uses the data. With the DAC's tables stretched eight times (settling
  in 164 ns) D0 alone was wrong in the third word too and right once its trim's error fell below about
  54 LSB (103 mV), and the relock was still 86 at typical. At slow_cold the relock is 87 / 86 word
  clocks (+200 / -200 ppm) against 91 / 86 in 73515ee. The old model on the same block runs gives 91,
  and the new one with no offset on D0 gives 87, so the change comes from the first words' decisions
  (mid-scale strays too), which move the loop's path, not from a faster wake.
- Cost: the idle bench's four trim decks cost 10.7 CPU-s in all (a working run), against about
  40 CPU-s a simulated ns for the lane's deck over 30 ns at four corners. The model's nine-sampler run
  costs 5.0 to 8.9 CPU-s a corner. Run side by side at typical, the idle bench took 2.3 CPU minutes
  against 2.2 before, and the model bench 1.9 against 1.8 (block runs 77.7 against 71.4 CPU-s). The
  lane bench makes the same block runs, so each of its runs costs about 5 CPU-s more too.
- Runs: `benches/idle.py --corner typical` (working run) and `signoff sim signoff/lahar.toml idle
  --corner typical`; `benches/model_runs.py --corner typical`; `benches/lane.py --model --params` at
  typical with the tables as measured and stretched eight times; `signoff sim signoff/lahar.toml model`
  at typical and slow_cold; `benches/lane.py --model --params` at slow_cold on that run's block runs,
  with the old model and with no offset on D0; the idle and model benches of the commit before and of
  this one side by side at typical; working decks of the trim DAC at 20, 50 and 100 ps steps at slow_hot.
