# flow: the SDC's lane inputs from an older lane, with no guard

- What failed: the logic's SDC gave the 1:8 outputs an arrival of 257.2 to 272.2 ps after each clk_1g
  edge, the lane's least hold and least setup into the 1 GHz capture in the sign-off run of 50847eb,
  with nothing to spare. In the sign-off run of 9a5313a the lane's next change came 257.0 ps after the
  edge at fast_cold, 0.2 ps sooner than the SDC's minimum, and with doubled wire loads the last change
  came 224.5 ps before the edge at slow_hot (225.1 at slow_cold), 3.3 ps later than the SDC's maximum.
  The routed logic's slacks (36.4 ps setup, 19.4 ps hold) were therefore closed on input bounds that
  the lane no longer kept.
- Cause: the bounds were typed in from one run and nothing compared them with later runs, while the
  cells that set the handoff changed (the samplers' trim DAC and equalizers, the interpolators' code
  path) and the doubled loads were never taken into account.
- Fix: the SDC takes 250 to 280 ps, the least hold and setup of the six lane runs of 9a5313a (four
  corners and both slow corners with doubled loads) with 7 and 4.5 ps of guard, and the lane bench reads
  those bounds from the SDC and fails where its own handoff into the logic leaves them
  (`logic_input_margin_ps`, the smaller of the two sides).
- Runs: the lane's handoffs from the sign-off run of 9a5313a (`# lane: handoff 2 GHz->logic 1 GHz` in
  each lane folder): setup 231.4, 228.1, 228.9, 234.2 ps and hold 258.4, 260.5, 259.8, 257.0 ps at
  typical, slow_hot, slow_cold and fast_cold; setup 224.5 and 225.1 ps, hold 263.0 and 262.5 ps at
  slow_hot and slow_cold with doubled loads. The flow and lane figures with the new bounds are those of
  the next sign-off run (README).
