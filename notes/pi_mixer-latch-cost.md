# pi_mixer: a latch bank in each mixer doubled the latches to simulate

- What failed: each mixer held its own 32 line latches and latch clock (196 of its 325 devices), so
  the two mixers were 650 of the lane's 1918 BSIM-CMG instances, and the lane cost about 1.8 CPU-s a
  simulated bit (lane bench at typical, code 15, 256 bits, on the cells before this change).
- Cause: both mixers take the same 32 lines on the same `ckc`, so the second bank repeats the first.
  Every device is evaluated at every Newton iteration whether it switches or not.
- Fix: one shared latch bank, the cell pi_latch, whose outputs `l` and `lb` both mixers take. The lane
  has 1730 instances (mixers 129 devices each, latch 196). At equal buffers and loads the lane run
  took 355.9 CPU-s against 461.8 with a latch bank in each mixer (-23 %), with the same decisions and
  handoffs within 0.1 ps. The interpolator bench took 2777 against 3552 CPU-s (-22 %), with INL 3.05
  against 2.97 deg, no reversal and no glitch in either, and each code's phase at the CKI pin within
  0.95 deg (0.33 ps) of the other's.
- Runs: lane bench at typical, code 15, 256 bits, with and without the shared latch;
  `benches/blocks/pi_mixer.py` at typical (live sequence) with the shared latch and the same deck with
  the former mixers.
