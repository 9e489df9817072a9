# pi code path: ideal sources between the logic and the mixers (review W6)

- What failed: the pi bench and the model's interpolator sweep held the line latches transparent with
  `Vckc ckc 0 0`, and the sweep drove the 32 lines from B sources with no resistance. Each code reached
  the mixers 45 ps after the mixer's previous crossing, an instant of the bench's choosing.
- Cause: in the lane the lines move 100 ps (the logic's clock to output in the lane's d_cosim) after
  ckword falls, and ckword falls a fixed time after a CKIb edge at the sampler pin, through the four
  ripple dividers. `benches/blocks/word_clock.py` measures that time on the clock section with its whole
  chain at code 0:

  | Corner | ckword falling after CKIb (ps) | rising (ps) | falling after the ideal I crossing, modulo 125 ps | lines move after the ideal crossing (ps) |
  |---|---|---|---|---|
  | typical | 85.4 | 76.9 | 87.2 | 62.2 |
  | slow_hot | 113.7 | 104.1 | 9.8 | 109.8 |
  | slow_cold | 103.4 | 93.5 | 121.5 | 96.5 |
  | fast_cold | 69.8 | 62.5 | 58.0 | 33.0 |
  | slow_hot, doubled wire | 144.9 | 134.5 | 52.9 | 27.9 |
  | slow_cold, doubled wire | 132.1 | 120.7 | 37.1 | 12.1 |

  At typical the old instant was right within 1 ps. At the slow corners the lines move 35 to 50 ps
  before the mixer's next crossing, not 80.
- Fix, in the sweep: `model_runs.code_path` moves each line at the lane's instant, through 1 kohm (the
  drive resistance of the kit's BUFx4) and the wire load `{cwire}`. The latch clock comes from a source
  through a clkbuf with a 3-fin output stage, as div2's q drives ckword. It opens 100 ps before the
  first change and stays open, because the sweep changes the code every period.
- Fix, in the pi bench: not built. The reworked deck stalled ("Timestep too small") between 0.39 and
  0.46 ns, shortly after the dividers' release, at every step and every corner. The op also failed at
  slow_hot. It stalled with the whole divider chain and a 2-fin gate load on ckword, and with the first
  divider alone on a steady supply. The whole chain with no load on ckword ran at typical for 12 periods.
  The cause is not found. The work in progress is kept off the branch.
- Stalls found on the way:
  - The word-clock deck stalled at 3, 2 and 1 ps at typical when ckword first rose ("trouble with node
    sel0"). A line behind 1 kohm with only the pass gates' terminals on it has almost no capacitance
    once the latch closes. The line's wire load `{cwire}` removed the stall at every corner.
  - With vdd_div ramped, the op failed at fast_cold (singular at k4b): the dividers beyond the first
    float on a supply at 0 V. The dividers are held in reset from the start, so they need no ramp.
  - With the lines' resistance and wire, the sweep runs at fast_cold at 3 ps, where it had stalled at
    3 ps with ideal lines, so `SWEEP_FIRST_TMAX` no longer starts it at 2 ps.
- Runs (this machine, shared with other runs, so CPU figures are within about 20 %). Sweep, before
  (d390564) and after, all at 3 ps except fast_cold before (2 ps):

  | Corner | CPU-s before | CPU-s after | INL before (deg) | INL after (deg) | least step after (deg) | largest step after (deg) |
  |---|---|---|---|---|---|---|
  | typical | 29.5 | 25.0 | 4.60 | 3.81 | 4.16 | 9.58 |
  | slow_hot | 26.6 | 24.7 | 3.44 | 4.41 | 2.58 | 10.53 |
  | slow_cold | 24.0 | 24.3 | 3.79 | 7.22 | 3.11 | 14.33 |
  | fast_cold | 34.8 | 26.4 | 5.77 | 6.38 | 3.46 | 7.83 |

  The word-clock deck cost 12 to 38 CPU-s a corner (1.65 ns). The pi bench on d390564 cost 170, 168,
  163 and 195 CPU-s at typical, slow_hot, slow_cold and fast_cold, and 108 and 104 with doubled wire
  at slow_hot and slow_cold.
