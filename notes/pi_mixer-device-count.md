# pi_mixer: the first latch and decode were too heavy to simulate

- What failed: the first cut had a clocked-feedback latch a line (8 devices) and a NOR2 one-hot
  decode a unit (16 devices): 609 devices a mixer. Both mixers with c2mos and clkbufs ran at
  ~100 s a simulated ns (a working deck at typical), far beyond what the lane can carry.
- Cause: every BSIM-CMG device is evaluated at every Newton iteration whether it switches or not;
  the static latch and decode were two thirds of the devices.
- Fix: the Gray code needs no decode: a two-level switch tree (sign x at level 1, y at level 2)
  reaches +I, +Q, -I, -Q straight from the latch outputs (6 switches a unit instead of 4 switches
  and 16 decode devices), and the latch is a pass gate, an inverter and a weak rvt keeper (6
  devices). 325 devices a mixer; with the bleed fix (pi_mixer-floating-source) ~10 s a ns a mixer.
- Runs: a working deck of both mixers, c2mos and clkbufs at typical, with the first cut (2 ns in
  203 s) and with the lean cut.
