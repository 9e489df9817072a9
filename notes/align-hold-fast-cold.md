# align: hold from the samplers at its limit at fast_cold after the clock repair

- What failed: after the 8 GHz buffers were sized to drive the sampler pins rail to rail, the hold
  from the samplers into align's flops fell to 15.0 ps at fast_cold (lane bench at a static code) and
  to 14.85 ps with the logic's CDR in the loop (lane bench, fast_cold), against the limit of 15 ps. It
  was 18.0 ps before the repair.
- Cause: align's D0 and E0 flops take the samplers' outputs on the CKI edge after the one that made
  them, so their hold is the samplers' clock to output less align's own clock delay. The sharper pin
  edges made the samplers faster, not align.
- Fix: two minimum inverters in front of each of align's four flops. At fast_cold the hold rose from
  16.6 to 23.4 ps in the align bench; the least setup, at slow_hot, is 36.9 ps. The lane and align
  benches read the samplers-to-align margin at the flops' inputs, after the buffers.
- Runs: `benches/blocks/align_bench.py` at fast_cold, slow_hot and typical, before and after;
  the lane bench at fast_cold (`benches/lane.py`, two runs with the logic's CDR).
