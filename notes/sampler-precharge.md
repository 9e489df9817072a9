# sampler: incomplete reset of the integration nodes

- Failed: with 3-fin reset PMOS on the 8 fF integration nodes, at slow_hot the nodes came back to
  only 0.61 and 0.60 V of 0.665 V by the next clk rise, unequal by 8 mV after the previous decision
  (a memory of the last bit, in series with the signal), and clk->q was 44 ps.
- Cause: 42 ps of clk low is too short for 3 fins to recharge 8 fF from 0 V at ss, 105 C.
- Fix: reset PMOS in step with the integration capacitance (now 32 fins for 21 fF). The nodes reach
  vdd within a few mV; the remaining memory of the last decision is ~0.1 mV (threshold after a 1
  against after a 0), measured with a working deck of the sampler at typical.
- Run: a working deck of the sampler at slow_hot.
