# sampler: input-referred noise over 1 mV

- Failed: first sizing (input and trim pairs 10 then 36 fins, 8 then 14 fF integration nodes) gave
  1.2 to 1.36 mV rms, then 1.03 to 1.12 mV rms, from the .noise of the pre-amplifier weighted by the
  integration window (the sampler bench, part noise), typical and slow_hot.
- Cause: the noise is set by Gm x Tint = C dV (gm/I), i.e. by the integration capacitance, and the
  trim pair (a copy of the input pair, needed for a trim that does not hang on R or C) adds the same
  noise current as the input pair: twice the noise power of a bare StrongARM.
- Fix: integration capacitance 21 fF a side, input and trim pairs 54 fins each, tail 84 fins, so that
  Tint stays ~9.5 ps at typical (speed) while Gm x Tint grows. 0.825 mV typical, 0.948 mV slow_hot
  (tails later split, 42 + 42); power 241 uW at typical, input capacitance 2.2 to 2.9 fF a side.
- Runs: a working noise deck of the sampler at typical and slow_hot, then
  `benches/blocks/sampler_bench.py --part noise` at the same corners.
