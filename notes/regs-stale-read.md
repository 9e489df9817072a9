# regs: a register on clk_logic read back an answer thousands of cycles old

- What failed: the model bench's relock at -200 ppm printed an integrator of 0 before the idle, where
  the CDR held about 13,300; a logic bench run with the stub showed the same after a reset.
- Cause: `reg_ready` was high whenever the bridge was idle and its last answer was for the address on
  the port. The bridge stops reading a clk_logic register once the port moves to a clk_ref register
  (CONTROL, STATUS), so on coming back to the same register the port was ready at once, with the
  answer from the last time it was there. Reads in a row of different registers never saw it.
- Fix: the port is ready for a clk_logic register only in the cycle after an answer, for the address
  that has stood on the port since before that answer (`rtl/regs.sv`), so every read is at most one
  round trip old. The logic bench's case 11 now reads PI_CODE after STATUS while the code walks from
  63 back to 0, and fails on the old port (it read 63).
- Runs: the logic bench, 18 cases, with the fix and with the old ready on a copy of the RTL.
