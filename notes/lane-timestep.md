# lane: the whole transistor deck stalled at a 5 ps largest step

- What failed: the first all-transistor lane run at typical (placement run, code 0) aborted with
  "Timestep too small; time = 1.631e-09, timestep = 6.25e-24: trouble with node xch.tb_p", while
  ngspice exited 0 (the bench reads the log and stopped with that line, no figure).
- Cause: the ideal T line at the end of the channel's SPICE form. The stall sits at a fixed time
  whatever the transmitter does (shifting every TX edge by 0.37 ps, the T line's rel from 10 to 100,
  minbreak 0.1 ps and gear integration all stalled at 1.631 ns; rel=1 moved it to 2.26 ns), so it is the
  line's own breakpoint handling against the receiver's start-up, not the data.
- Fix: a largest step of 2 ps, which ran through (same placement code, 16, and crossing phase within
  0.16 ps of a 1 ps run); the bench repeats a stalled run at 1 ps, then 0.5 ps, and keeps the logs of
  the stalled tries. A 1 ps step everywhere also runs, at twice the cost.
- Runs: working copies of the placement deck of `benches/lane.py --corner typical`, one for each
  variant.
