# clk_mux: select reversed in the middle of a switch

- What failed: the logic bench's case 5 (R9: idle requested while the mux switches and while it is on
  clk_word) failed with the idle request written as the sequencer entered SWITCH. clk_logic showed a
  low pulse of 270 ps, and once pd had stopped clk_word it rose 199 times in 200 idle clk_ref cycles
  instead of 200.
- Cause: the sequencer dropped select_word as soon as the idle request came, while the word side of
  the mux was still enabling. Its first enable flop already held 1 and its last still held 0, so the
  clk_ref side, which looks only at the word side's last flop, enabled again. One clk_word falling
  edge later the word side's last flop rose too, and both clocks were ORed onto clk_logic. The
  two-flop interlock is glitch-free only if the select stays put until the switch has finished.
- Fix: the sequencer finishes every switch before it asks anything else of the mux. In SWITCH it waits
  for the acknowledge, its time-out or the watchdog; an idle request or a cleared enable is taken in
  the state after it. A switch that times out forces the mux to clk_ref (before the word side has
  enabled, so the force cuts nothing) and ends in FAILED. Case 5 passes, with clk_logic's least high
  and low time at 1000 ps. The same case on a copy of the RTL with the old early exit from SWITCH
  fails again with the 270 ps pulse.
