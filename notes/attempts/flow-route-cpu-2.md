# flow-route-cpu, attempt 2: a logic of fewer cells (review W11)

- Tried: the registers kept on clk_logic cross one at a time through reg_bridge, no reset on pure
  data pipelines, counters as wide as their range, a five-way select for the average's shift, one
  down-counter for every wait: 9,254 cells and 1,249 flops after tie repair became 6,650 and 853.
- Run: the sign-off run of 39abbda (`.ci/run` from a clean clone, 8 cores, alone).
- Figure: the detailed route's step took 19.6 CPU minutes on 2 threads with the pulse deck at 13.17
  CPU-s, 48.2 reference minutes against 35 (`make flow` on 661ad89 alone: 45.5).
- Note: "flow: the detailed route's CPU hardly moves with the flow's settings".
