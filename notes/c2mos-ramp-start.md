# c2mos: slow start after a supply ramp at small input

- What failed: with the c2mos bench's supply ramped from 0 over 150 ps (as the lane deck does), the
  0.25 Vppd instance did not toggle until 1.9 ns at slow_hot, and its duty then crept from 30 % to
  49.5 % by 3.8 ns, so the bench (measuring from 2 ns) read 47.5 % and a 16.6 ps crossing skew
  between `out` and `outb`. With the supply flat from t = 0, the same instance reads 49.8 % with
  0.25 ps of skew.
- Cause (likely, not shown by a run): at the start of the ramp the coupling capacitors hold the
  input's full common mode while the replica's trip point rises from 0, so the stage-1 inputs
  start far from the trip point and return through the 20 kohm bias resistors and the replica,
  which carries little current at ss and 105 C.
- Fix: the c2mos and interpolator benches keep a flat supply, as they had. In the lane deck and the
  clock-tree bench the interpolator's larger swing brings the c2mos to 49.7 % within 1.5 ns at
  slow_hot, before either measures. An idle exit that ramps the supply must wait this out; the
  idle bench is not built yet.
- Runs: `benches/blocks/c2mos_duty.py` at slow_hot with and without the ramp.
