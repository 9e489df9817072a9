# lane: placement at the slow corners sits off the eye centre

- What was seen: in the sign-off run of 2026-12-20 00:30 the slow corners' placement runs put the data
  crossings at -0.49 UI (slow_hot) and -0.46 UI (slow_cold) from CKI at code 0, so they kept code 0 and
  1; in the lane runs at those codes the crossings sit about 0.15 UI (9 ps) away from there, and the eye
  at the clock pin is 60 mV against an opening of about 190 mV mid-eye
  (doc/plots/lane_eye_slow_hot.png). Every bit was right; the eye row (>= 40 mV) holds with less room
  than the circuit gives.
- Cause (likely, not yet shown by a run): the placement run counts crossings from 2.5 ns, while the
  slow corners' front end and clock path are still settling (bias wake 4.5 ns at slow_hot, the CTLE's
  common-mode loop, the converters' start-up).
- Fix (to do, next issue): count the placement crossings after the same settling as the lane (5 ns),
  or search a second time at the first code found; the logic's CDR will replace the placement.
