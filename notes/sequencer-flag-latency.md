# sequencer: a sticky flag one cycle behind the state

- What failed: the logic bench's case 3 (R9: clk_word absent after the dividers are released) read
  STATUS as the state became FAILED and found the failed state without the qualifier failure flag
  (STATUS 0x00a instead of 0x20a).
- Cause: the sequencer registered its flag pulses together with the state, and the register file
  registered them once more, so every sticky flag reached STATUS one clk_ref cycle after the state
  that it explains. A read in that cycle shows a failure with no reason.
- Fix: flag_set is decoded in the sequencer's next-state logic and taken by the register file on the
  same clk_ref edge as the new state. Case 3 now reads 0x20a on entry to FAILED.
