# CI: the sign-off run with the route and no shared results is over its budget

- What failed: the plan's 200 reference minutes for the sign-off run (CPU times 32.4 over the typical
  CTLE pulse deck's CPU-s in the same run). `.ci/run` from a clean clone of 73515ee took 41.2 wall and
  145.1 CPU minutes on 8 cores with the pulse deck at 13.26 CPU-s: 354.5 reference minutes. The run
  of e24891a, before the route and with the model's block runs shared, was 85.7 CPU minutes at a
  pulse deck of 17.05 CPU-s (162.9).
- Cause: three additions and a yardstick. The flow bench now routes (30.5 CPU minutes, 23.6 in the
  detailed route's step, against 1.9 when it stopped after the clock tree). Each model bench makes
  its own block runs (about 1.3 CPU minutes a corner, four corners, and four more in the relock
  fault). The layout fault adds a flow run. The pulse deck that sets the scale cost between 11.7 and
  17.1 CPU-s on this machine this week, depending on what ran beside it, so the same CPU reads 275 to
  400 reference minutes.

  | Bench (run of 73515ee) | Runs | CPU minutes |
  |---|---|---|
  | lane | 6 | 52.5 |
  | flow | 1 | 30.5 |
  | faults (relock on 4 model runs, pi_inl on 2 pi runs, flow_setup, logic_bench) | 8 | 21.0 |
  | pi | 6 | 20.1 |
  | sampler | 6 | 8.7 |
  | model | 4 | 8.0 |
  | idle, logic, channel, tests | | 4.3 |

- Found at equal results: the logic on the model runs in Icarus, not Verilator. The four model
  tests at typical gave the same JSON in both, 40.2 CPU-s in Icarus against 51.5 in Verilator, whose
  C++ build alone cost 29 CPU-s, and a run builds the RTL 14 times (lane and model benches and the
  relock fault). The flow bench routes only a design whose placed timing passes, so the layout fault
  costs 3.5 CPU minutes in place of about 30.
- Tried, not kept: the fast_cold lane at a 3 ps largest step in place of 2 ps. It no longer stalls
  (same trims, code, errors and eye within 0.8 mV), but it cost 9.9 CPU minutes against 9.8, because
  at fast_cold the step is set by the waveforms, not by the ceiling. ABC's area script in synthesis
  gave more cells and failed timing (note "flow: the detailed route's CPU hardly moves with the flow's
  settings").
- Fix: not found yet. The row `ci-budget` stands in `signoff/pending` with the figure. What is left
  needs cheaper decks at equal rows: the lane deck (1,626 transistors, about 6.5 CPU minutes a run),
  the pi bench (about 3.5 a run, reworked by the next issue's W6 together with the model's sweep, the
  largest of the block runs at 28 to 44 CPU-s) and the route.
- Found since (issue of the analog repairs): the lane deck solves with KLU again, 12 to 22 % less CPU a
  lane run at the same figures (note "lane: KLU against the co-simulated logic"), and the model's
  interpolator sweep dropped two samplers that its reading does not see, 30 to 50 % of the sweep (note
  "pi code path"). Tried and not kept: a larger step ceiling in the lane (4.5 ps took as many Newton
  iterations with 214 rejected points, 6 ps stalled), KLU in the sampler bench's transient decks (77
  against 75 CPU-s), and the word clock's phase measured in each pi bench and sweep run (96 CPU-s a
  corner at slow_cold, 22 runs a sign-off run). Added: the CTLE's AC run in the model bench (about 12
  CPU-s a run, eight runs with the relock fault) and the sampler bench's muted levels with data (about
  9 % of its transient iterations).
- Where the lane's CPU goes, at typical, Sparse 1.3, the first 5 ns: 58 of the 67 CPU-s of transient
  are the devices' load, 5.6 the factor and 1.7 the solve, over 1,688 time points (2.96 ps on
  average against the 3 ps ceiling, none rejected) and 7,786 Newton iterations. The lane holds 1,670 transistors: the
  demux12 tree 528 (32 %), the samplers 280 (144 of them the four trim DACs, static in the lane), the
  mixers 258, the line latches 196, the dividers 132, align 104, the c2mos pair 66, the CTLE 62. The
  time step is set by the waveforms and the ceiling, so what is left for the lane is fewer devices,
  which means cells of another design (for example a demultiplexer of fewer latches a bit), not bench
  settings.
- The sign-off run of 9a5313a (`.ci/run` from a clean clone, 2026-12-22 from 16:13 UTC; two working
  ngspice runs of the sampler bench beside it for most of its time, which slowed the pulse deck):
  40.6 wall and 138.7 CPU minutes, the pulse deck at 17.63 CPU-s, so 254.8 reference minutes.

  | Bench (run of 9a5313a) | Runs | CPU minutes |
  |---|---|---|
  | lane | 6 | 44.1 |
  | flow | 1 | 31.1 |
  | pi | 6 | 20.3 |
  | faults (relock on 4 model runs 8.7, pi_inl on 2 pi runs 6.2, flow_setup 3.5, logic_bench 1.3) | 8 | 19.7 |
  | model | 4 | 10.1 |
  | sampler | 6 | 9.4 |
  | idle, logic, channel, tests | | 3.9 |

- The sign-off run of 39abbda, the last of this issue (`.ci/run` from a clean clone, 2026-12-22 from
  17:36 UTC, alone on the machine): 33.2 wall and 110.3 CPU minutes, the pulse deck at 13.17 CPU-s, so
  271.5 reference minutes. A run of 57ecb7f just before it, also alone, took 115.7 CPU minutes with the
  pulse deck at 11.61 CPU-s (322.9), so the yardstick alone moves the figure by some 15 %.

  | Bench (run of 39abbda) | Runs | CPU minutes |
  |---|---|---|
  | lane | 6 | 35.5 |
  | flow | 1 | 25.4 (19.6 in the detailed route) |
  | pi | 6 | 15.4 |
  | faults (relock on 4 model runs 7.1, pi_inl on 2 pi runs 4.8, flow_setup 2.2, logic_bench 0.8) | 8 | 14.9 |
  | sampler | 6 | 8.4 |
  | model | 4 | 7.4 |
  | idle, logic, channel, tests | | 3.3 |

- Runs: `.ci/run` on a clean clone of 73515ee with an empty HOME, alone on the machine except a working
  lane run at fast_cold in its first 5 minutes; the Icarus and Verilator comparison and the fast_cold
  lane in folders of their own under /tmp.
- A yardstick that holds still (review X8): `.ci/run` now runs `make yardstick`, five lone runs of the
  typical pulse deck before `make test`, and takes the least. The lane's 1.25 ns before the dividers'
  release were the only time before the loop's first vote that a run could lose; the release moved to
  0.25 ns, 6 % of a lane run's time points at the same figures (note "lane: the time before the loop's
  first vote"). The sign-off run of 64a5476 (`.ci/run` from a clean clone, 2026-12-22 from 23:15 UTC,
  alone on the machine): 36.7 wall and 117.5 CPU minutes, the five pulse decks at 13.04, 12.35, 12.00,
  12.49 and 12.31 CPU-s, so 317.4 reference minutes. The same run's pulse decks inside the benches cost
  11.56 to 13.96 CPU-s. Taken at 12.00 CPU-s, the run of 39abbda (110.3 CPU minutes) would read 297.8
  reference minutes in place of 271.5, so the new yardstick alone raises the figure by about 10 %, and
  this run's flow spent 3.8 CPU minutes more in the detailed route than that run's (23.4 against 19.6).

  | Bench (run of 64a5476) | Runs | CPU minutes |
  |---|---|---|
  | lane | 6 | 35.3 |
  | flow | 1 | 29.5 (23.4 in the detailed route) |
  | faults (relock on 4 model runs 7.8, pi_inl on 2 pi runs 5.3, flow_setup 2.1, logic_bench 1.0) | 8 | 16.2 |
  | pi | 6 | 16.1 |
  | model | 4 | 7.9 |
  | sampler | 6 | 7.7 |
  | idle, logic, channel, tests, yardstick | | 4.8 |
- Run of fdc0178 (2026-12-23, alone on 8 cores): 35.7 wall and 110.5 CPU minutes, the five lone pulse
  decks 11.29 to 11.51 CPU-s, 317.0 reference minutes. It added the model's interpolator sweep at two
  periods a code (review X7; 31 to 33 CPU-s a corner in this run, against about 21), which is in each
  of the run's fourteen model sets. By bench: lane 32.6, flow 28.7 (23.1 in the detailed route), faults
  16.7, pi 13.4, model 8.0, sampler 6.8, idle 1.7, logic 1.0 CPU minutes. This machine ran the deck
  faster than on 64a5476, so the CPU minutes fell while the reference minutes stayed.
- Run of fe294bb (2026-12-23 from 03:22, alone on 8 cores; the decks of fdc0178, the lane bench also
  printing its balance by code): 43.8 wall and 137.4 CPU minutes, the five lone pulse decks 13.40 to
  15.64 CPU-s, 332.1 reference minutes. Every bench took 20 to 30 % more CPU than in the run of fdc0178
  (the lane benches' own pulse decks 13.40 to 16.14 CPU-s against 10.59 to 11.56), and the least lone
  deck rose by less than the run, so the reference minutes rose with it.
- Run of 5b82677 (2026-12-23 from 04:13, alone on 8 cores; the same decks and figures as fe294bb):
  48.0 wall and 152.5 CPU minutes, the five lone pulse decks 16.46 to 19.06 CPU-s, 300.2 reference
  minutes. The machine was slower again, and the yardstick slowed a little more than the run, so the
  lower reading is the machine's, not a saving.
