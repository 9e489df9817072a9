# div2 / demux12: operating point fails at slow_cold with a flat supply

- What failed: the first slow_cold run of the tree bench (`benches/blocks/demux_tree.py` at slow_cold,
  first attempt) aborted before t=0: "Transient op failed,
  timestep too small ... trouble with node xd1.mpa" (the pull-up stack node of div2's master gate),
  after gmin and source stepping both failed. typical and slow_hot had found the operating point.
- Cause: four dividers and twelve demux cells are 34 static latches, each bistable; with the supply
  at its full value from t=0 the Newton search of the operating point has many solutions and, on the
  ss models at 0 C, converges to none. Not a circuit fault: the transient runs fine once started.
- Fix: every bench ramps its supplies from 0 to vdd over the first 150 ps (an operating point with all
  nodes at 0 is trivial) and starts the clocks and data after 300 ps; rstb is held low over the ramp.
  Rerun of the same bench at slow_cold: the operating point and the transient pass.
- For the lane deck: ramp the supply of these blocks (or give `.ic` on the latches) in the same way.
