# sampler: trim DAC resistors that could not be drawn

- What failed: the design review (finding V4) found the trim DAC of every sampler unbuildable. Its
  binary-weighted legs ran from 10.5 Mohm down to 164 kohm, about 63 Mohm a sampler with the zero legs,
  which is over 100,000 squares at 500 ohm/sq. Each leg's own distributed capacitance (some tens of fF
  along a 10 Mohm leg) would have settled the low bits in 0.1 to 0.5 us, against the calibration's wait
  of 16 words (32 ns). The cell's ideal resistors hid both. The comment on Ctp also gave a time constant
  of 1.5 ns where 15 kohm on 200 fF is 3 ns.
- Cause: a binary-weighted DAC with a 15 kohm Thevenin at tp and tn and an LSB of vdd/350 needs an LSB
  leg of 700 times 15 kohm.
- Fix: each side is an R-2R ladder (R = 82 kohm, largest resistor 164 kohm) from the bit inverters. The
  old shunts (436 G0 to vddt, 136 G0 to vss, now with G0 = 1/(128 R)) attenuate it, so the LSB (vdd/350
  at unit gain), the mid level (0.714 vdd) and the 15 kohm at tp and tn are as before. The tn ladder's
  terminating 2R goes to vddt and the tp one's to vss, which puts the zero at 64. Each resistor's own
  capacitance is in the cell, 0.04 fF a kohm, half at either end. The resistors total about 3.8 Mohm a
  sampler (7,500 squares).
- Failed on the way: with the one pd header of the old DAC, the supply current moved with the code (21.5
  to 33.1 uA at typical, against 18.4 to 22.2 uA for the binary legs in antiphase), and the header's
  drop moved with it. The bits' own steps then added to 126.5 mV at code 127 against 124.1 mV measured,
  1.2 LSB, and the sampler bench's DAC run, which takes every code as a sum of the bits' steps and
  checks that sum to 0.1 LSB, refused it. Fix: one 4-fin header a bit, which carries only the current of
  its bit's high leg and so acts as part of that leg. The sum then agrees to 0.002 LSB. With 4-fin
  inverter pull-ups (about 3.6 kohm with the header against 2.7 kohm down), the 63 to 64 step was 0.26
  LSB off at typical. 8-fin pull-ups match the 2-fin pull-downs at about 2.7 kohm, and the legs are 2R
  less 3 kohm, so the worst step error is now 0.13 LSB (fast_cold).
- Cost: 7 transistors more a sampler (the bit headers, 36 in the DAC in place of 29), 32 resistors in
  place of 20 and 19 more nodes (the bit headers and the ladders). The pd current is 62 nA at typical
  and 657 nA at slow_hot (58 nA and 0.58 uA before).
- Also met: the settling run with the clock stopped stalls ngspice at fast_cold at a largest step of 10
  or 20 ps ("timestep too small" at x1.pdb, with the old cell too), so the bench repeats it at 5 ps.
- Runs: a working deck of one sampler at every code (operating points) at the four corners, with the
  shared header and then with one a bit; `benches/blocks/trim_dac.py` at the four corners;
  `benches/blocks/sampler_bench.py --part pd` at typical and slow_hot and `--part trim` at typical and
  slow_hot; the sampler bench under signoff at typical and slow_hot; the lane under signoff at typical
  (0 errors in 148 bits, eye 182.6 mV, 0.180 pJ/bit).
