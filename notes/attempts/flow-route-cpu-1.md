# flow-route-cpu, attempt 1: the flow's settings

- Tried: fourteen settings of the stock flow on one logic (threads 1, 2 and 8, routability-driven
  placement, utilisation 40 and 60 % with their densities, cell padding, routing up to M9, clocks from
  M4, M2's global-route capacity halved, both of those, signals from M3, synthesis buffers removed,
  ABC's area script), each a whole flow from synthesis.
- Runs: `make -f $FLOW_HOME/Makefile` with flow/config.mk and each setting, in folders under /tmp.
- Figure: the detailed route took 18.6 to 27.6 CPU minutes, or did not route; the best, 18.6 on 2
  threads with routability-driven placement, is about 39 reference minutes against 35, and within the
  run-to-run spread of the setting as committed.
- Note: "flow: the detailed route's CPU hardly moves with the flow's settings".
