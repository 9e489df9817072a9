# ctle: eye transient stalled at a 1 ps time step

- What failed: the first PRBS7 eye run (term, two ctle_stage, stand-in channel, typical, code 7) aborted
  with "Timestep too small; time = 8.125e-09, timestep = 1.25e-24" while ngspice still exited 0.
- Cause: not the circuit (every node was in range up to the stall, in a working copy of the eye deck at
  typical); ngspice cut the step to nothing at the start of one transmitter edge. Moving the edges off
  the 1 ps grid, gear integration and looser tolerances all stalled at the same edge.
- Fix: `.tran 0.5p ... 0 0.5p` in `benches/blocks/ctle_eye.py`; the bench reads the log
  (spicewave.check_log) and also fails when the waveform ends short of the stop time.
- Run: `benches/blocks/ctle_eye.py` at typical, code 7, and working copies of its deck with each
  variant (the 1 ps variants stall, 0.5 ps passes).
