# ci-budget, attempt 1: no shared results, and the cost of the route held down

- Tried: the logic on the model in Icarus in place of Verilator (the four model tests at typical gave
  the same JSON, 40.2 CPU-s against 51.5, Verilator's build alone 29 CPU-s, built 14 times a run);
  the flow bench routes only a design whose placed timing passes, so the layout fault stops after the
  clock tree (3.5 CPU minutes in place of about 30); the fast_cold lane at a 3 ps step ceiling (not
  kept, 9.9 against 9.8 CPU minutes).
- Run: `.ci/run` from a clean clone of 73515ee, 8 cores.
- Figure: 41.2 wall and 145.1 CPU minutes with the pulse deck at 13.26 CPU-s in the run, 354.5
  reference minutes against 200.
- Note: "CI: the sign-off run with the route and no shared results is over its budget".
