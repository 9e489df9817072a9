# lane: the time before the loop's first vote

- What was asked: the lane bench simulated 9.8 of its 20.3 ns before the loop's first update, where
  its counted window opens, and every transistor is evaluated at every time point of that stretch. The
  six lane runs are the largest item of the sign-off run's CPU (35.5 of 110.3 minutes in the run of
  39abbda).
- Where the time went, from the waveforms of a lane run at typical (code 52, trims 63, 65, 63, 63):

  | Interval (ns) | What happens |
  |---|---|
  | 0 to 0.15 | the latch supplies ramp, while bias and CTLE stand at their operating point from t = 0 |
  | 0 to 1.5 | the dividers are held in reset, with nothing else to wait for |
  | 0.11 | the logic's first output, so the code lines hold the start code from here |
  | 0.2 | the transmitter starts (T0), and its data reaches the samplers' input from about 1.5 ns (first zero crossing 1.85 ns) |
  | by 0.5 | the four sampler clock pins are at their running phase within 0.5 ps (0.76 ns at slow_cold, 0.23 ns at fast_cold) |
  | 1.5 to 1.7 | the divider chain's first word clock edge comes 0.2 ns after the release |
  | 1.7 to 5.7 | the deser's fill, with word_valid rising on the third word clock edge |
  | 5.7 to 9.7 | the first update period, two words |
  | 9.81 | the loop's first update, after the logic's 100 ps output delay and the bridge |

  The bias and CTLE currents are flat from the first 0.5 ns. The samplers' current falls from 1.47 to
  1.41 mA over the first 8 ns, likely the trim DACs waking from 0 V with the ramped supply (the model's
  own trim DAC run needs 20 ns to bring every node within half an LSB). This was not shown by a run,
  because the deck writes no trim node.
- What can go: only the reset wait. From the release to the first update is a fixed 8.3 ns, set by
  the deser's fill and the update period in the RTL, which the bench must not change. A better initial
  state (`.ic` or a separate operating point) would shorten nothing, because bias and CTLE already
  start settled and the window opens at the update whatever the trims do. It was not run.
- Kept (62b0d3f): the dividers are released at 0.25 ns in place of 1.5 ns, ten 8 GHz periods earlier, so the
  divider chain starts at the same clock phase, and the run is 20 bits shorter (300 bits, 19.05 ns). The
  first update comes at 8.56 ns in place of 9.81 ns and the window holds 148 bits as before. At the
  four corners run (typical, slow_hot, slow_cold and fast_cold) the code lines hold the start code from
  0.11 ns, before the release.
- Figures, whole printed list compared. Every figure not in the table is the same to the last digit
  at both corners, except the window's start and end (1.25 ns earlier), clock-pin levels (within
  0.2 mV), spacings and duties (within 0.01) and energy per block (within 0.0001 pJ/bit). The lane's
  eye is set by the same two bits in both runs. The model's eye at slow_hot moved because the earlier
  window holds a bit at 9.76 ns that the old one did not.

  | Figure | typical, before | typical, after | slow_hot, before | slow_hot, after |
  |---|---|---|---|---|
  | errors, bits_checked | 0, 148 | 0, 148 | 0, 148 | 0, 148 |
  | codes (start, after each update) | 52, 51, 50, 51 | 52, 51, 50, 51 | 13, 12, 11, 10 | 13, 12, 11, 10 |
  | trained, code_offset | 1, -1.32 | 1, -1.32 | 1, -1.37 | 1, -1.37 |
  | eye_mv | 188.54 | 188.27 | 174.02 | 173.94 |
  | eye_model_mv | 199.55 | 199.55 | 177.17 | 175.89 |
  | eye_error_pct | 5.84 | 5.99 | 1.81 | 1.12 |
  | handoff_margin_ps | 28.88 | 28.85 | 36.28 | 35.88 |
  | logic_input_margin_ps | 8.40 | 8.63 | 8.11 | 8.02 |
  | loop_delay_ps, loop_delay_oldest_ps | 4269.5, 8267.1 | 4267.6, 8266.5 | the same | the same |
  | word_fall_error_ps | 2.05 | 1.96 | 0.78 | 0.79 |
  | energy_pj_bit | 0.1838 | 0.1836 | 0.1596 | 0.1595 |
  | time points of the transient | 6,813 | 6,392 | 6,805 | 6,388 |
  | CPU of the run without the model (s) | 297.5 | 281.2 | 295.9 | 284.3 |

  Each pair of runs shared the machine with nothing but each other. The time points fall by 6.2 % and
  6.1 %, the CPU by 5.5 % and 3.9 %. The CPU moves by about 5 % from run to run on this machine (three
  runs of the same new deck at slow_hot took 266.7, 280.2 and 284.3 s with identical figures), so the
  time points are the better measure. Over the six lane runs of a sign-off run this saves about
  2 CPU minutes. The whole lane was not run at slow_cold, fast_cold or with doubled wire loads.
- Cost to the next figure of this run: the crossing error counts the zero crossings of the samplers'
  input from T_SETTLE (3.0 ns) to the loop's first code step. That step comes 1.25 ns earlier, so the
  count falls from 63 to 55 at both typical and slow_hot (125 to 105 bits at typical). Counted from
  2.0 ns it would be 62 again (from 1.75 ns, 64).
- Tried, not kept: 16 bits fewer at the end as well (284 bits). The window then ends 0.25 ns after the
  third update, with 132 bits, and code_offset moves from -1.32 to -1.27 because the mean is taken
  over a shorter window. It took 6,059 time points (11 % fewer than before), but a corner whose third
  update came a little later would lose `trained`, and the figures are not the same.
- Runs, under /tmp/lane-lever: `base-typical` and `base-slow_hot` (`benches/lane.py` at 293ef10, whole
  bench), then with the model's parameters and the logic's bring-up taken from those folders, through a
  working driver that calls the bench's main: `drv-base-typical` and `old-slow_hot` (the old deck again,
  every figure the same as the whole bench's), `rel025-typical`, `rel025-slow_hot` and `new-slow_hot`
  (the new deck, the same as the committed bench writes) and `rel025-bits284-typical`; the first 2.6 ns
  at slow_cold and fast_cold in `early-slow_cold` and `early-fast_cold`.
- The sign-off run of 64a5476 ran the new deck at every corner and load. At nominal loads the windows
  opened 1.25 ns earlier with the same codes, as above. With doubled wire loads they opened 8.68 and
  8.67 ns in, 1.12 ns earlier than in the run of 39abbda (9.80 and 9.79 ns): the dividers' first word
  clock came one 8 GHz period later after the release, so the window holds bits two UI on from the
  nominal run's. Both runs still carried PRBS7 with no error and held their codes (4 to 6 and 4 to 7),
  with the word clock within 0.13 and 0.46 ps of its table, but their eyes read other bits: 170.4 and
  211.3 mV against 170.5 and 214.9 mV in the run of 39abbda.
