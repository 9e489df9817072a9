# flow: the detailed route's CPU hardly moves with the flow's settings

- What failed: the plan's bound of 35 CPU minutes in the reference machine's minutes for the detailed
  route of the specification's logic. After the logic's cut (6,713 cells after tie repair in place of
  9,254, 847 flops in place of 1,249, 22,892 pins in place of 30,851) the stock flow's detailed
  route took 27.5 CPU minutes on 8 threads and 19.2 on 2 on this machine, with other runs beside it,
  where the typical CTLE pulse deck costs 15.4 CPU-s (the model bench at typical, run alone): 57.7
  and 40.3 reference minutes (CPU times 32.4 over 15.4). Alone on the machine, the final logic's
  route took 21.7 (45.5 reference minutes), so these figures move by about 10 % from run to run.
- Cause: most of the route is two full passes (the router's iterations 0 and 1, about 6 and 8 CPU
  minutes on 2 threads), each of which routes every net again, and pin access (about 2). Their cost
  follows the die and its nets far more than the first pass's violations: every setting below left
  the two passes within 10 % of each other. Most first-pass violations are on M2 (end-of-line
  keep-outs, re-checks and shorts), the first routing layer.
- Tried, each a whole flow from synthesis on the logic of this change (before the integrator's sum
  went back to its old form, note "cdr: the integrator's sum after the vote's sign", a change of 14
  cells), 2 threads unless named (the detailed route's CPU from its own log, first-pass violations,
  violations left):

  | Settings | Threads | First pass | Detailed route, CPU minutes | Left |
  |---|---|---|---|---|
  | as committed (50 % utilisation, density 0.58, clocks from M2) | 8 | 1,532 | 27.5 | 0 |
  | as committed | 2 | 1,532 | 19.2 | 0 |
  | as committed | 1 | 1,532 | 19.8 | 0 |
  | routability-driven global placement | 2 | 1,532 | 18.6 | 0 |
  | 40 % utilisation, density 0.50 | 2 | 1,616 | 22.9 | 0 |
  | 60 % utilisation, density 0.68 | 2 | 1,705 | 21.2 | 0 |
  | cell padding 2 sites in global and 1 in detailed placement | 2 | 1,739 | 24.3 | 0 |
  | routing up to M9 | 2 | 1,486 | 21.3 | 0 |
  | clocks from M4 | 2 | 1,384 | 23.5 | 0 |
  | global route's M2 capacity cut by half | 2 | 1,518 | 20.9 | 0 |
  | the same and clocks from M4 | 2 | 1,353 | 18.9 | 0 |
  | signals from M3 | 2 | not routed (no path for two nets) | | |
  | synthesis buffers removed before placement | 2 | 1,547 | 27.6 | 0 |
  | the word_edge outputs removed from the logic | 2 | 1,759 | over 17 after two passes, stopped | |
  | ABC's area script in synthesis (ABC_AREA), on 8b57a25 | 2 | not routed: 6,478 cells after synthesis against the default script's 6,133, and -2.1 ns of setup slack at 358 endpoints before the clock tree's repair; stopped | | |
  | `make flow` on 8c2c46e, the sign-off run beside it | 2 | 1,578 | 19.7 | 0 |
  | `make flow` on 661ad89 (the final logic), alone | 2 | 1,404 | 21.7 | 0 |

  A synchronous reset on every flop that does not drive the analog, the clock mux or a reset, in
  place of the kit's set-and-reset flop with its tie and inverter, took the logic from 6,713 to 6,474
  cells and 22,892 to 22,494 pins after tie repair, too little to move the route, and was not kept.
- Fix: none that reaches the bound. The flow runs on 2 threads (`benches/flow.py`), which cost 30 %
  less CPU than 8 for twice the wall time, and the bound stays open in `signoff/pending` with its
  figure (row `flow-route-cpu`). Since 73515ee the sign-off run routes the logic: in its run the
  detailed route's step took 23.6 CPU minutes on 2 threads (1,575 violations after the first pass),
  57.7 reference minutes at that run's 13.26 CPU-s pulse deck.
- Runs: `make -f $FLOW_HOME/Makefile` with flow/config.mk and the settings above on the command line,
  each in its own folder under /tmp, four at a time on the 8 cores.
