# model: the sampling instant left out of the lane model put its lock code 5 codes late

- What failed: at typical the logic found code 58 on the link model, but on the transistor lane the
  logic's CDR, started at 54 and at 62, moved the code down in both runs (54 to 51 and 62 to 59). With
  starts on one side of the transistors' lock, the two runs could not show that the loop moves the code
  toward lock from both sides.
- Cause: the model placed each sampler's decision at its clock pin's crossing of vdd/2. A StrongARM
  decides later: its tail must turn on and integrate first. In the transistor run at code 54 the data
  crossings sat 5.6 ps (mean) after the edge clocks' pin crossings, yet the edge samplers voted late,
  so the edge samplers decide more than 5.6 ps after their pins.
- Fix: a block run of one sampler (`benches/model_runs.py`, aperture run) whose input crosses zero once
  a period at 1 ps steps against the clock: the decision turns from the new level to the old one 9.9 ps
  after the pin's crossing at typical. The model adds this aperture to every sampler's instant. The
  logic then found code 53 on the model, and the transistor runs from 49 and 57 moved to 51 and 54, a
  code offset of 0.5 (0 errors in 176 bits each). The lane's eye comparison keeps the pin crossings for
  both model and transistors, so it is unchanged by this.
- Runs: the lane bench (`benches/lane.py --corner typical`) before and after, with the model's
  parameters of the same corner; the aperture run at typical.
