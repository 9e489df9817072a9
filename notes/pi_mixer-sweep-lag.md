# pi_mixer: a code a period misreads CKIb and lags at the c2mos

- What failed: the model's interpolator run steps the code once a clock period (all 64 codes in
  69 periods). Read at both c2mos outputs it gave CKIb at code 0 5 ps late, and against holds of
  eight periods at codes 0, 8, 20, 32, 44 and 56 its CKI phase at the c2mos output was up to 1.05 ps
  early (code 32; 0.6 ps at code 44) and at the mixer output up to 0.65 ps (code 32). Typical.
- Cause: CKIb rises on the mixer's falling crossing, half a period after the code for CKI was set,
  so the next code already moves it. The c2mos's AC coupling (0.2 ns) follows a changing code with a
  lag: after a jump of 12 codes it settled by 1.4 ps over eight periods.
- Fix: the run takes rising CKI edges only and places CKIb, CKQ and CKQb by the spacing that rx_afe
  shows at code 0. The holds show the mixer's duty steady: CKIb stood 62.47 to 62.58 ps after CKI at
  all six codes. The c2mos lag stays in the phase per code, under 1.05 ps (about half a code step).
- Runs: the model's interpolator sweep (`benches/model_runs.py`) and the same deck with the six
  eight-period holds, typical.
