# lahar: datasheet (pre-layout, transistor lane trained by its logic)

16 Gb/s NRZ receiver slice, ASAP7 predictive 7 nm FinFET, 0.7 V +-5 %, 0 to 105 C, pad to a 32-bit word
at 500 MHz. Every figure below comes from the sign-off run of commit 8caa3ed (`.ci/run` from a clean
clone, 2026-12-20 from 19:06 UTC: `signoff run -j 4 signoff/lahar.toml`), bench as named. The
transistor figures are from ngspice runs of the schematic with estimated wire loads (0.15 fF a net),
the model figures from the link model with parameters from block runs at the same corner, and every
error rate of the model is an estimate with the noise and jitter that it states.

## How the lane is trained

At each corner the model bench and the lane bench first run short block simulations (the pulse
response of channel, termination and CTLE into the samplers, the CTLE's noise, the sampler's offset,
trim step, noise and sampling instant, the interpolator's phase at each of its 64 codes, the clock
path's delay and the bias wake) and build the link model from them. The logic (`rtl/`, in Verilator)
then brings the lane up on the model: it calibrates the four samplers with the CTLE muted, acquires
lock with its bang-bang CDR and checks PRBS7. The lane bench takes the trims and the code that the
logic found and runs the corner's whole transistor deck twice, with the logic's deserialiser, CDR and
code map co-simulated in Icarus through ngspice's d_cosim, starting 4 codes early and 4 codes late of
the model's code. The lane is trained (`lane.trained` = 1) when both runs move the code toward lock and
carry PRBS7 with no error.

| Corner | Model's code; trims (D0, E0, D1, E1) | Early run: code, errors / bits | Late run: code, errors / bits | Edge errors | Eye, transistors / model (mV) | Eye error | Code offset | Trained |
|---|---|---|---|---|---|---|---|---|
| typical | 53; 65, 63, 63, 65 | 49 -> 51 (+2), 0 / 161 | 57 -> 54 (-3), 0 / 160 | 0 | 122.4 / 119.5 | 5.6 % | 0.5 | 1 |
| slow_hot | 13; 65, 65, 64, 66 | 9 -> 10 (+1), 0 / 162 | 17 -> 15 (-2), 0 / 159 | 0 | 71.3 / 67.5 | 6.5 % | 0.5 | 1 |
| slow_cold | 12; 65, 63, 63, 65 | 8 -> 9 (+1), 0 / 160 | 16 -> 14 (-2), 0 / 163 | 0 | 66.8 / 68.6 | 4.8 % | 0.5 | 1 |
| fast_cold | 59; 65, 63, 63, 65 | 55 -> 57 (+2), 0 / 161 | 63 -> 60 (-3), 0 / 161 | 0 | 150.7 / 144.4 | 4.2 % | 0.5 | 1 |

Each run simulates 256 bits. The data samplers' decisions are counted from 5 ns on, and the errors at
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
| typical | 31.21 to 31.31 | -0.009 / 0.713 (vdd 0.700) | 50.07 to 50.19 |
| slow_hot | 31.22 to 31.27 | 0.000 / 0.673 (vdd 0.665) | 50.02 to 50.12 |
| slow_cold | 31.22 to 31.28 | -0.008 / 0.678 (vdd 0.665) | 50.06 to 50.12 |
| fast_cold | 31.19 to 31.32 | -0.011 / 0.750 (vdd 0.735) | 50.19 to 50.25 |

## Retiming handoffs (design review R1, R2)

Least distance, in ps, from each capturing clock edge (50 % at the cell's clock pin) to the nearest
transition of the data that it takes (50 %), before (setup) and after (hold), the lesser of the two
runs. align's flops are read after their hold buffers. The flops' own setup and hold needs are not
subtracted (align: a few ps; demux12 at slow_hot: setup 12.6 to 27.6 ps, hold negative,
`benches/blocks/demux_aperture.py`).

| Handoff (setup / hold, ps) | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| samplers->align (CKIb) | 54.8 / 28.2 | 42.3 / 38.3 | 41.6 / 35.8 | 68.1 / 21.8 |
| samplers->align (CKI) | 58.3 / 28.1 | 36.1 / 38.2 | 42.2 / 35.5 | 63.4 / 21.7 |
| align->1:2 at 4 GHz | 78.5 / 43.1 | 82.9 / 33.7 | 81.2 / 38.9 | 75.7 / 46.3 |
| 4 GHz->1:2 at 2 GHz | 120.5 / 114.8 | 119.6 / 109.1 | 118.4 / 112.1 | 120.8 / 116.1 |
| 2 GHz->logic 1 GHz | 226.0 / 262.5 | 220.4 / 266.8 | 222.1 / 265.3 | 229.7 / 260.2 |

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
| samplers, four | 0.0598 | 0.957 | 1.2 |
| interpolators, two | 0.0272 | 0.435 | 3.0 |
| C2MOS, two | 0.0048 | 0.077 | 0.8 |
| clock buffers (8 GHz phases, 4 and 2 GHz trees) | 0.0161 | 0.258 | 1.5 |
| align | 0.0012 | 0.019 | 0.4 |
| dividers, four | 0.0012 | 0.019 | 0.8 |
| demultiplexer, twelve cells | 0.0044 | 0.070 | 2.2 |
| **total** | **0.181** | **2.89** | 13.2 (0.83 pJ/bit) |

The row's limit is 1.1 pJ/bit. The clock buffers grew with the repair of L1 and L2 and are still a
small share.

## The link model

| Corner | Code found | Model eye (mV) | Eye at 1e-12, estimate (mV) | Noise at the sampler input, CTLE / sampler (mV rms) | Sampling instant after the clock pin (ps) | Trim LSB (mV) |
|---|---|---|---|---|---|---|
| typical | 53 | 188.5 | 142.9 | 2.73 / 0.82 | 9.9 | 2.09 |
| slow_hot | 13 | 169.4 | 129.3 | 2.58 / 0.93 | 11.8 | 1.91 |
| slow_cold | 12 | 211.5 | 171.3 | 2.54 / 0.69 | 13.4 | 1.93 |
| fast_cold | 59 | 178.9 | 127.5 | 2.79 / 0.84 | 7.3 | 2.35 |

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
| typical | 53 | 65, 63, 63, 65 | 86 / 86 | 900 |
| slow_hot | 13 | 65, 65, 64, 66 | 86 / 86 | 900 |
| slow_cold | 12 | 65, 63, 63, 65 | 86 / 86 | 900 |
| fast_cold | 59 | 65, 63, 63, 65 | 111 / 94 | 900 |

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

## With every wire load doubled (cwire 0.3 fF; stretch rows)

| Corner | Loads | Model's code | Run: code, errors / bits | Sampler errors | Edge errors | Least handoff (ps) | Eye (mV) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|
| slow_hot | nominal (two runs) | 13 | 9 -> 10, 0 / 162; 17 -> 15, 0 / 159 | 0 | 0 | 33.7 | 71.3 | 0.155 |
| slow_hot | doubled (one run) | 8 | 8 -> 6, 0 / 160 | 0 | 0 | 26.4 | 138.2 | 0.160 |
| slow_cold | nominal (two runs) | 12 | 8 -> 9, 0 / 160; 16 -> 14, 0 / 163 | 0 | 0 | 35.5 | 66.8 | 0.153 |
| slow_cold | doubled (one run) | 7 | 7 -> 5, 0 / 158 | 0 | 0 | 26.9 | 156.2 | 0.158 |

With doubled wire loads the lane bench runs once, from the model's code, because only the eye is
judged there. The align to 4 GHz hold, 10.7 ps at slow_hot before the clock repair, is now 29.8 ps at
both slow corners, and the lane carries PRBS7 with no error at both. The one bit that the sign-off run
of 788f831 counted wrong at slow_cold with doubled loads was the D1 sampler's first decision after the
8 GHz clocks started, at 3.95 ns, which the count at the outputs took in through the tree's latency
(design review L3, note "lane: the bit lost with doubled wire loads at slow_cold was decided before the
count began"). The offset and interpolator rows with doubled wire loads have no bench yet.

## Idle entry and exit

The logic's idle sequence is built and its bench cases pass (idle requested early, 10 us of idle at
+-200 ppm), and the model's relock above includes the bias wake that the model takes from its block
run. The idle bench on the transistor deck (power block by block, wake times) is not built yet. The
bias cell's own bench gives a wake of 3.4 ns at typical and 4.5 ns at slow_hot with 600 fins on nbias,
and 14 uW in idle (`benches/blocks/bias_wake.py`).
