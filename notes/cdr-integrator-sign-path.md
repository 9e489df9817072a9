# cdr: the integrator's sum after the vote's sign, 261 ps over the word clock

- What failed: `make flow` on the logic with the integrator's update rewritten as one adder whose
  second operand is plus or minus the step by the vote's sign, followed by a clamp to +-1 code a
  word. Routed and extracted, the slow corner's setup slack was -304 ps, on paths from the
  deserialised word through the vote counts, the period sum and its sign into the integrator, and
  the clock tree's timing repair spent 12 CPU minutes trying to close them.
- Cause: the sign of the period's vote sum arrives last, at about 1.4 ns of the 2 ns word, and the
  rewrite put an 19-bit add and two compares behind it. The old form computes both sums and both
  saturation compares from the integrator and the step alone, and the sign only picks one.
- Fix: the old form is back (`rtl/cdr.sv`), with a comment on why the sign must come last. Its saving
  was a few cells.
- Runs: `make flow` before and after.
