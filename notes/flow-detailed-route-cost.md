# flow: the detailed route alone would take a third of the sign-off run's CPU

- What failed: the plan of routing the logic inside the sign-off run. The first whole runs of the
  stock ASAP7 flow on the logic took 100 CPU minutes each (8 threads at 45 % utilisation and 0.60
  placement density; 4 threads at 50 % and 0.58 with placement not timing-driven): pin access twice
  (about 8 CPU minutes in global routing and 7.5 in the detailed router) and the detailed router's
  first two passes (24.5 and 28 CPU minutes, 2,176 and 121 violations) made up most of it, against a
  sign-off run that already spent about 190 of its 200 CPU minutes. A run at 30 % and 0.40 was stopped
  at 60 % of the first pass, by then no cheaper. The platform's KLayout deck on a routed layout had not finished after 25
  CPU minutes, most of them in front-end rules on the cells' own shapes.
- Cause: 10,664 cells for 1,249 flops and their logic. Every flop with an asynchronous reset is the
  kit's set-and-reset flop with a tie cell on its unused set pin, and each tie is a net of its own to
  route; the detailed router's cost grows with pins and nets, not with congestion.
- Fix: the sign-off bench runs the flow to the clock tree and its timing repair, on one thread, and
  times that design at both Liberty corners on parasitics estimated from the placement (5.4 CPU
  minutes). `make flow` runs the same settings to the routed layout and times it on the extracted
  parasitics. `flow_drc` stays pending and the routed figures are recorded in `signoff/pending` and
  the datasheet.
- Runs: the flow by hand in scratch folders with the settings above; `python3 benches/flow.py` to the
  clock tree with 4 threads (9.4 CPU minutes) and with 1 (5.4, same slacks).
- Later: after the logic's cut (review W11, 6,650 cells after tie repair) the sign-off's flow bench
  routes the logic on 2 threads, since 73515ee. In its sign-off run the bench took 30.5 CPU minutes,
  23.6 of them in the detailed route's step, still over the plan's bound (note "flow: the detailed
  route's CPU hardly moves with the flow's settings").
