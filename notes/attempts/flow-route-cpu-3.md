# flow-route-cpu, attempt 3: a synchronous reset for the flops that need no asynchronous one

- Tried: a synchronous reset on every flop that does not drive the analog, the clock mux or a reset,
  in place of the kit's set-and-reset flop with its tie and inverter.
- Run: the flow to the tie repair, on the logic of review W11 as it stood at 6,713 cells, in a folder
  under /tmp.
- Figure: 6,713 cells and 22,892 pins became 6,474 and 22,494, 3 % of the cells, too little to move
  a route whose cost follows the nets and pins; not kept.
- Note: "flow: the detailed route's CPU hardly moves with the flow's settings".
