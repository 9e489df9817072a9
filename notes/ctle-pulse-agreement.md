# model: the AC-based CTLE pulse misses the pulse deck's by more than 10 %

- What failed: the pulse built from the CTLE's AC run and the channel's S21 (`model/ctle_pulse.py`) stood
  above the transistor pulse deck's at the 15 dB channel and code 6. The worst difference over the 40 UI
  window was 11.15 % of the deck's peak at typical, 18.12 % at slow_hot and 13.78 % at slow_cold, against
  the plan's 10 %. The peak was 7.2, 13.5 and 9.3 % high, and the worst point lay on the rising edge,
  about 27 ps before the main cursor.
- Cause: the pulse deck's transmitter swing (0.4 V peak to peak a side, the lane's) drives the CTLE
  beyond its linear range. The zero level alone puts about -0.19 V differential on the pins, and the
  degeneration capacitors short the source resistor at the pulse's edges, so the pair is steered far
  from balance. The AC run linearises at balance. The same deck at a tenth of the swing, scaled back,
  agrees with the AC-based pulse to 2.57 % at typical (peak +0.61 %) and 2.99 % at slow_hot (peak
  -0.06 %), and at half the swing to 3.57 % at typical, so the small-signal response is right and the
  gap is the CTLE's compression. The deck's own pair test says the same (`pair_peak_ratio` above 1).
  Design review X6 adds that the compression depends on frequency: at the zero level the CTLE's gain
  is 0.82 of its balanced value at DC but 0.66 at 8 GHz (typical, code 6). At DC the source resistor
  takes up most of the input, while at the edges the capacitors short it and the bare pair steers at
  a much smaller input.
- Load: an AC run cannot clock the samplers. With all four clocks held low the pulse came about 3 ps
  early of the small-swing deck's and missed the full-swing deck by 17.85 % at typical. The run
  therefore holds two clocks high and two low, as the lane's four phases are at any instant. The two
  latches held high sit at their balanced operating point (the op's gmin stepping finds it whatever
  the nodeset or trim), with their input pairs conducting as while they integrate. A transient op
  (`optran`) decides them but needs microseconds to settle the bias loops and stalled at 10 us.
- Fix: the CTLE cell is unchanged. The model now passes the pins' waveform for a lone 1 and for all
  zeros through the two stages in the time domain. The AC run also writes each stage's output, gate
  and source differences, and one DC sweep of the pins' differential EMF (the code switches only
  capacitors, so one sweep serves every code) gives each stage's static curve. Stage 1 makes at most
  0.38 V at typical, short of stage 2's full steering, so the sweep drives a copy of stage 2 from the
  same source for stage 2's curve. We tried two forms. In the Wiener form each stage is its
  small-signal response with unit gain at DC, then its curve. It compresses every frequency alike
  (0.82 at DC and at 8 GHz about the zero level), and it misses 10 % at slow_hot, code 15. In the pair
  form the stage's curve is taken as the pair's current inside its degeneration network, whose
  impedance comes from the AC run's source and gate voltages, and the loop is solved over the period.
  About the zero level it gives 0.82 at DC and 0.70 at 8 GHz (0.73 and 0.59 at slow_hot), close to
  the review's transistor figures. The pair form is the model's and holds every deck below within
  5.8 %. Both forms are written out in the module's docstring.
- Also tried and not kept: the Wiener form with each stage's load after its curve (the pair's current
  through the curve, then the output pole). Against the Wiener form on the same curves it moved the
  worst difference by at most 0.3 % of the peak (typical 6.88 to 6.99 %, slow_hot 9.35 to 9.93 %), so
  the slewing of the load is not what the Wiener form misses.

| Corner, code | Deck's peak (mV) | Linear | Wiener | Pair | Pair: peak | main | first post | second post |
|---|---|---|---|---|---|---|---|---|
| typical, 0 | 168.18 | 12.30 | 7.00 | 4.81 | +1.54 % | +1.42 % | +1.55 % | -3.00 % |
| typical, 6 | 247.24 | 11.15 | 6.95 | 4.12 | +2.17 % | +2.19 % | -4.22 % | +6.30 % |
| typical, 15 | 331.54 | 10.67 | 7.07 | 3.78 | +0.40 % | +0.42 % | -7.71 % | -3.25 % |
| slow_hot, 0 | 163.41 | 19.34 | 9.50 | 5.61 | +3.23 % | +3.22 % | +40.74 % | -1.46 % |
| slow_hot, 6 | 218.87 | 18.12 | 9.82 | 4.89 | +3.10 % | +3.06 % | +75.60 % | -2.68 % |
| slow_hot, 15 | 274.98 | 17.82 | 10.22 | 4.41 | +2.15 % | +2.08 % | +10.84 % | -7.81 % |
| slow_cold, 6 | 294.34 | 13.78 | 9.16 | 5.79 | +3.17 % | +3.14 % | +7.15 % | +5.69 % |
| fast_cold, 6 | 217.60 | 7.97 | 5.20 | 3.54 | +1.53 % | +1.56 % | +2.16 % | +105.95 % |

The Linear, Wiener and Pair columns are the worst difference over the window in % of the deck's peak,
on the 15 dB channel. The cursor columns are the pair form's differences in % of the deck's own cursor.
The post-cursors at slow_hot are 1.9 to 13 mV and the second post-cursor at fast_cold is 0.95 mV, so
their percentages are large: the first post-cursor at slow_hot, code 6, stands 1.4 mV off. The zero
level comes within 0.1 mV in both nonlinear forms (-142.21 against -142.16 mV at typical), where the
linear form put it 7.5 mV low.

On the 10 dB channel at typical the pair form gives a main cursor of 355 mV at code 6 and 423 mV at
code 15, where the linear form gave 386 and 524 mV. The peak-distortion eye (the main cursor less the
sum of the other cursors' magnitudes) now ranks code 15 below code 6 (206 against 221 mV), where the
linear form ranked it above (235 against 221 mV).

On all three channels `make ctle-pulses` (9181ea1) checks the pair form against transistor decks at
codes 0, 6 and 15, at typical and slow_hot: every one of the 18 is within 10 %, worst 6.29 % (slow_hot,
20 dB, code 0), and the main cursor within -5.7 to +4.1 %. The table and the ranking of the codes are
in note "model: the CTLE pulse window was the 15 dB channel's on every channel".

- Cost: the AC run took 8.3 to 13.8 CPU-s in these runs, as before. Nearly all of it is the 17
  operating points (one before the sweep and one for each code's `ac`), each needing gmin stepping.
  The DC sweep (401 points) took 0.8 to 1.0 CPU-s. It leaves the samplers out, because their inputs
  are gates and draw no DC current (the tables came out within 0.1 uV with them, for 3 CPU-s more).
  The pair form's loop settles to 1 nV in about 12 steps a stage and adds well under a second of
  Python.
- Runs, on commit 5a7f1db: `python3 benches/lane.py --model --corner typical --dir DIR` (11.15 %) and
  `python3 benches/ctle_response.py --corner CORNER --dir DIR` at slow_hot (18.12 %) and slow_cold
  (13.78 %). The same script with `--swing 0.04` at typical and slow_hot, `--swing 0.2` at typical and
  `--clocks-low` at typical gave the diagnostic figures above.
- Runs of the fix, on commit 9e44ffa: the transistor pulse decks of the table come from
  `model_runs.pulse_deck`, `transient` and `pulse_params` as `ctle_response.main` calls them, with
  `model_runs.CTLE_CODE` set to the code by a driver script outside the repository (the deck code of
  d07283e, which this work leaves unchanged). Against them, `ctle_response.ac_run`, `dc_run` and
  `compare` at each corner gave every form's figures. `python3 benches/ctle_response.py --corner
  typical --dir DIR` prints `ctle_pulse_agreement_pct = 4.12` (Wiener 6.95, linear 11.15). The gains
  about the zero level come from `ctle_pulse.stages` with a 0.1 mV sine at 50 MHz and at 8 GHz on the
  zero level against the same at balance, and the 10 dB figures from `ctle_pulse.pulse` with the window
  from 0.3 ns, both on the AC run and DC sweep of the same commit. The Wiener form with the load after
  its curve was a prototype outside the repository on the same corners' runs. The model bench
  (`signoff sim signoff/lahar.toml model --corner typical --out DIR`) on the same commit printed
  `ctle_pulse_agreement_pct = 4.12` (peak +2.17, main +2.19, first post-cursor -4.22, second
  post-cursor +6.30 %), with the AC run at 11.27 and the DC sweep at 0.77 CPU-s, and met its relock,
  lock range and jitter tolerance rows.
