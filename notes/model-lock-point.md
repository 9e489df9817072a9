# model: the code put the samplers about two codes late at the slow corners

- What failed: in the sign-off run of 8a8a438 the transistor lane, started at the model's code, stepped
  13, 12, 11, 10 at slow_hot and slow_cold and 59 to 56 at fast_cold, three steps the same way in three
  updates. Over the bits decided from 3.0 ns to the loop's first step, the median zero crossing at the
  samplers' input lay 3.28 ps (slow_hot) and 3.57 ps (slow_cold) before the midpoint of the data samplers'
  own instants around it, where the model at the same code put it within 1 ps of the midpoint
  (`crossing_error_ps`, lane against model: +0.18 / +1.44 at typical, -3.28 / -0.98 at slow_hot,
  -3.57 / +0.04 at slow_cold, -1.02 / -1.18 at fast_cold).
- Where: the two halves of that figure were taken apart on the run's waveforms. The lane's zero
  crossings came 0.2 to 0.9 ps before the model's waveform's on the same bits at every corner, and the
  sampler clock pins came 1.8 to 2.5 ps after the model's clock table at the slow corners (0.4 to 0.9 ps
  at typical, 0.2 to 0.6 ps early at fast_cold). So the clock table was late, not the pulse.
- Cause: the model's interpolator sweep stepped the code once a period and took the first crossing
  after each change. At the slow corners the mixer's output has not settled by then, and that crossing
  lands short of the code's settled phase. Against the pi bench's settled phase (its second period a
  code) the sweep's move from code 0 stood up to 2.6 ps short at slow_hot and 3.3 ps at slow_cold, about
  2 ps over most codes, which is the pins' lateness. The lane holds a code for two words, so it sits at
  the settled phase.
- Fix: the sweep holds each code two periods and reads the second (`SWEEP_HOLD` in
  `benches/model_runs.py`). Against the pi bench's settled phase in the sign-off run of 8a8a438 the
  model's move now stands within 0.53, 0.47, 0.31 and 0.55 ps at typical, slow_hot, slow_cold and
  fast_cold, and its INL is 2.61, 1.96, 3.38 and 5.20 degrees against the pi bench's 3.66, 2.25, 3.40 and
  5.59 (the one-period sweep read 3.81, 4.39, 7.22 and 6.38). The model's code moved from 13 to 12 at
  slow_hot and to 11 at slow_cold, and stayed 52 at typical and 59 at fast_cold.
- After: the lane bench prints both figures over the same bits and their difference, which the row
  `model_timing_agreement` holds within one code (1.95 ps). On c4a923f (`signoff sim signoff/lahar.toml
  lane --corner C`): lane / model 0.18 / 0.90 ps at typical, -1.20 / -1.47 at slow_hot, 0.87 / 1.59 at
  slow_cold, -1.02 / -1.21 at fast_cold, so 0.72, 0.27, 0.71 and 0.19 ps apart. At slow_cold the loop
  now turns (11, 10, 11); at slow_hot it steps 12, 11, 10 and at fast_cold 59 to 56 within the three
  updates, the limit cycle of a loop with two updates of delay (five codes peak to peak). `make
  lane-long` shows where it turns over 800 bits.
- Cost: the sweep runs 134 periods instead of 69, 44 to 49 CPU-s instead of 21 at each corner, about
  25 CPU-s more in each of the sign-off run's model sets.
- Long runs (`make lane-long` on 22255a2, 800 bits): 0 errors in 644 and 645 bits; the code turned at
  10, 13 and 10 at slow_hot (model 12) and at 56, 59 and 56 at fast_cold (model 59). The bench prints,
  for each code held, the median crossing less the edge samplers' nearest instant, lane and model on
  the same bits. It changes sign between codes 11 and 12 at slow_hot (lane +0.52 and -1.60 ps, model
  +0.82 and -1.24) and between 57 and 58 on the lane at fast_cold (+2.75 and -0.12 ps) but between 58
  and 59 on the model (+1.50 and -1.35). By interpolation the lane balances at 11.25 and 57.96, the
  model at 11.40 and 58.53, 0.15 and 0.57 codes apart. The model's code, its loop's mean rounded, sits
  about half a code above its own balance, which is why the fast_cold cycle's centre (57.5) lies 1.5
  codes below the model's code.
- The sign-off run of fdc0178 gave the same crossing figures at every corner (0.72, 0.27, 0.71 and
  0.19 ps; 0.27 and 0.59 ps with doubled loads at slow_hot and slow_cold), with the sweep at 31 to 33
  CPU-s a corner in that run, and against that run's own pi bench the model's move stood within the
  same 0.31 to 0.55 ps.
