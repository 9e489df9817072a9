# lahar: datasheet (pre-layout, transistor lane trained by its logic)

16 Gb/s NRZ receiver slice, ASAP7 predictive 7 nm FinFET, 0.7 V +-5 %, 0 to 105 C, pad to a 32-bit word
at 500 MHz. Unless a table says otherwise, every figure below comes from the sign-off run of commit
73a4af6 (`.ci/run` from a clean clone, 2026-12-20 from 23:44 UTC: `signoff run -j 4
signoff/lahar.toml`), bench as named; the run of 8814ee8 an hour later gave the same figures. The
transistor figures are from ngspice runs of the schematic with estimated wire loads (0.15 fF a net), the
model figures from the link model with parameters from block runs at the same corner, and every error
rate of the model is an estimate with the noise and jitter that it states.

## How the lane is trained

At each corner the model bench and the lane bench first run short block simulations (the pulse
response of channel, termination and CTLE into the samplers, the CTLE's noise, the sampler's offset,
trim step, noise and sampling instant, the interpolator's phase at each of its 64 codes, the clock
path's delay and the bias wake) and build the link model from them. The logic (`rtl/`, in Verilator)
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

| Corner | Model's code; trims (D0, E0, D1, E1) | Early run: code, errors / bits | Late run: code, errors / bits | Edge errors | Eye, transistors / model (mV) | Eye error | Code offset | Trained |
|---|---|---|---|---|---|---|---|---|
| typical | 52; 65, 63, 63, 65 | 48 -> 49 (+1), 0 / 137 | 56 -> 55 (-1), 0 / 138 | 0 | 96.0 / 94.6 | 4.7 % | 0.0 | 1 |
| slow_hot | 13; 65, 65, 64, 66 | 9 -> 10 (+1), 0 / 136 | 17 -> 16 (-1), 0 / 137 | 0 | 69.6 / 67.5 | 3.0 % | 0.0 | 1 |
| slow_cold | 12; 65, 63, 63, 65 | 8 -> 9 (+1), 0 / 136 | 16 -> 15 (-1), 0 / 136 | 0 | 67.2 / 67.9 | 1.4 % | 0.0 | 1 |
| fast_cold | 59; 65, 63, 63, 65 | 55 -> 56 (+1), 0 / 137 | 63 -> 62 (-1), 0 / 137 | 0 | 145.3 / 137.7 | 5.2 % | 0.0 | 1 |

Each run simulates 200 bits. The data samplers' decisions are counted from 3 ns on, and the errors at
the 1:8 outputs, taken on both edges of the 1 GHz clock against PRBS7 at its best offset, from the bit
that the first counted decision became (the outputs lag the samplers by about 16 bits). The edge bits
at the outputs are compared with the edge samplers' own decisions. The eye is the differential sampler
input at the data clocks' pin crossings over the run, least one less greatest zero, in the run with
the smaller eye (the one that starts further from the centre). The model's eye is taken at the same
instants for the same pattern with its noise off, and the agreement row is the larger of the two runs'
differences. The code offset is the model's code less the mean of the two runs' final codes.

## Clock pins (design review L1, L2)

The four 8 GHz phases at the samplers' clock pins, averaged over every whole cycle after the front end
has settled, in both runs: the spacing from each pin's rising crossing of vdd/2 to the next pin's
(31.25 ps ideal), each pin's low and high level (the table gives the highest low and the lowest high of
the four pins), and the duty at vdd/2.

| Corner | Spacing I-Q, Q-Ib, Ib-Qb, Qb-I (ps) | Low, high at the pins (V) | Duty (%) |
|---|---|---|---|
| typical | 31.22 to 31.28 | -0.014 / 0.718 (vdd 0.700) | 50.06 to 50.17 |
| slow_hot | 31.24 to 31.26 | -0.001 / 0.674 (vdd 0.665) | 50.09 to 50.19 |
| slow_cold | 31.24 to 31.27 | -0.008 / 0.677 (vdd 0.665) | 50.15 to 50.19 |
| fast_cold | 31.19 to 31.30 | -0.011 / 0.750 (vdd 0.735) | 50.20 to 50.27 |

## Retiming handoffs (design review R1, R2)

Least distance, in ps, from each capturing clock edge (50 % at the cell's clock pin) to the nearest
transition of the data that it takes (50 %), before (setup) and after (hold), the lesser of the two
runs. align's flops are read after their hold buffers. The flops' own setup and hold needs are not
subtracted (align: a few ps; demux12 at slow_hot: setup 12.6 to 27.6 ps, hold negative,
`benches/blocks/demux_aperture.py`).

| Handoff (setup / hold, ps) | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| samplers->align (CKIb) | 59.0 / 28.5 | 34.1 / 38.3 | 35.2 / 36.1 | 68.1 / 21.8 |
| samplers->align (CKI) | 50.2 / 28.3 | 37.8 / 38.3 | 41.5 / 35.9 | 62.9 / 21.8 |
| align->1:2 at 4 GHz | 78.7 / 42.9 | 83.1 / 36.3 | 81.2 / 39.1 | 75.9 / 46.3 |
| 4 GHz->1:2 at 2 GHz | 120.5 / 115.2 | 120.8 / 112.2 | 120.4 / 113.3 | 120.8 / 116.2 |
| 2 GHz->logic 1 GHz | 226.0 / 262.7 | 220.4 / 266.6 | 222.2 / 265.3 | 229.7 / 260.2 |

The logic's clock tree delay comes off the last hold figure, and the flow's SDC input delays will
take it from this table (the flow is not built yet).

## Energy per bit at typical, stage by stage

Each block group is fed from its own 0 V meter; energy is vdd times the charge drawn over the counted
window, per bit at 16 Gb/s, the mean of the two runs. The bench's 20 uA reference is counted with the
bias. The last column is the power budget at 16 Gb/s, set block by block before any circuit was drawn.

| Stage | pJ/bit | mW | Budget (mW) |
|---|---|---|---|
| termination (leg) | 0.0010 | 0.016 | 0.02 |
| bias, with the 20 uA reference | 0.0110 | 0.176 | 0.2 |
| CTLE, two stages | 0.0538 | 0.861 | 3.0 |
| samplers, four | 0.0600 | 0.960 | 1.2 |
| interpolators, two | 0.0269 | 0.430 | 3.0 |
| C2MOS, two | 0.0048 | 0.077 | 0.8 |
| clock buffers (8 GHz phases, 4 and 2 GHz trees) | 0.0161 | 0.258 | 1.5 |
| align | 0.0012 | 0.019 | 0.4 |
| dividers, four | 0.0012 | 0.019 | 0.8 |
| demultiplexer, twelve cells | 0.0043 | 0.069 | 2.2 |
| **total** | **0.180** | **2.88** | 13.2 (0.83 pJ/bit) |

The row's limit is 1.1 pJ/bit. The clock buffers grew with the repair of L1 and L2 and are still a
small share.

## Sampler offset and its calibration (design review R7, R8, S1)

Each sampler has a 7-bit trim: a resistor-ratio DAC drives a copy of the input pair, so a code moves
the threshold by about one LSB of the DAC. The logic finds the four trims with the CTLE muted, by
successive approximation and then one-code tracking steps, 32 decisions of each sampler a measurement.
The mute parts the pads from the first stage's pair and ties both gates to the pads' common mode, so
the calibration cancels the live pair's offset as well (S1).

The sampler bench (`benches/sampler.py`) takes the bias, both CTLE stages at code 6 and the four
samplers on their shared node, with every transistor's threshold offset drawn (sigma 30 mV/sqrt(nfin))
under one of 16 named seeds. On the transistors it reads each sampler's threshold at trim 64 with a
slow ramp at the CTLE input and the CTLE's output with mute on. The logic's offset calibration and
sequencer, in Icarus through ngspice's d_cosim, find the trims on those thresholds and the DAC's
steps. The transistors then give the thresholds at the trims found, the loop is closed once more
through both measured points of each sampler (the trim's own gain is 0.94 to 1.24 of the DAC's step
at typical), and the residual is read on the transistors at the final trims with mute off and zero
differential input at the CTLE input: the threshold less the output's level, per sampler. Closing
the logic's loop on the transistors themselves would cost about 15 CPU-minutes a seed (320 decisions
at 8 GHz and the DAC's settling waits). The over-range case holds 500 mV at the CTLE input, with mute
off because the mute would part it from the pair, and must end in the calibration's time-out with
the over-range flag set.

| Corner | Loads | Seeds run (one draw) | Worst residual (mV) | LSB, no mismatch (mV) | Over-range flagged |
|---|---|---|---|---|---|
| typical | nominal | 2 | 1.69 | 1.964 | 1 |
| slow_hot | nominal | 2 | 1.82 | 1.856 | 1 |
| slow_cold | nominal | 2 | 2.42 | 1.864 | 1 |
| fast_cold | nominal | 2 | 1.78 | 2.066 | 1 |
| slow_hot | doubled | 2 | 0.81 | 1.856 | 1 |
| slow_cold | doubled | 2 | 2.42 | 1.864 | 1 |

The sign-off runs the first two of the 16 named seeds at each corner, to hold down the CPU of its
whole run (its budget is 200 CPU minutes). In the sign-off runs of 73a4af6 and 8814ee8 both seeds drew
the same offsets, those of signoff's own seed: the bench set its seed after the corner's header, which
sets one too, and ngspice keeps the first (fixed in 057a1eb, not yet run in sign-off). The table above
is therefore one draw at each corner. Working runs, whose header sets no seed, were not affected.
After the fix `signoff sim signoff/lahar.toml sampler --corner slow_cold` gave 3.34 mV, and 4.09 mV
with doubled loads, the worst of seeds 11 and 23 in the next table. `make -j6 sampler-seeds` runs all
16 at the same corners; the next table is its run on the benches of commits 73a4af6 to edb0d39, whose
sampler bench differs only in how it sets up its run folder. Residuals are signed (threshold less
level), and the trims range over all four samplers and seeds.

| Corner | Loads | Seeds | Worst residual (mV) | Residuals within (mV) | Trims, least / most | LSB (mV) | Over-range flagged |
|---|---|---|---|---|---|---|---|
| typical | nominal | 16 | 4.48 | -4.48 to +2.54 | 49 / 82 | 1.964 | 1 |
| slow_hot | nominal | 16 | 4.03 | -4.03 to +3.28 | 50 / 85 | 1.856 | 1 |
| slow_cold | nominal | 16 | 6.58 | -6.58 to +3.86 | 49 / 82 | 1.864 | 1 |
| fast_cold | nominal | 16 | 2.59 | -2.59 to +1.69 | 50 / 82 | 2.066 | 1 |
| slow_hot | doubled | 16 | 4.71 | -4.71 to +3.41 | 51 / 85 | 1.856 | 1 |
| slow_cold | doubled | 16 | 6.20 | -6.20 to +3.86 | 49 / 84 | 1.864 | 1 |

The worst residual, 6.58 mV at slow_cold, is a little over three LSB. The CTLE's own offset moves
every sampler's level alike (up to 18 mV at the CTLE output in seed 113 at typical), and the trims
take it out with the samplers' own offsets, since the mute keeps the live pair in the path.

## The interpolators at the sampler pins (design review R3, R5)

The pi bench (`benches/pi.py`) runs both mixers, their shared code latches (held transparent, so each
code reaches the mixers as it arrives), both c2mos converters and the four 8 GHz buffers with their
real loads: the four samplers, align, the first divider and the clkdummy. The code steps forward
through all 64 codes and the wrap to 0, each held two periods, and then back down one period a code.
The static phase of a code is the rising crossing of CKI at its sampler pin in the code's second
period, against the bench's I clock. Held one period, a code reads up to 6.8 degrees off its settled
phase (note "pi: one period a code did not give the static phase"). Every period at the four pins in
both passes is checked for a missing, extra or short period and for a runt: a period, or a high or
low time, more than 8 steps (15.6 ps) off, or a swing that does not cross 10 % and 90 % of vdd. With
every wire load doubled only the INL is judged, so that run leaves the backward pass out.

The spacing and duty in the table are read in each code's second period, where CKIb and CKQb (from
the mixers' falling crossings) already carry part of the next change, so they are the live figures
of a code stepping every other period. At a steady code the lane bench gives 31.19 to 31.30 ps and
50.06 to 50.27 % (clock pins, above).

| Corner | Loads | Reversals | Glitches | INL (deg) | DNL (deg) | Spacing, live (ps) | Duty, live (%) |
|---|---|---|---|---|---|---|---|
| typical | nominal | 0 | 0 | 4.33 | 1.94 | 28.31 to 38.07 | 48.30 to 53.92 |
| slow_hot | nominal | 0 | 0 | 4.61 | 2.34 | 29.55 to 36.55 | 47.55 to 52.93 |
| slow_cold | nominal | 0 | 0 | 4.53 | 2.26 | 29.81 to 36.99 | 47.76 to 52.80 |
| fast_cold | nominal | 0 | 0 | 6.42 | 2.35 | 26.98 to 37.93 | 48.84 to 53.87 |
| slow_hot | doubled | 0 | not run | 6.32 | 3.18 | 28.94 to 36.86 | 46.40 to 55.12 |
| slow_cold | doubled | 0 | not run | 7.08 | 3.22 | 29.20 to 37.44 | 46.53 to 55.15 |

The INL is against 5.625 degrees a code through the mean of the 64 phases, and the DNL is each step's
advance less 5.625 degrees, the wrap from 63 to 0 included. The limit on the INL is 12 degrees at the
slow corners. Each run writes its per-code table to `pi_codes.csv` in its folder.

## The link model

| Corner | Code found | Model eye (mV) | Eye at 1e-12, estimate (mV) | Noise at the sampler input, CTLE / sampler (mV rms) | Sampling instant after the clock pin (ps) | Trim LSB (mV) |
|---|---|---|---|---|---|---|
| typical | 52 | 192.0 | 146.8 | 2.73 / 0.82 | 9.9 | 2.09 |
| slow_hot | 13 | 169.1 | 129.2 | 2.58 / 0.93 | 11.8 | 1.91 |
| slow_cold | 12 | 210.7 | 170.4 | 2.54 / 0.69 | 13.4 | 1.93 |
| fast_cold | 59 | 178.0 | 126.3 | 2.79 / 0.84 | 7.3 | 2.35 |

The model's eye is PRBS7 at the data samplers' own instants at the code that the logic found, noise
off. The eye at 1e-12 is an estimate from the statistical eye: the ISI distribution of the measured
pulse's cursors convolved with Gaussian noise (the CTLE's noise through the sampler's integration
window and the sampler's own input noise, from their block runs) and with random jitter of 0.3 ps rms
at the transmitter and 0.3 ps rms on the clock, bits independent and equiprobable. The pulse response
is low-passed above 18 GHz to leave out the samplers' kickback (note "sampler: kickback on the CTLE
output"), and the superposition of pulses is linear only to within 6 to 11 % of the peak (the CTLE
compresses; `model_params.json` of each run gives the figure).

## The logic on the model

| Corner | Code found | Trims (D0, E0, D1, E1) | Relock after 10 us idle, +200 / -200 ppm (word clocks) | Lock held both ways (ppm) |
|---|---|---|---|---|
| typical | 52 | 65, 63, 63, 65 | 86 / 86 | 900 |
| slow_hot | 13 | 65, 65, 64, 66 | 86 / 86 | 900 |
| slow_cold | 12 | 65, 63, 63, 65 | 86 / 86 | 900 |
| fast_cold | 59 | 65, 63, 63, 65 | 98 / 86 | 900 |

Relock counts reference word clocks from the exit request to the first received word that matches the
bits sent and starts a clean run of 64 words; the limit is 128. The lock search holds each offset for
2000 words after RUN with every word matching the bits sent, at 200, 500, 800, 900, 1000, 1500 and
2000 ppm in turn, both signs, and stops at the first that fails: 1000 ppm is past the integrator's
limit of one code a word (976.6 ppm).

The logic bench (`benches/logic.py`, cocotb on Verilator and a reset test in Icarus) runs 15 cases with
no failure in the same run: bring-up, calibration beyond the trim range, the design review's R9 cases,
0011 data in both alignments, a dead lane, coincident clock edges, 10 us of idle at +-200 ppm, refused
register writes, lock at +-200 ppm, the PRBS generator and checker, the watchdog, and the reset test.
`doc/logic.md` describes the logic and its registers.

## Margins at every corner

Each figure against its limit, from the sign-off run unless marked. The eye is that of the run that
starts 4 codes early, and with doubled loads that of the one run from the model's code. The residual
offset is that of the sign-off run (one draw, see the sampler section), and in parentheses the worst
of the 16 seeds of `make sampler-seeds`.

| Corner | Loads | Eye (mV) | Least handoff (ps) | Residual offset (mV) | INL (deg) | Relock, +200 / -200 ppm (word clocks) | Lock range (ppm) | Model eye error (%) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|---|
| Limit | | >= 40 (slow) | >= 15 | <= 12 | <= 12 (slow) | <= 128 | >= 200 | <= 20 | <= 1.1 (typical) |
| typical | nominal | 96.0 | 28.3 | 1.69 (4.48) | 4.33 | 86 / 86 | 900 | 4.7 | 0.180 |
| slow_hot | nominal | 69.6 | 34.1 | 1.82 (4.03) | 4.61 | 86 / 86 | 900 | 3.0 | 0.155 |
| slow_cold | nominal | 67.2 | 35.2 | 2.42 (6.58) | 4.53 | 86 / 86 | 900 | 1.4 | 0.153 |
| fast_cold | nominal | 145.3 | 21.8 | 1.78 (2.59) | 6.42 | 98 / 86 | 900 | 5.2 | 0.214 |
| slow_hot | doubled | 128.6 | 25.6 | 0.81 (4.71) | 6.32 | | | 1.8 | 0.161 |
| slow_cold | doubled | 171.4 | 29.4 | 2.42 (6.20) | 7.08 | | | 0.3 | 0.158 |

The smallest margins, as fractions of their limits, are the relock at fast_cold (98 against 128 word
clocks) and the hold into align at fast_cold (21.8 ps against 15 ps).

## With every wire load doubled (cwire 0.3 fF; stretch rows)

No analog layout is drawn on ASAP7, so every net's estimated wire load is doubled in its place, at
both slow corners. The lane, sampler and pi benches run again there, each as at nominal loads except
where the table says.

| Corner | Loads | Eye (mV) | Residual offset, worst (mV) | Interpolator INL (deg) | Least handoff (ps) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|
| slow_hot | nominal | 69.6 | 1.82 | 4.61 | 34.1 | 0.155 |
| slow_hot | doubled | 128.6 | 0.81 | 6.32 | 25.6 | 0.161 |
| slow_cold | nominal | 67.2 | 2.42 | 4.53 | 35.2 | 0.153 |
| slow_cold | doubled | 171.4 | 2.42 | 7.08 | 29.4 | 0.158 |

| Corner | Loads | Model's code | Run: code, errors / bits | Sampler errors | Edge errors |
|---|---|---|---|---|---|
| slow_hot | nominal (two runs) | 13 | 9 -> 10, 0 / 136; 17 -> 16, 0 / 137 | 0 | 0 |
| slow_hot | doubled (one run) | 7 | 7 -> 6, 0 / 136 | 0 | 0 |
| slow_cold | nominal (two runs) | 12 | 8 -> 9, 0 / 136; 16 -> 15, 0 / 136 | 0 | 0 |
| slow_cold | doubled (one run) | 7 | 7 -> 6, 0 / 136 | 0 | 0 |

With doubled loads the lane bench runs once, from the model's code, because only the eye is judged
there. Its eye is therefore the eye near lock, while the nominal eye is that of the run that starts 4
codes early, and the two columns are not alike. The residual offset is that of the sign-off run (one
draw, see the sampler section), and the pi bench leaves its backward pass out with doubled loads (only
the INL is judged). The INL grows by 1.7 and 2.6 degrees, the least handoff falls by 8.5 and 5.8 ps
and the energy rises by 3 to 4 %. The align to 4 GHz hold, 10.7 ps at slow_hot before the clock repair
of L1 and L2, is 29.8 ps at slow_hot and 33.3 ps at slow_cold, and the lane carries PRBS7 with no
error at both. The one bit that the sign-off run of 788f831 counted wrong at slow_cold with doubled
loads was the D1 sampler's first decision after the 8 GHz clocks started, at 3.95 ns, which the count
at the outputs took in through the tree's latency (design review L3, note "lane: the bit lost with
doubled wire loads at slow_cold was decided before the count began"). With doubled loads the 8 GHz
periods now settle by 2.2 ns.

## Idle entry and exit

The sequencer enters idle from CDR_ACQUIRE, CHECK or RUN on the idle request. It first stops the
logic's use of the words (QUIESCE), puts clk_logic back on clk_ref (LEAVE), and only then asserts `pd`
and parks the dividers (`rstb` = 0) in the same cycle, so that no clock stops under a mux that still
needs one of its edges. Idle keeps the trims, the CTLE code and the CDR's integrator, and the code
advances at the learned rate on clk_ref. On the exit request the sequencer drops `pd` (POWER_UP),
waits WAKE_TIME (20 clk_ref cycles, 40 ns), releases the dividers and qualifies clk_word in windows
of 16 clk_ref cycles (QUALIFY), switches the mux and goes straight to CHECK (`doc/logic.md`).

The idle bench (`benches/idle.py`) runs the whole transistor lane with its pads at the termination's
common mode: running from 0 to 3 ns, then `pd` and `rstb` as the sequencer drives them, 4 ns of idle,
and the wake. The power is taken over the idle's last nanosecond, block by block from each group's
own supply meter, with the bench's 20 uA reference counted at vdd. Every block's current is still
falling there (21.5 and then 20.8 uW over the two halves of that nanosecond at typical, 16.2 and 15.4
uW at slow_cold), so the figure is an upper bound. `rstb` rises 5 ns after `pd` falls, not after the sequencer's 40 ns, because the
deck costs about 35 CPU-s a simulated nanosecond whether the lane runs or idles. The bench fails unless
every analog block has woken by then.

| Idle power (uW) | typical | slow_cold |
|---|---|---|
| termination (centre-tap leg) | 16.32 | 11.13 |
| bias | 0.01 | 0.01 |
| CTLE, two stages | 3.95 | 4.09 |
| samplers | 0.24 | 0.11 |
| interpolators and latches | 0.03 | 0.06 |
| c2mos | 0.53 | 0.38 |
| clock buffers, align, dividers, demultiplexer | 0.10 | 0.03 |
| reference, 20 uA at vdd | 14.00 | 13.30 |
| **total** (`idle.power_mw`, limit 0.1 mW at typical) | **35.2 (0.035 mW)** | **29.1 (0.029 mW)** |

| Wake, from `pd` falling (ns) | typical | slow_cold | Sequencer's time-out |
|---|---|---|---|
| bias: nbias within 1 % of its running value | 3.25 | 4.12 | WAKE_TIME, 40 ns |
| CTLE: both stages' output common mode within 1 % | 2.75 | 3.50 | WAKE_TIME, 40 ns |
| interpolators and c2mos: all four sampler pins rail to rail, duty 50 +-2 %, spacing 31.25 +-2 ps | 2.82 | 4.08 | WAKE_TIME, 40 ns |
| dividers: first good ck1g and ckword edges, from `rstb` rising | 0.21 | 0.24 | first qualifier window, 32 ns |

The typical column is the sign-off run of 73a4af6 (which released `rstb` 4 ns after `pd`), the slow_cold
column a working run of the bench at commit edb0d39 (`python3 benches/idle.py --corner slow_cold`).
After 4 ns of idle nbias had fallen to 6.5 % of its running value at typical and 16 % at slow_cold.
After the specified 10 us idle it starts from 0 V, so the bias, CTLE and clock wakes will be somewhat
longer. The first 8 GHz cycle at CKI comes 1.46 ns (typical) and 1.73 ns (slow_cold) after `pd`
falls, and the duty settles to 50 +-2 % by the times in the table. The slow start does no harm while
the dividers are parked and the logic runs on clk_ref, and every wake is about a tenth of WAKE_TIME.
