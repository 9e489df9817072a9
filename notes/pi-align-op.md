# pi: the bench deck had no operating point with the loads on a flat supply

- What failed: the first deck of the pi bench, with every supply flat from t = 0, stopped at the
  operating point ("Transient op failed, timestep too small"; gmin and source stepping failed) at
  typical, with KLU and with the default solver. The same deck without align converged.
- Cause: the bench's I and Q clocks start at their common mode, so that the c2mos inputs' AC
  coupling starts near its running charge. At DC the c2mos outputs, and with them the four pins, then
  sit near mid-rail, where the transmission gates of align's flops are half open and its loops have
  no defined state.
- Fix: the supplies of the samplers, align and the divider ramp up over 150 ps, as in the model's
  rx_afe run. The interpolators, c2mos, clock buffers and bias stay on a flat supply. The loads are up
  long before the first code change.
- Runs: `benches/pi.py` at typical, a short sequence, with both solvers, and the same deck without
  align (operating point only).
