# lahar: datasheet (pre-layout, transistor lane trained by its logic)

16 Gb/s NRZ receiver slice, ASAP7 predictive 7 nm FinFET, 0.7 V +-5 %, 0 to 105 C, pad to a 32-bit word
at 500 MHz. Unless a table says otherwise, every figure below comes from the sign-off run of commit
fdc0178 (`.ci/run` from a clean clone with an empty HOME and CI=true, 2026-12-23 from 02:18 UTC:
`signoff run -j 4 signoff/lahar.toml` on 8 cores, alone on the machine), bench as named. It ended in
SIGNOFF PASS with all four planted faults caught. The eye and training plots are drawn from this run's
lane folders at typical and slow_hot, and the two 800-bit training traces from `make lane-long`. The transistor
figures are from ngspice runs of the schematic with estimated wire loads (0.15 fF a net), the model
figures from the link model with parameters from block runs at the same corner, and every error rate of
the model is an estimate with the noise and jitter that it states.

## How the lane is trained

At each corner the model bench and the lane bench first run short block simulations (the pulse
response of channel, termination and CTLE into the samplers, the CTLE's noise, the sampler's offset,
trim step, noise and sampling instant, the interpolator's phase at each of its 64 codes, the clock
path's delay and the bias wake) and build the link model from them. The logic (`rtl/`, in Icarus)
then brings the lane up on the model: it calibrates the four samplers with the CTLE muted, acquires
lock with its bang-bang CDR and checks PRBS7. The lane bench takes the trims and the code that the
logic found and runs the corner's whole transistor deck once from that code, with the logic's
deserialiser, CDR and code map co-simulated in Icarus through ngspice's d_cosim. The CDR tracks from
the deserialiser's first valid word with the registers' reset gains (an update every two words), so
its loop is closed through the transistors for the rest of the run.

Every figure of the run is counted in a window that opens at the loop's first update and closes at
the last data decision that reached the 1:8 outputs: errors at those outputs against PRBS7 at its best
offset, the edge bits against the edge samplers' own decisions, the eye, the handoffs and the energy.
The lane is trained (`lane.trained` = 1) when the run started at the logic's own code and trims, the
window holds at least 127 bits and three loop updates, the code stays within 2 codes of its mean over
the window, and PRBS7 has no error there. The code offset is the window's time-weighted mean code less
the model's code. The eye is the differential sampler input at the data samplers' own instants, that
is each data clock pin's crossing plus the sampling instant that the aperture run measured at the
corner (`eye_after_pin_ps`), least one less greatest zero over the window, and the model's eye is
taken at the same instants for the same pattern with its noise off.

| Corner | Loads | Model's code; trims (D0, E0, D1, E1) | Window (ns), bits, updates | Codes held, offset | Loop delay, newest / oldest decision (word clocks) | Errors / bits, edge errors | Eye, transistors / model (mV), after the pin | Eye error | Trained |
|---|---|---|---|---|---|---|---|---|---|
| typical | nominal | 52; 63, 65, 63, 63 | 8.56 to 17.80, 148, 3 | 50 to 52, -1.32 | 2.13 / 4.13 | 0 / 148, 0 | 188.3 / 199.5, 9.7 ps | 5.99 % | 1 |
| slow_hot | nominal | 12; 63, 65, 63, 63 | 8.52 to 17.74, 148, 3 | 10 to 12, -1.35 | 2.15 / 4.15 | 0 / 148, 0 | 170.6 / 174.0, 13.7 ps | 1.99 % | 1 |
| slow_cold | nominal | 11; 63, 65, 63, 63 | 8.51 to 17.74, 148, 3 | 10 to 11, -0.87 | 2.15 / 4.14 | 0 / 148, 0 | 216.7 / 226.5, 13.3 ps | 4.51 % | 1 |
| fast_cold | nominal | 59; 63, 65, 63, 63 | 8.54 to 17.80, 149, 3 | 56 to 59, -1.38 | 2.13 / 4.12 | 0 / 149, 0 | 168.5 / 181.5, 7.1 ps | 7.70 % | 1 |
| slow_hot | doubled | 6; 63, 65, 63, 63 | 8.68 to 17.86, 148, 3 | 3 to 6, -1.36 | 2.17 / 4.17 | 0 / 148, 0 | 170.7 / 174.1, 14.2 ps | 1.97 % | 1 |
| slow_cold | doubled | 6; 63, 65, 63, 63 | 8.66 to 17.86, 148, 3 | 4 to 6, -1.32 | 2.16 / 4.16 | 0 / 148, 0 | 218.0 / 224.5, 13.8 ps | 2.99 % | 1 |

Each run simulates 300 bits (19.05 ns), with the dividers released at 0.25 ns. The CDR sees the
deserialiser's first valid word at the fourth word clock edge and takes its first vote at the fifth,
at 8.51 to 8.56 ns at nominal loads and at 8.66 and 8.68 ns with doubled loads, and one every 4 ns
after that. At typical the code went 52 to 51 at 9.56 ns, 50 at 13.56 and back to 51 at 17.56 ns, one
step after each vote. Until the accumulator was loaded to half a code (review W2) a step 3 ns after
the first vote followed no vote, because a negative rate borrowed at once, and the window's mean
code lay 2.00 codes below the model's in all six runs. That step is gone. In all six runs the first
vote steps the code down. The second steps it down again everywhere but at slow_cold, where it
leaves the code at 10. The third steps the code back up at typical and at slow_cold at both loads,
leaves it at slow_hot, and steps it down once more at fast_cold and at slow_hot with doubled loads.
The window's mean therefore lies 0.87 to 1.38 codes below the model's (`code_offset`). With three
updates, and votes that act two updates late, that is the start of the loop's limit cycle rather than
where the loop holds.

Where the data sit against the samplers at the model's code is measured before the loop moves. Over
the bits decided from 3.0 ns to the loop's first step (55 zero crossings), the lane bench takes the
median zero crossing at the samplers' input less the midpoint of the data samplers' own instants
around it (`crossing_error_ps`, negative where the samplers sit late), and the model's same figure
over the same bits (`model_crossing_error_ps`). Their difference (`crossing_agreement_ps`) is read by
the row `model_timing_agreement`, which allows one code (1.95 ps) at the four corners. The doubled-load
runs print the same figures.

| Corner | Loads | Model's code | Crossing less midpoint, transistors / model (ps) | Difference (ps) |
|---|---|---|---|---|
| typical | nominal | 52 | +0.18 / +0.90 | 0.72 |
| slow_hot | nominal | 12 | -1.20 / -1.47 | 0.27 |
| slow_cold | nominal | 11 | +0.87 / +1.59 | 0.71 |
| fast_cold | nominal | 59 | -1.02 / -1.21 | 0.19 |
| slow_hot | doubled | 6 | -0.94 / -1.21 | 0.27 |
| slow_cold | doubled | 6 | +0.09 / +0.68 | 0.59 |

At every corner and load the lane's crossing lies within 1.20 ps, about 0.6 of a code, of the midpoint,
and the model puts it within 0.72 ps of the lane. The model used to take each code's phase from the
first crossing after a one-period code change, which at the slow corners landed up to 2.6 ps short of
the settled phase, so its code put the samplers about two codes late there. Its interpolator sweep now
holds each code two periods and reads the second, the settled phase that the lane holds for two words.
Against the sign-off run of 64a5476 the model's code moved from 13 to 12 at slow_hot and to 11 at
slow_cold, and with doubled loads from 5 to 6 and from 7 to 6 (design review X7, note
"model: the code put the samplers about two codes late at the slow corners"). The 800-bit runs at the end of this section show where the loop turns. The lane's
own word clock falls within 0.12 to 2.50 ps of the table that times the pi bench's and the model's code
lines (`word_fall_error_ps`), and the bench fails beyond 5 ps.

The loop delay runs from a vote's decisions to the first interpolator line that moves at the
latches' outputs, the largest over the window's updates: 2.13 to 2.17 word clocks from the newest
decision in a vote and 4.12 to 4.17 from the oldest, 64 bits earlier (the first vote after the load,
which has no carried-over pair, is left out of the second figure). The horizontal budget counts a
dither of (2D + 1) = 5 codes (9.8 ps pp) for a delay of 3.5 word clocks from the oldest decision, D =
2 updates. The measured 4.1 word clocks is still 2 updates, so the limit cycle is 5 codes. On the
transistors the runs held 1 to 3 codes (`code_high` less `code_low`) over three updates. On the model
at +-200 ppm, over 2000 words after RUN, the code's peak-to-peak about its trend was 7.1 to 7.8 codes
at the four corners (`model_dither_codes`), and the logic bench's stub at +-200 ppm with 0.01 UI rms
of phase noise held -3.7 to +3.7 codes about the lane's centre (case 12). Both exceed the 5 codes of
the budget by 2.1 to 2.8 codes, because their noise and jitter move the votes beyond the noiseless
limit cycle. The jitter tolerance below carries the loop's own tracking error, dither included.

Pull-in from far off is the model's job. `make lane-pullin` starts the transistor lane at typical 4 codes
early of the logic's code, 480 bits. Its run on commit 532232d, whose cells, benches and logic predate
the sign-off run's (its dividers were released at 1.5 ns, 1.25 ns later), started at 48 and stepped up
five times, to 49 at 10.81 ns, 50 at 14.81, 51 at 18.81 (within one code of the model's 52 after three
updates), 52 at 22.81 and 53 at 26.82 ns, with no error in
the 308 bits counted from the first update and a least handoff of 28.7 ps. The run ends before the code
turns, so it shows the loop moving the right way from 4 codes early, not where it settles. The two
typical runs cross the same codes in opposite directions (52 to 50 down, 48 to 53 up): over a window of
two words the bang-bang votes near the centre of this wide eye depend on which stretch of PRBS7 they see,
and the loop wanders over a few codes there, inside the dither budget above.

### The loop over 800 bits (`make lane-long`)

The sign-off lane holds three updates, too few to show where the loop settles. `make lane-long`
runs the same lane for 800 bits from the model's code, eleven updates after the first. The runs were
made on 22255a2, which prints the balance below; the lane's decks and the model's block runs are those
of fdc0178. Both ran without an error, and the code walked a limit cycle
of four codes, turning about every three updates, as a bang-bang loop with two updates of delay does.

| Corner | Model's code | Codes after each step | Turns at | Mean less the model's code | Errors / bits |
|---|---|---|---|---|---|
| slow_hot | 12 | 11, 10, 11, 12, 13, 12, 11, 10, 11, 12 | 10, 13, 10 | -0.88 | 0 / 644 |
| fast_cold | 59 | 58, 57, 56, 57, 58, 59, 58, 57, 56, 57, 58 | 56, 59, 56 | -1.65 | 0 / 645 |

Where the loop balances is printed code by code: over the stretches that each code was held, from
0.3 ns after its lines moved, the median zero crossing less the edge samplers' nearest instant, on the
lane and on the model over the same bits. The loop balances where it changes sign.

| Corner | Code: transistors / model (ps) | Balance, transistors / model (code, by interpolation) |
|---|---|---|
| slow_hot | 10: +2.30 / +2.97; 11: +0.52 / +0.82; 12: -1.60 / -1.24; 13: -3.54 / -3.57 | 11.25 / 11.40 |
| fast_cold | 56: +3.65 / +5.22; 57: +2.75 / +2.14; 58: -0.12 / +1.50; 59: -1.06 / -1.35 | 57.96 / 58.53 |

The lane balances 0.15 and 0.57 codes below the model. The model's code, its loop's mean over the last
256 words rounded, lies about half a code above the model's own balance at both corners, so the cycles'
centres (11.5 and 57.5) lie 0.5 and 1.5 codes below the model's code.
The traces are plotted in `doc/plots/lane_long_training_slow_hot.png` and
`doc/plots/lane_long_training_fast_cold.png`.

## Clock pins (design review L1, L2)

The four 8 GHz phases at the samplers' clock pins, averaged over every whole cycle of the counted
window: the spacing from each pin's rising crossing of vdd/2 to the next pin's (31.25 ps ideal),
each pin's low and high level (the table gives the highest low and the lowest high of the four pins),
and the duty at vdd/2.

| Corner | Spacing I-Q, Q-Ib, Ib-Qb, Qb-I (ps) | Low, high at the pins (V) | Duty (%) |
|---|---|---|---|
| typical | 31.21 to 31.26 | -0.0095 / 0.7143 (vdd 0.700) | 50.01 to 50.06 |
| slow_hot | 31.23 to 31.25 | 0.0030 / 0.6714 (vdd 0.665) | 50.09 to 50.12 |
| slow_cold | 31.24 to 31.26 | -0.0052 / 0.6773 (vdd 0.665) | 50.19 to 50.23 |
| fast_cold | 31.21 to 31.25 | -0.0149 / 0.7534 (vdd 0.735) | 50.22 to 50.24 |

## Retiming handoffs (design review R1, R2)

Least distance, in ps, from each capturing clock edge (50 % at the cell's clock pin) in the counted
window to the nearest transition of the data that it takes (50 %), before (setup) and after (hold).
align's data flops are read after their hold inverters and its edge flops at the edge samplers'
outputs. The flops' own setup and hold needs are not subtracted (align: a few ps; demux12 at
slow_hot: setup 3.6 to 6.6 ps, hold at most 2.4 ps, `benches/blocks/demux_aperture.py`).

| Handoff (setup / hold, ps) | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| samplers->align (CKIb) | 66.3 / 28.9 | 55.9 / 39.1 | 57.5 / 36.6 | 72.5 / 22.2 |
| samplers->align (CKI) | 67.3 / 28.8 | 54.8 / 39.1 | 57.1 / 36.6 | 72.3 / 22.2 |
| align->1:2 at 4 GHz | 78.1 / 42.6 | 79.6 / 35.9 | 77.6 / 39.1 | 75.9 / 46.3 |
| 4 GHz->1:2 at 2 GHz | 123.5 / 110.4 | 125.2 / 106.1 | 124.3 / 107.8 | 123.6 / 112.9 |
| 2 GHz->logic 1 GHz | 231.8 / 258.6 | 228.0 / 260.4 | 228.9 / 259.8 | 234.4 / 257.2 |

With the loop closed the edge samplers decide on the data crossings. In the first such run one E0
decision at slow_hot took about 62 ps, and through the hold inverters that align then had on its edge
flops it left 14.0 ps of setup into CKI (`.ci/run` from a clean clone of b247012, which failed on it).
The edge flops now take E0 and E1 straight from their samplers, where the edge samples have a quarter
period more hold than the data samples, and the least setup into align at slow_hot is 54.8 ps. The
logic's clock tree delay comes off the last hold figure. The flow's SDC takes its input delays on
`d` and `e` from this table's least figures (section "The logic through the ASAP7 flow").

## Energy per bit at typical, stage by stage

Each block group is fed from its own 0 V meter, and its energy is vdd times the charge drawn over
the counted window, per bit at 16 Gb/s. The bench's 20 uA reference is counted with the bias. The
last column is the power budget at 16 Gb/s, set block by block before any circuit was drawn.

| Stage | pJ/bit | mW | Budget (mW) |
|---|---|---|---|
| termination (leg) | 0.0010 | 0.016 | 0.02 |
| bias, with the 20 uA reference | 0.0110 | 0.176 | 0.2 |
| CTLE, two stages | 0.0561 | 0.898 | 3.0 |
| samplers, four | 0.0612 | 0.979 | 1.2 |
| interpolators, two | 0.0270 | 0.432 | 3.0 |
| C2MOS, two | 0.0049 | 0.078 | 0.8 |
| clock buffers (8 GHz phases, 4 and 2 GHz trees) | 0.0168 | 0.269 | 1.5 |
| align | 0.0012 | 0.019 | 0.4 |
| dividers, four | 0.0012 | 0.019 | 0.8 |
| demultiplexer, twelve cells | 0.0032 | 0.051 | 2.2 |
| **total** | **0.184** | **2.94** | 13.2 (0.83 pJ/bit) |

The row's limit is 1.1 pJ/bit. The clock buffers grew with the repair of L1 and L2 and are still a
small share. The demultiplexer's share fell by a fifth with the 44-device demux12.

## Sampler offset and its calibration (design review R7, R8, S1)

Each sampler has a 7-bit trim: an R-2R ladder a side (R = 82 kohm, no resistor above 164 kohm) drives
a copy of the input pair through a 15 kohm shunt, so a code moves the threshold by about one LSB of the
DAC (design review V4). The DAC settles within 23.7 ns of its worst step at slow_hot, inside the
calibration's wait of 16 words, with each resistor's own capacitance modelled (doc/blocks.md). The logic finds the four trims with the CTLE muted, by
successive approximation and then one-code tracking steps, 32 decisions of each sampler a measurement.
The mute parts the pads from the first stage's pair and ties both gates to the pads' common mode, so
the calibration cancels the live pair's offset as well (S1).

The sampler bench (`benches/sampler.py`) takes the bias, both CTLE stages at code 6 and the four
samplers on their shared node, with every transistor's threshold offset drawn (sigma 30 mV/sqrt(nfin))
under one of 16 named seeds. On the transistors it reads each sampler's threshold at trim 64 with a slow
ramp at the CTLE input, and the CTLE's output with mute on and PRBS7 at the pads (below). The logic's
offset calibration and sequencer, in Icarus through ngspice's d_cosim, find the trims on those
thresholds and the DAC's steps. The transistors then give the thresholds at the trims found, the loop is
closed once more through both measured points of each sampler (the trim's own gain is 0.87 to 1.27 of
the DAC's step at typical and 0.95 to 1.28 over the other corners and loads in the sign-off run), and the
residual is read on the transistors at the final trims with mute off and zero differential input at the
CTLE input: the threshold less the output's level, per sampler. Closing the logic's loop on the
transistors themselves would cost about 15 CPU-minutes a seed (320 decisions at 8 GHz and the DAC's
settling waits).

The over-range case is the fault that the product meets: an offset inside one sampler beyond its trim
range, calibrated with mute on (design review V5). On seed 11's draws the bench adds 1.5 times the DAC's
step at code 0 (about 180 to 200 mV) to the threshold offset of D0's input device `Nin_p`, by an
`alter` of its `delvtrand` that it checks in the log, reads all four thresholds with the shift applied,
and closes the logic's calibration on them. D0's calibration must end in the time-out with the
over-range flag, D0 railed and not crossed (`overrange_flagged` = 1), and the other three must cross
with a residual on the transistors within the residual row's 12 mV (`overrange_others_calibrated` = 3).
The over-range sampler's kickback moves the others' muted levels by up to 15 mV, which the
calibration takes out with their own trims.

| Corner | Loads | Seeds run | Worst residual (mV) | LSB, no mismatch (mV) | Over-range flagged | Others calibrated | Muted level moved by the data, worst (mV) | Peak-to-peak added, worst (mV) |
|---|---|---|---|---|---|---|---|---|
| typical | nominal | 2 | 1.92 | 2.002 | 1 | 3 | 1.64 | 5.22 |
| slow_hot | nominal | 2 | 1.62 | 1.898 | 1 | 3 | 1.07 | 3.34 |
| slow_cold | nominal | 2 | 1.16 | 1.901 | 1 | 3 | 1.11 | 4.45 |
| fast_cold | nominal | 2 | 1.20 | 2.104 | 1 | 3 | 0.59 | 3.80 |
| slow_hot | doubled | 2 | 0.76 | 1.898 | 1 | 3 | 1.04 | 3.11 |
| slow_cold | doubled | 2 | 1.47 | 1.901 | 1 | 3 | 1.07 | 4.75 |

The muted levels in this table are read with PRBS7 at the pads, as described below.

The sign-off runs the first two of the 16 named seeds (11 and 23) at each corner, to hold down the CPU
of its whole run. Its budget is 200 reference minutes, that is CPU minutes scaled by the typical CTLE
pulse deck's CPU on the reference machine (32.4 CPU-s) over its CPU on the machine that ran. The
machine's figure now comes from `make yardstick`, the least of five lone runs of that deck before
`make test`, in place of the one deck inside the run. In the run of fdc0178 the five cost 11.50, 11.45,
11.29, 11.51 and 11.31 CPU-s, so its 110.5 CPU minutes (35.7 wall minutes, `make yardstick` and
`make test`) make 317.0 reference minutes, over the budget (pending row `ci-budget`).
`make -j6 sampler-seeds` runs all 16 at the same corners; the next table is its run on commit c060ab9,
whose bench holds each ramp's start level one period and refuses a crossing wider than two of its steps
(review W5). That run predates the CTLE's
new CM amplifier (W7). Residuals are signed (threshold less level), and the trims range over all four
samplers and seeds.

| Corner | Loads | Seeds | Worst residual (mV) | Residuals within (mV) | Trims, least / most | LSB (mV) | Over-range flagged, others calibrated |
|---|---|---|---|---|---|---|---|
| typical | nominal | 16 | 5.08 | -5.08 to +1.58 | 44 / 79 | 2.002 | 1, 3 |
| slow_hot | nominal | 16 | 3.94 | -3.94 to +2.47 | 42 / 79 | 1.898 | 1, 3 |
| slow_cold | nominal | 16 | 5.85 | -5.85 to +3.39 | 42 / 79 | 1.901 | 1, 3 |
| fast_cold | nominal | 16 | 3.08 | -3.08 to +3.08 | 44 / 79 | 2.104 | 1, 3 |
| slow_hot | doubled | 16 | 3.97 | -3.97 to +2.96 | 41 / 80 | 1.898 | 1, 3 |
| slow_cold | doubled | 16 | 5.79 | -5.79 to +3.28 | 42 / 79 | 1.901 | 1, 3 |

Every seed is read at every corner and load. The earlier run on 532232d stopped at seed 41 at
slow_cold: step A's first decision fell on the CTLE's overshoot after the jump to the ramp's start,
and the bench took the midpoint of a 33 mV gap as the threshold (note "sampler bench: threshold
misread"). Step C now reads about 1 mV a decision, because the samplers' kickback on the shared node
left gaps of more than two 1 mV steps, so the worst residuals are about 1 mV coarser than before.

At bring-up the transmitter may already send PRBS7 while the logic calibrates (design review R8), so the
muted levels that the logic gets are read with data at the pads. The lane's transmitter (0.4 Vppd, 15 ps
edges) drives the channel alone into 50 ohm a side, and the bench plays that differential back, doubled,
behind its own 50 ohm a side. We keep the channel out of the transistor deck because its 1.2 ns delay
would add ten clock periods to every muted window. A muted window now reads the level for one period
without data, lets the data's onset settle for one period and reads the level over four more, and only
that last level goes to the logic. The played window holds PRBS7's run of seven ones, whose low
frequencies pass the mute's shunt most. Over the read the channel's run swings from -44 to +165 mV (mean
+117 mV), and the bench saves the pads and stops unless they carry 0.85 to 1.15 of it (0.999 at typical
and 1.069 at slow_cold, where the termination is above 50 ohm). On seed 11 at typical this window moved
the muted levels by up to 1.64 mV, where working runs of step A with the window moved to the run of six
zeros and to 1010101 moved them by up to 0.64 and 0.90 mV. The bench prints the largest change of a
muted level against its own level without data (`mute_leak_von_mv`) and the largest peak-to-peak that
the data adds at the samplers' input, with the quiet period's kickback, which repeats every clock
period, taken out (`mute_leak_pp_mv`). Both cover the two seeds and the over-range case.

| Corner | Loads | Worst residual (mV) | Over-range flagged, others calibrated | Muted level moved by the data, worst (mV) | Peak-to-peak added, worst (mV) |
|---|---|---|---|---|---|
| typical | nominal | 1.92 | 1, 3 | 1.64 | 5.22 |
| typical | doubled | 2.92 | 1, 3 | 1.64 | 4.69 |
| slow_cold | nominal | 1.16 | 1, 3 | 1.11 | 4.45 |
| slow_cold | doubled | 1.47 | 1, 3 | 1.07 | 4.75 |

These are `signoff sim signoff/lahar.toml sampler` on cd4c86e. The same runs on a869b38, with no data at
the pads, gave residuals of 4.11, 4.17, 3.35 and 2.86 mV. A residual can move by more than the muted
level does. At seed 11, typical, both runs first found D0 at trim 57, but step C's ramp, placed about
the new levels, read D0's threshold there 3.0 mV lower, so the loop's second closing took D0 to trim 56
rather than 58 and its residual went from -4.11 to +1.37 mV. The five added periods of each muted window
cost 20 % more Newton iterations in step A and 19 % more in the over-range case's step A (seed 11 at
typical, ngspice's `rusage`), about 9 % of the bench's transient iterations, and the channel run costs
0.1 CPU-s. The first form of the bench (737c796) played back the channel's differential without doubling
it, so its pads carried half the swing (note "sampler bench: the played data at half its swing").

## The interpolators at the sampler pins (design review R3, R5)

The pi bench (`benches/pi.py`) runs both mixers, their shared code latches, both c2mos converters and
the four 8 GHz buffers with their real loads: the four samplers, align, the first divider and the
clkdummy. The first divider drives the gate fins that the second divider and the 4 GHz buffer put on
it in the lane. Each code line moves where the lane's logic moves it, 100 ps after the word clock
falls, through 1 kohm and its wire load. The word clock's falling edge is placed where the clock
section with its whole divider chain puts it after the interpolator's output, at each corner (a table
from runs of the word-clock bench, `benches/blocks/word_clock.py`, which the lane bench checks against
its own word clock at every corner and load and fails on beyond 5 ps), and a clkbuf brings the latch
clock, timed to that edge, to the latches. The latches open on it and close between the forward pass's codes. In the
backward pass they stay open, as in the word clock's low half, because the lines then move every
period (note "pi code path"). The code steps forward
through all 64 codes and the wrap to 0, each held two periods, and then back down one period a code.
The static phase of a code is the rising crossing of CKI at its sampler pin in the code's second
period, against the bench's I clock. Held one period, a code reads up to 6.8 degrees off its settled
phase (note "pi: one period a code did not give the static phase"). Every period at the four pins in
both passes is checked for a missing, extra or short period and for a runt: a period, or a high or
low time, more than 8 steps (15.6 ps) off, or a swing that does not cross 10 % and 90 % of vdd. With
every wire load doubled only the INL is judged, so that run leaves the backward pass out.

The spacing and duty in the table are read in each code's second period, where CKIb and CKQb (from
the mixers' falling crossings) already carry part of the next change, so they are the live figures
of a code stepping every other period. At a steady code the lane bench gives 31.21 to 31.26 ps and
50.01 to 50.24 % (clock pins, above). The bench's clocks and lines are B sources with no breakpoints
since commit 25b2168; at typical the same bench gave 4.33 degrees with pwl sources and 3.63 with B
sources at its 3 ps step ceiling, against 3.96 and 3.89 degrees at a 1 ps ceiling (note "bench clocks:
breakpoints at every corner of the I/Q pwl"), so the INL is known to about half a degree.

| Corner | Loads | Reversals | Glitches | INL (deg) | DNL (deg) | Spacing, live (ps) | Duty, live (%) |
|---|---|---|---|---|---|---|---|
| typical | nominal | 0 | 0 | 3.66 | 1.42 | 28.72 to 37.54 | 48.41 to 53.51 |
| slow_hot | nominal | 0 | 0 | 2.25 | 1.56 | 29.80 to 33.28 | 47.37 to 53.58 |
| slow_cold | nominal | 0 | 0 | 3.40 | 2.24 | 29.73 to 35.89 | 47.58 to 52.80 |
| fast_cold | nominal | 0 | 0 | 5.59 | 2.57 | 27.38 to 37.43 | 48.83 to 53.53 |
| slow_hot | doubled | 0 | not run | 3.41 | 3.33 | 25.32 to 37.25 | 45.90 to 55.06 |
| slow_cold | doubled | 0 | not run | 6.33 | 5.14 | 26.78 to 38.37 | 44.44 to 55.90 |

The INL is against 5.625 degrees a code through the mean of the 64 phases, and the DNL is each step's
advance less 5.625 degrees, the wrap from 63 to 0 included. The limit on the INL is 12 degrees at the
slow corners. Each run writes its per-code table to `pi_codes.csv` in its folder.

## The channels

Every channel has the specification's construction: a 30 mm switch package, board stripline and a 10 mm
retimer package, one uncoupled 50 ohm line a side (100 ohm differential) with 150 fF of pad and ESD
capacitance at each pin. The specification's channel has 150 mm of stripline and loses 15 dB at 8 GHz.
For the CTLE training we add two channels of the same construction whose stripline is solved for 10 and 20
dB of SDD21 at 8 GHz by bisection on the scikit-rf model, and rounded to 10 um. Each channel has its own
SPICE form from the same vector fit and realisation (`benches/channel.sp`, `benches/channel_10db.sp`,
`benches/channel_20db.sp`). All three keep the subcircuit name `channel`, so a deck takes any of them by
its `.include`. `make channel-spice` writes the three files, and each file names the command that wrote it.

The channel bench checks each channel the same way. An ngspice `.ac` of the SPICE form between 50 ohm
ends gives the loss at 8 GHz, which must lie within 0.5 dB of the channel's target. A transient of one 1
UI pulse (15 ps edges, 0.4 V differential EMF from 50 ohm a side into 50 ohm a side) is compared with
the inverse FFT of the model's SDD21, and the worst difference must stay within 5 % of the pulse's peak.
The SPICE and model losses, the pulse peaks and the pulse errors below are from the channel bench of
the sign-off run. The bench does not print the DC loss, T0 and largest fit error, which belong to the
SPICE files (unchanged since commit 3e5021e).

| Channel | Stripline | SDD21 at 8 GHz, model / SPICE | SDD21 at 4 GHz, SPICE | DC loss | T0 of the T line | Pulse peak, at | Pulse error | Largest fit error |
|---|---|---|---|---|---|---|---|---|
| 10 dB | 82.93 mm | 10.000 / 10.043 dB | 6.319 dB | 0.352 dB | 771.36 ps | 105.67 mV, 961 ps | 0.29 % | 4.7e-3 |
| 15 dB | 150 mm | 14.990 / 14.980 dB | 9.459 dB | 0.424 dB | 1201.84 ps | 74.49 mV, 1414 ps | 0.37 % | 9.1e-4 |
| 20 dB | 216.88 mm | 20.000 / 20.070 dB | 12.567 dB | 0.495 dB | 1631.11 ps | 53.73 mV, 1869 ps | 0.65 % | 2.7e-3 |

The pulse is sent at 100 ps, so its peak arrives 0.86 to 1.77 ns later. The 15 dB channel is judged by
rows `channel_loss` and `channel_pulse`. The other two are judged together by `channel_family_loss`
(`channel.family_loss_offset_db`, the SPICE loss less its target with the larger size, +0.070 dB from
the 20 dB channel) and `channel_family_pulse` (`channel.family_pulse_error_pct`, the worse of the two,
0.65 % from the 20 dB channel). The fit keeps the 15 dB channel's starting poles for every length, and
its largest error on the shorter and the longer line is 5 and 3 times that on the 150 mm line. That is why
their SPICE forms lose 0.04 and 0.07 dB more than the model, against 0.01 dB less for the 15 dB channel.

## The link model

| Corner | Code found | Model eye (mV) | Eye at 1e-12, estimate (mV) | Noise at the sampler input, CTLE / sampler (mV rms) | Sampling instant after the clock pin (ps) | Trim LSB (mV) | Interpolator INL, model's sweep (deg) | Crossing less midpoint, one PRBS7 period (ps) |
|---|---|---|---|---|---|---|---|---|
| typical | 52 | 196.60 | 149.54 | 2.74 / 0.80 | 9.7 | 2.13 | 2.61 | +0.81 |
| slow_hot | 12 | 174.19 | 132.80 | 2.62 / 0.91 | 13.7 | 1.96 | 1.96 | -1.31 |
| slow_cold | 11 | 222.76 | 179.45 | 2.56 / 0.67 | 13.3 | 1.96 | 3.38 | +1.14 |
| fast_cold | 59 | 179.11 | 127.46 | 2.80 / 0.82 | 7.1 | 2.37 | 5.20 | -0.85 |

The model's eye is PRBS7 at the data samplers' own instants at the code that the logic found, noise
off. The eye at 1e-12 is an estimate from the statistical eye: the ISI distribution of the measured
pulse's cursors convolved with Gaussian noise (the CTLE's noise through the sampler's integration
window and the sampler's own input noise, from their block runs) and with random jitter of 0.3 ps rms
at the transmitter and 0.3 ps rms on the clock, bits independent and equiprobable. The pulse response
is low-passed above 18 GHz to leave out the samplers' kickback (note "sampler: kickback on the CTLE
output"), and the superposition of pulses is linear only to within 6 to 13 % of the peak (the CTLE
compresses; `model_params.json` of each run gives the figure).

The model's phase at each code comes from its own interpolator sweep, which holds each code two periods
and reads the second (design review X7). Its INL is in the table, against the pi bench's 3.66, 2.25,
3.40 and 5.59 degrees at the same corners (section "The interpolators at the sampler pins"). At
slow_hot the sweep's least step is -0.16 degrees, a reversal of 0.055 ps that the pi bench, which reads
the sampler pins, does not show (no reversal at any corner). The lane bench's own model runs with
doubled loads give 2.93 degrees at slow_hot and 5.41 at slow_cold, where the least step is -0.88
degrees (0.30 ps), and the pi bench with doubled loads shows no reversal there either. The last column
is the lane bench's crossing figure (section "How the lane is trained") taken on the model alone over
one PRBS7 period, 64 crossings from 3.0 to 10.94 ns.

For the CTLE training the model also needs the pulse for any channel and code (`model/ctle_pulse.py`).
One ngspice AC run at the corner holds the termination, both CTLE stages and the four samplers as the
pulse deck has them, and drives the pins from 50 ohm a side with no pads, because the pads belong to the
channel's S21. It gives the pins' voltage, each stage's gates, sources and output at all 16 codes, from 0
to 30 GHz in steps of 50 MHz. An AC run cannot clock the samplers, so two of their clocks are held high
and two low, as the lane's four phases are at any instant. One DC sweep of the pins' differential EMF
gives each stage's static curve, and it serves every code, because the code switches only the
degeneration capacitors.

At the lane's swing the stages compress, and more at the pulse's edges than at DC, where the source
resistor takes up most of the input. The model therefore passes the pins' waveform for a lone 1 and for
all zeros through the two stages in the time domain, each stage as its input pair's large-signal current
inside its degeneration network (the pair form; its equations are in the module). The pins' waveform is
the transmitter's pulse times S21 and the pins' mismatch against the channel's S22. The pulse is the
difference of the two outputs, low-passed as the deck's h. Each channel has its own window, taken from
its own pulse: it opens 5 UI before the main lobe and lasts until the channel's pulse stays under
0.35 % of its peak, and the pulse deck places its kickback template and clocks from the same delay.
Both the deck and the model fail a pulse whose peak lies within 3 UI of the window's edge or whose part
outside the window reaches 0.3 % of its peak.

| Channel | Window after the bit (ns) | Length (UI) | Clocks placed for a peak at (ns) |
|---|---|---|---|
| 10 dB | 0.55 | 32 | 0.85 |
| 15 dB | 1.00 | 40 | 1.30 |
| 20 dB | 1.45 | 56 | 1.76 |

The model bench compares the pair form's pulse with the pulse deck's on the 15 dB channel at code 6 at
every corner and prints the figures below (`ctle_pulse_agreement_pct` and its cursor lines, the
linear and Wiener forms beside it, and the CPU of the AC run and the DC sweep). The cursors are in %
of the deck's own cursor. The deck's first post-cursor at slow_hot is only 1.89 mV and its second at
fast_cold 0.95 mV, which is why those two figures are large.

| Corner | Worst difference, pair form (% of the deck's peak) | Peak | Main cursor | First post-cursor | Second post-cursor | Worst difference, linear / Wiener form (%) | AC run / DC sweep (CPU-s) |
|---|---|---|---|---|---|---|---|
| typical | 4.12 | +2.17 % | +2.19 % | -4.22 % | +6.30 % | 11.15 / 6.95 | 9.36 / 0.65 |
| slow_hot | 4.89 | +3.10 % | +3.06 % | +75.60 % | -2.68 % | 18.12 / 9.82 | 7.13 / 0.65 |
| slow_cold | 5.79 | +3.17 % | +3.14 % | +7.15 % | +5.69 % | 13.78 / 9.16 | 9.65 / 0.68 |
| fast_cold | 3.54 | +1.53 % | +1.56 % | +2.16 % | +105.95 % | 7.97 / 5.20 | 11.69 / 0.65 |

`make ctle-pulses` runs the transistor pulse deck at codes 0, 6 and 15 on the three channels at typical
and slow_hot. On 9181ea1 every deck agrees with the model within the plan's 10 % of its peak. The
largest difference in the table is the worst over the window, and the cursors' differences are in % of
the deck's own cursor (the second post-cursors are a few millivolts).

| Corner | Channel | Code 0: worst / main | Code 6: worst / main | Code 15: worst / main |
|---|---|---|---|---|
| typical | 10 dB | 4.60 / +0.70 % | 3.71 / -0.82 % | 5.86 / -5.72 % |
| typical | 15 dB | 4.81 / +1.42 % | 4.12 / +2.19 % | 3.78 / +0.42 % |
| typical | 20 dB | 5.50 / +1.65 % | 5.40 / +2.75 % | 4.99 / +2.96 % |
| slow_hot | 10 dB | 5.09 / +1.71 % | 4.12 / -0.40 % | 4.03 / -4.04 % |
| slow_hot | 15 dB | 5.61 / +3.22 % | 4.89 / +3.06 % | 4.41 / +2.08 % |
| slow_hot | 20 dB | 6.29 / +3.87 % | 5.95 / +4.08 % | 5.59 / +3.96 % |

The training will rank codes by how long the eye stays open, its height breaking ties. At typical the
model's statistical eye at 2e-4 (the rate that the margin scan's 512 words a point resolve) and the
decks' peak-distortion eye, each ranked that way, pick the same code among 0, 6 and 15 on every channel.

| Channel | Decks' best (open) | Model's best among 0, 6, 15 (width at 2e-4) | Model's best of all 16 |
|---|---|---|---|
| 10 dB | 0 (56.0 ps) | 0 (51.9 ps) | 1 |
| 15 dB | 6 (50.5 ps) | 6 (46.7 ps) | 5 |
| 20 dB | 6 (45.0 ps) | 6 (40.1 ps) | 8 |

By height alone the decks pick code 15 on every channel and the model picks 15 on the 15 and 20 dB
channels but 6 on the 10 dB channel, where it puts code 15's eye at 210 mV against the deck's 241 mV.
The run cost 244 CPU-s of decks, 22 of AC runs and DC sweeps and 90 of the model's other runs (202 s of
wall time, three runs at once). The linear form, kept beside the pair form, stood 9.8 to 23.9 % off the
same decks (notes "model: the CTLE pulse window was the 15 dB channel's on every channel" and "model: the AC-based CTLE pulse misses the pulse deck's by more than 10 %").

## The logic on the model

| Corner | Code found | Trims (D0, E0, D1, E1) | Relock after 10 us idle, +200 / -200 ppm (word clocks) | Lock held both ways (ppm) |
|---|---|---|---|---|
| typical | 52 | 63, 65, 63, 63 | 86 / 86 | 900 |
| slow_hot | 12 | 63, 65, 63, 63 | 91 / 86 | 900 |
| slow_cold | 11 | 63, 65, 63, 63 | 91 / 86 | 900 |
| fast_cold | 59 | 63, 65, 63, 63 | 86 / 91 | 800 |

Relock counts reference word clocks from the exit request to the first received word that matches the
bits sent and starts a clean run of 64 words; the limit is 128. The lock search holds each offset for
2000 words after RUN with every word matching the bits sent, at 200, 500, 800, 900, 1000, 1500 and
2000 ppm in turn, both signs, and stops at the first that fails: 1000 ppm is past the integrator's
limit of one code a word (976.6 ppm). Typical and both slow corners held 900 ppm and fast_cold held
800 ppm (it missed at 900), against the 200 ppm that the row asks for. The same holds at +-200 ppm give
the dither above (`model_dither_codes`, 7.1 to 7.8 codes peak to peak about the trend).

The logic bench (`benches/logic.py`, cocotb on Verilator and a reset test in Icarus) runs 23 cases with
no failure in the same run: bring-up, calibration beyond the trim range, the design review's R9 cases,
0011 data in both alignments with the proportional slew within 25 % of 0.5 code a word, a dead lane,
coincident clock edges, 10 us of idle at +-200 ppm, refused register writes (one below each time-out's
least value among them), lock at +-200 ppm, the PRBS generator and checker, the watchdog, the
integrator's first carry after a load (32,769 and 32,770 words for +1 and -1, equal for +-7, +-300
and +-13,107), the least time-outs through bring-up, idle and a disable, the calibration's wait with
the trim DAC's settling (32.0 ns from the pins at least, and a 2 ns wait seen in the trims), average
shifts written in mid-block at +200 ppm before an idle (review X1), bring-up with the trim override, the
code override and both (X2, X3), an idle requested before the average's first block has completed, a
time-out raised during QUIESCE and the first carry after a disable and enable (X4), and the reset test,
which asserts every output's and register's reset value.
`doc/logic.md` describes the logic and its registers.

## Jitter tolerance (design review R4, R5)

The model bench gives the sinusoidal jitter that the lane tolerates at 10 MHz at every corner, with the
logic's CDR (the RTL in Icarus) tracking it on the link model. The transmitter's edges move by
(A/2) sin(2 pi f t), A in UIpp. The logic is brought up on the trims that it found, and the amplitude
then steps up from 0.05 UIpp by a factor of 2^(1/4), each step settling for two periods of the jitter
(at least 64 words) and counted over the next four (at least 256 words), with three bisections between
the last step that passed and the first that missed. A step passes when the mean of the statistical
eye's bathtub over every data sample's instant, as the loop left it, is at most 1e-12 and no bit of
the run is wrong. Each data sampler has its own bathtub, at the offset that its trim left, with the
noise and random jitter of the link model section. The instants come from the time-domain run, so
the loop's dither and delay, its slew (one code step a word at most) and the interpolator's INL are all
in the tracking error.

| Corner | Tolerated at 10 MHz (UIpp) | First miss (UIpp) | Tracking error at the tolerated step, pp (ps) | Estimated BER there | Noise at the sampler input, rms (mV) |
|---|---|---|---|---|---|
| typical | 0.456 | 0.465 | 37.9 | 6.7e-16 | 2.86 |
| slow_hot | 0.409 | 0.418 | 35.3 | 1.5e-14 | 2.77 |
| slow_cold | 0.456 | 0.465 | 37.1 | 7.8e-13 | 2.65 |
| fast_cold | 0.497 | 0.508 | 39.4 | 4.9e-13 | 2.92 |

The row asks for 0.3 UIpp at every corner, and the least, 0.409 UIpp, is at slow_hot. Each step counted 8192
data bits, none wrong, and its BER is the bathtub's estimate, not a count. Over frequency (`make jtol`,
typical, `doc/plots/jtol_typical.png`, run on 532232d) the tolerance falls from 2.87 UIpp at 1 MHz (1.60
at 2 MHz, 0.67 at 5 MHz, 0.436 at 10 MHz in that run, 0.456 in the sign-off run) as the loop's slew limits its tracking, has its least, 0.35 UIpp, at 20 MHz,
where the loop's two-word update and its delay make the tracking error larger than the jitter itself
(37.3 ps pp against 21.9 ps), and rises again to 0.47 and 0.51 UIpp at 50 and 100 MHz, where the loop no
longer follows and the eye's own width at 1e-12 (about 39 ps at typical, less the dither) is what
remains. The link model takes the jitter as constant over the pulse's window of 2.5 ns, so the points at
50 and 100 MHz lean on that approximation.

## The logic through the ASAP7 flow (design review R2)

The logic (`rtl/`, top `lahar_logic`) goes through the kit's stock OpenROAD flow by `flow/config.mk`:
synthesis at the slow Liberty corner, repair at the slow and fast corners, 50 % core utilisation,
placement that is neither timing- nor routability-driven, and timing repair after the clock tree. The
adders are left to ABC (note "cdr: the vote-to-code path 40 % over the word clock at the kit's slow
corner"). The SDC (`flow/lahar_logic.sdc`, in ps) gives the three clocks and the lane's own timing:

| Clock or port | Constraint |
|---|---|
| `clk_word` | 500 MHz, 20 to 40 ps after a rising edge of `clk_1g` (source latency) |
| `clk_1g` | 1 GHz; takes `d` and `e` on both edges |
| `clk_ref` | 500 MHz, asynchronous to both; crossings bounded to 2 ns flop to flop, no hold check |
| `d[7:0]`, `e[7:0]` | from each `clk_1g` edge, at most 280 ps and at least 250 ps: the lane's least setup, 224.5 ps (slow_hot, doubled loads), and least hold, 257.0 ps (fast_cold), into the logic's 1 GHz capture in the sign-off run of 9a5313a, with 4.5 and 7 ps of guard |
| `pi_sel` | settles 200 ps before `clk_word` rises, where the mixers' line latches close |
| trims, CTLE code, mute, `pd`, `rstb` | within one clock period |
| registers, `state`, word outputs | a fifth of the period |
| all | 5 % derate early and late, 20 ps setup and 10 ps hold uncertainty |

The bounds once came from the sign-off run of 50847eb with nothing to spare, and the lane later came
0.2 ps inside the hold bound at fast_cold (note "flow: the SDC's lane inputs from an older lane, with
no guard"). The lane bench now reads the two bounds from the SDC and fails where its own handoff into
the logic leaves them: in the sign-off run of fdc0178 it lands 4.55 to 8.92 ps inside them
(`logic_input_margin_ps`, least at slow_hot with doubled loads). The clocks are propagated from the pins, so the logic's own clock tree comes off
the hold side of the 1 GHz capture. `flow/timing.tcl` times the design at each Liberty corner on its own (slow: SS, 0.63 V,
100 C; fast: FF, 0.77 V, 25 C).

| Run | Parasitics | Setup slack, slow / fast (ps) | Hold slack, slow / fast (ps) | DRC |
|---|---|---|---|---|
| sign-off flow bench, fdc0178, after the clock tree | estimated from the placement | 15.0 / 214.6 | 52.6 / 20.1 | not checked there |
| the same run, routed | extracted from the routed layout | 16.5 / 214.2 | 53.0 / 19.4 | 0 violations left by the detailed router |

The logic's size is printed by the flow bench in every run: 6,323 cells and 862 flops after synthesis,
and 6,849 cells, 6,907 nets and 23,514 pins after the floorplan's tie repair (sign-off run of
fdc0178), against the plan's 7,000 cells. Before the review's cut (W11) it was 8,003 cells and 1,249
flops after synthesis and 9,254 cells after tie repair, because every register and status bit was
copied across the clock domains and every flop was the kit's set-and-reset flop with a tie cell on
its unused pin. The registers now live in the domain that uses them and cross one at a time, the data
pipelines carry no reset, and every count is as wide as its range (`doc/logic.md`).

The sign-off's flow bench (`benches/flow.py`, also `make flow`) runs the stock flow to the clock tree,
times the placed design at both corners, and goes on through the detailed route only when neither
slack is negative there; a design that already fails is not routed, and the bench prints its placed
slacks as the row's figures with no DRC count (the layout fault below meets that). The routed design
is timed on the flow's extracted parasitics. Every step runs on 2 threads on a machine of 6 cores or
more, 1 below that: the sign-off run keeps up to four single-threaded benches beside the flow on 8
cores, so 2 threads take cores that would otherwise idle, and 2 was also the cheapest count in CPU
(the route of nearly the same logic cost 27.5 CPU minutes on 8 threads, 19.2 on 2 and 19.8 on 1).
In the sign-off run of fdc0178 the flow bench took 28.7 CPU minutes, 23.1 of them in the detailed
route's step (pin access and routing; 1,551 violations after its first pass and none after its fifth).
With the least of the five lone pulse decks of `make yardstick` before the run, 11.29 CPU-s, that
makes 66.3 reference minutes for the route, against the plan's 35 (pending row `flow-route-cpu`).
Fourteen settings of the flow (utilisation, density, padding,
layers, routability-driven placement, the global router's capacity on M2, ABC's area script) moved
it between -3 and +44 % or did not route (note "flow: the detailed route's CPU hardly moves with the
flow's settings"). Its DRC is the detailed router's check of the platform's LEF rules. The platform's
KLayout deck is not run: on an earlier routed layout of the logic it had not finished after 25 CPU
minutes.

The layout's fault, `tests/faults/flow_clk_1g_period.patch`, writes clk_1g's period as 500 ps in the
SDC: the lane inputs arrive 250 to 280 ps after each edge and the other edge then comes 250 ps
after it, so the placed design has -33.4 ps of setup slack and the bench stops there, in 2.1 CPU
minutes (sign-off run of fdc0178) (a first try, the lane inputs' latest arrival written 472.2 ps for 272.2, left 22.7 ps of
setup slack at the fast corner after the clock tree's repair and was not caught).

## Margins at every corner

Each figure against its limit, from the sign-off run unless marked. The eye is read at the samplers'
own instants in the counted window of the one run from the logic's code, at nominal and at doubled
loads alike. The residual offset is the worst of the sign-off run's two seeds, and in parentheses the
worst of the 16 seeds of `make sampler-seeds` on c060ab9 (an earlier run with no data at the pads while muted, see the sampler section).

| Corner | Loads | Eye (mV) | Least handoff (ps) | Residual offset (mV) | INL (deg) | Relock, +200 / -200 ppm (word clocks) | Lock range (ppm) | Jitter tolerance at 10 MHz (UIpp) | Model eye error (%) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|---|---|
| Limit | | >= 40 (slow) | >= 15 | <= 12 | <= 12 (slow) | <= 128 | >= 200 | >= 0.3 (stretch) | <= 20 | <= 1.1 (typical) |
| typical | nominal | 188.3 | 28.8 | 1.92 (5.08) | 3.66 | 86 / 86 | 900 | 0.456 | 5.99 | 0.1836 |
| slow_hot | nominal | 170.6 | 35.9 | 1.62 (3.94) | 2.25 | 91 / 86 | 900 | 0.409 | 1.99 | 0.1598 |
| slow_cold | nominal | 216.7 | 36.6 | 1.16 (5.85) | 3.40 | 91 / 86 | 900 | 0.456 | 4.51 | 0.1567 |
| fast_cold | nominal | 168.5 | 22.2 | 1.20 (3.08) | 5.59 | 86 / 91 | 800 | 0.497 | 7.70 | 0.2170 |
| slow_hot | doubled | 170.7 | 27.4 | 0.76 (3.97) | 3.41 | | | | 1.97 | 0.1630 |
| slow_cold | doubled | 218.0 | 32.2 | 1.47 (5.79) | 6.33 | | | | 2.99 | 0.1599 |

The smallest margins, as fractions of their limits, are the hold into align at fast_cold (22.2 ps
against 15 ps) and the relock at slow_hot, slow_cold and fast_cold (91 against 128 word clocks).

## With every wire load doubled (cwire 0.3 fF; stretch rows)

No analog layout is drawn on ASAP7, so every net's estimated wire load is doubled in its place, at
both slow corners. The lane, sampler and pi benches run again there, each as at nominal loads except
where the table says.

| Corner | Loads | Model's code | Eye at the samplers' instants (mV) | Residual offset, worst (mV) | Interpolator INL (deg) | Least handoff (ps) | align to 4 GHz hold (ps) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|
| slow_hot | nominal | 12 | 170.6 | 1.62 | 2.25 | 35.9 | 35.9 | 0.1598 |
| slow_hot | doubled | 6 | 170.7 | 0.76 | 3.41 | 27.4 | 27.4 | 0.1630 |
| slow_cold | nominal | 11 | 216.7 | 1.16 | 3.40 | 36.6 | 39.1 | 0.1567 |
| slow_cold | doubled | 6 | 218.0 | 1.47 | 6.33 | 32.2 | 32.2 | 0.1599 |

Both loads are read the same way: one run from the code and trims that the logic found on the model
at that load, the eye at the samplers' own instants (13.7 and 14.2 ps after the pins at slow_hot, 13.3
and 13.8 ps at slow_cold) over the window that opens at the loop's first update, 148 bits and three
updates in each, with no error, no edge error and `trained` 1 in all four. With doubled loads the
eye moves by +0.1 and +1.2 mV, the residual offset (two seeds) by -0.86 and +0.32 mV, the INL by
+1.2 and +2.9 degrees, the least handoff by -8.5 and -4.4 ps, and the energy by +2 %. The least
handoff with doubled loads is the hold from align into the 4 GHz cells, 27.4 ps at slow_hot, where
it was 10.7 ps before the clock repair of L1 and L2. The pi bench leaves its backward pass out with
doubled loads, since only the INL is judged there. The bit that the sign-off run of 788f831 counted
wrong at slow_cold with doubled loads was decided before the count began (design review L3, note
"lane: the bit lost with doubled wire loads at slow_cold was decided before the count began").

## Idle entry and exit

The sequencer enters idle from CDR_ACQUIRE, CHECK or RUN on the idle request. It first stops the
logic's use of the words (QUIESCE), puts clk_logic back on clk_ref (LEAVE), and only then asserts `pd`
and parks the dividers (`rstb` = 0) in the same cycle, so that no clock stops under a mux that still
needs one of its edges. Idle keeps the trims, the CTLE code and the CDR's integrator and its average,
and the code advances at the averaged rate on clk_ref (at the integrator's until a block of the average
has completed since the loop was last held). On the exit request the sequencer drops `pd` (POWER_UP),
waits WAKE_TIME (20 clk_ref cycles, 40 ns), releases the dividers and qualifies clk_word in windows
of 16 clk_ref cycles (QUALIFY), switches the mux and goes straight to CHECK (`doc/logic.md`).

The idle bench (`benches/idle.py`) takes the whole transistor lane as it stands after a long idle: its
operating point with `pd` = 1, `rstb` = 0, the reference current on and the pads at the termination's
common mode (design review V3). There every logic and clock node, which is every net that drives a
transistor gate less a listed set of analog nets (bias lines, CML clocks and the CTLE output, the trim
DAC's outputs, AC-coupled nodes, each with its reason), must sit within 10 % of vdd of a rail. The bench
counts the others at all four corners (`floating_nodes`, 0 at each). Every block parks legally: the
dividers hold their slave node low in reset, and the samplers park `q` low in pd. The idle power comes
from that operating point, block by block from each group's own supply meter, with the bench's 20 uA
reference counted at vdd. It is the power after any idle long enough for the bias to have fallen to
0 V, so it is neither an upper nor a lower bound of a passing instant.

| Idle power (uW), typical | Long-idle operating point | Before (4 ns into idle, run of 0812e62) |
|---|---|---|
| termination (centre-tap leg) | 16.32 | 16.32 |
| bias | 0.006 | 0.01 |
| CTLE, two stages | 0.025 | 3.95 |
| samplers | 0.169 | 0.24 |
| interpolators and latches | 0.012 | 0.03 |
| c2mos | 0.006 | 0.53 |
| clock buffers, align, dividers, demultiplexer | 0.045 | 0.07 |
| reference, 20 uA at vdd | 14.00 | 14.00 |
| **total** (`idle.power_mw`, limit 0.1 mW at typical) | **30.6 (0.0306 mW)** | 35.2 |

The same operating point gives 0.0275 mW at slow_hot, 0.0245 mW at slow_cold and 0.0385 mW at
fast_cold, the reference included. The termination's centre-tap leg and the reference are nearly all
of it. The CTLE and the c2mos drew most of the rest 4 ns into idle only because their bias had not
yet fallen.

The wake is simulated from that operating point: `pd` falls at 0.26 ns with nbias at 0 V, and the bench
reads when each block reaches its running state, taken from the run's last 8 periods. `rstb` rises 5 ns
after `pd` falls, not after the sequencer's 40 ns, because the deck costs about 40 CPU-s a simulated
nanosecond whether the lane runs or idles; the bench fails unless every analog block has woken by then.

| Wake, from `pd` falling, typical | ns | Sequencer's time-out |
|---|---|---|
| bias: nbias within 1 % of its running value | 3.38 | WAKE_TIME, 40 ns |
| CTLE: both stages' output common mode within 1 % | 2.63 | WAKE_TIME, 40 ns |
| interpolators and c2mos: all four sampler pins rail to rail, duty 50 +-2 %, spacing 31.25 +-2 ps | 2.94 | WAKE_TIME, 40 ns |
| trims: every sampler's tp and tn within half an LSB, trims (0, 127, 64, 32); worst corner slow_hot 27.20 | 20.47 | WAKE_TIME, 40 ns |
| dividers: first good ck1g and ckword edges, from `rstb` rising | 0.21 | first qualifier window, 32 ns |

The first 8 GHz cycle at CKI comes 1.58 ns after `pd` falls, and the duty settles to 50 +-2 % by
the time in the table. The slow start does no harm while the dividers are parked and the logic runs on
clk_ref. Every wake but the trims' takes under a tenth of WAKE_TIME, and the trims take at most
27.20 ns of its 40 ns (slow_hot).
