# ci-budget, attempt 3: the lane's time before the loop's first vote, and a steadier yardstick

- Tried: the lane's dividers released at 0.25 ns in place of 1.5 ns, the only part of the 9.8 ns
  before the loop's first vote that nothing waits for (the rest is the logic's fixed 8.3 ns of
  deserialiser fill and first update period), so each lane run is 300 bits in place of 320 with the
  same counted window and figures (note "lane: the time before the loop's first vote"). Not kept: 16
  bits off the run's end (bits_checked 132 against the row's 127, and the window's third update only
  0.25 ns inside it). The
  yardstick is now the least of five lone runs of the typical pulse deck (review X8).
- Run: `.ci/run` from a clean clone of 64a5476, 8 cores, alone on the machine.
- Figure: 36.7 wall and 117.5 CPU minutes, the least pulse deck 12.00 CPU-s, 317.4 reference minutes
  against 200. The lane's six runs took 35.3 CPU minutes against 35.5 in the run of 39abbda, inside
  the runs' spread.
- Note: "CI: the sign-off run with the route and no shared results is over its budget".
