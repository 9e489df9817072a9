# pi code path: ideal sources between the logic and the mixers (review W6)

- What failed: the pi bench and the model's interpolator sweep held the line latches transparent with
  `Vckc ckc 0 0`, and the sweep drove the 32 lines from B sources with no resistance. Each code reached
  the mixers 45 ps after the mixer's previous crossing, an instant of the bench's choosing. The pi
  bench also left the first divider, the last it kept, with nothing on its outputs.
- Cause: in the lane the lines move 100 ps (the logic's clock to output in the lane's d_cosim) after
  ckword falls, through the latch, which is open then. ckword falls a fixed time after a CKIb edge at
  the sampler pin, through the four ripple dividers. `benches/blocks/word_clock.py` measures that time
  on the clock section with its whole chain at code 0:

  | Corner | ckword falling after CKIb (ps) | rising (ps) | falling after the ideal I crossing, modulo 125 ps | lines move after the ideal crossing (ps) |
  |---|---|---|---|---|
  | typical | 85.4 | 76.9 | 87.2 | 62.2 |
  | slow_hot | 113.7 | 104.1 | 9.8 | 109.8 |
  | slow_cold | 103.4 | 93.5 | 121.5 | 96.5 |
  | fast_cold | 69.8 | 62.5 | 58.0 | 33.0 |
  | slow_hot, doubled wire | 144.9 | 134.5 | 52.9 | 27.9 |
  | slow_cold, doubled wire | 132.1 | 120.7 | 37.1 | 12.1 |
  | typical, doubled wire | 106.4 | 96.6 | 117.3 | 92.3 |
  | fast_cold, doubled wire | 84.2 | 76.3 | 78.6 | 53.6 |

  The doubled rows at typical and fast_cold serve working runs (`signoff sim --corner`), not the
  sign-off's rows. At typical the old instant was right within 1 ps. At the slow corners the lines move 35 to 50 ps
  before the mixer's next crossing, not 80.
- Fix: `model_runs.code_path` moves each line at the lane's instant, through 1 kohm (the drive
  resistance of the kit's BUFx4) and the wire load `{cwire}`. The latch clock comes from a source
  through a clkbuf whose output stage has the 3 fins of div2's q. It falls at ckword's phase (within
  2.5 ps at the four corners, 5 ps with doubled wire) and opens the latches 100 ps before the lines
  move. In the pi bench's forward pass the latches close between codes. Where the lines move every
  period (the backward pass and the sweep) they stay open, as in the word clock's low half. In the pi bench the first divider drives the
  gate fins of its lane loads (the second divider's clock pins, the 4 GHz buffer's input), half with
  the channel at each rail, as clkdummy does.
- Stalls on the way ("Timestep too small" at every largest step):
  - The word-clock deck stalled at typical when ckword first rose ("trouble with node sel0"). A line
    behind 1 kohm with only the pass gates' terminals on it has almost no capacitance once the latch
    closes. Each line's wire load removed the stall at every corner.
  - The pi deck stalled 0.39 to 0.46 ns into the run, at the first divider's first edges after the
    release: with the whole chain and a clkbuf or 2-fin gates on ckword (all four corners), and with
    the first divider alone on a steady supply and nothing on its outputs (the old bench ramps vdd_div
    and ran). A 12-period run of the whole chain with nothing on ckword did not stall. With the first
    divider's lane loads on its outputs the deck ran at every corner, with vdd_div steady or ramped.
    The runs point at divider outputs that switch a few tenths of a fF through 3 fins, but the cause
    was not pinned down further.
  - With the whole chain and vdd_div ramped from 0 V, the operating point failed (singular at k4b):
    the later dividers float with their supply at 0 V. The word-clock deck holds the dividers on a
    steady supply, in reset.
  - With the lines' resistance and wire, the sweep runs at fast_cold at 3 ps, where it had stalled
    with ideal lines, so it no longer starts there at 2 ps.
- Runs, on one machine shared with other runs, so CPU figures are good to about 5 %. The pi bench on
  d390564 ("before") and on this change, in the same hour:

  | Corner | Reversals | Glitches | INL before (deg) | INL after (deg) | DNL after (deg) | CPU-s before | CPU-s after |
  |---|---|---|---|---|---|---|---|
  | typical | 0 | 0 | 3.60 | 3.66 | 1.42 | 170, 163 | 172, 163 |
  | slow_hot | 0 | 0 | 4.10 | 2.25 | 1.56 | 168 | 165, 148 |
  | slow_cold | 0 | 0 | 4.53 | 3.40 | 2.24 | 163, 160 | 164, 161 |
  | fast_cold | 0 | 0 | 5.89 | 5.59 | 2.57 | 195 | 183, 170 |
  | slow_hot, doubled wire | 0 | forward pass 0 | 6.28 | 3.41 | 3.33 | 104, 96 | 113, 109 |
  | slow_cold, doubled wire | 0 | forward pass 0 | 7.24 | 6.33 | 5.14 | 108 | 111 |

  Two figures in a cell are two runs. The typical and slow_cold "before" pairs include a run beside
  the "after" run. At slow_hot with doubled wire the deck cost 96 CPU-s before and 109 after, run side
  by side. There the lines move 5 to 8 ps after the mixer's crossing, on its edge, and the latch kept
  open through the run cost the same (115 against 114 CPU-s), so the added CPU follows from the lane's
  timing.
- The sweep reads the mixer and cia, ahead of the CKI and CKIb buffers. Without the two samplers
  behind the buffers cia moved by 0.004 ps at most at every corner, so the sweep keeps the clkdummy
  alone there (a buffer driving only its wire stalled the sweep at typical at 3 ps). The model bench
  (`benches/lane.py --model`) on d390564 ("before") and on this change, side by side:

  | Corner | Sweep CPU-s before | after | Sweep INL before (deg) | after | Relock (word clocks) before | after | Lock range (ppm) before | after | Jitter tolerance (UIpp) before | after |
  |---|---|---|---|---|---|---|---|---|---|---|
  | typical | 29.8 | 18.2 | 4.60 | 3.81 | 88 | 86 | 900 | 900 | 0.476 | 0.497 |
  | slow_hot | 24.6 | 18.3 | 3.44 | 4.39 | 91 | 86 | 900 | 900 | 0.446 | 0.409 |
  | slow_cold | 26.4 | 18.4 | 3.79 | 7.22 | 86 | 86 | 900 | 900 | 0.427 | 0.418 |
  | fast_cold | 36.6 | 18.5 | 5.77 | 6.38 | 91 | 91 | 800 | 900 | 0.476 | 0.497 |

  The fast_cold sweep ran at 2 ps before and at 3 ps after. The sweep reads the first crossing after
  each change. At the slow corners that crossing now comes 35 to 50 ps after the lines move, so it
  carries part of the step and the sweep's INL rises. The sweep now holds each code two periods and reads the second (note model-lock-point). The word-clock deck
  cost 12 to 38 CPU-s a corner for 1.65 ns.
- The phase as a table, checked by the lane: `model_runs.WORD_FALL` holds the word-clock bench's phase
  at each corner and load, and the pi bench and the model's sweep time their lines by it. Run in each
  bench run instead, the word-clock deck cost 96 to 97 CPU-s at slow_cold (the model's cells or the
  bench's own, on 5063219), because once the whole chain runs it takes 23 Newton iterations a time point
  (16,602 over 728 points; 8.4 a point before 0.9 ns), and the sign-off run holds 14 sweeps and 8 pi
  runs. The lane bench has the real word clock, so it measures the phase of each falling edge after the
  ideal crossing at the code that the mixers hold and fails where it lies more than 5 ps off the table
  (`word_fall_error_ps`), at every corner and load of every sign-off run. The model's sweep now takes
  the doubled-wire entry in the lane runs with doubled loads, where it first took the nominal one.
