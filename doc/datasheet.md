# lahar: datasheet (pre-layout, transistor lane)

16 Gb/s NRZ receiver slice, ASAP7 predictive 7 nm FinFET, 0.7 V +-5 %, 0 to 105 C; pad to 16 streams at
2 Gb/s (the logic's 8:32 stage and training are not built yet). Every figure below comes from the
sign-off run of 2026-12-20 00:30 UTC (`signoff run signoff/lahar.toml`, cells and benches of commit
7ca4dac), bench `lane` unless named: PRBS7 from the bench transmitter (0.4 Vppd into 100 ohm, 50 ohm a
side, 15 ps edges) through the channel (14.98 dB at 8 GHz), CTLE code 6, mid-scale trims, no mismatch,
interpolator code from a placement run on the same deck, 336 bits simulated, the 1:8 outputs taken on
both edges of the 1 GHz clock from 5 ns on.

## The lane over corners

| Corner | PI code | Errors / bits | Edge errors | Eye at the data clock pin (mV) | Energy (pJ/bit) |
|---|---|---|---|---|---|
| typical | 15 | 0 / 256 | 0 | 192.8 | 0.175 |
| slow_hot | 0 | 0 / 256 | 0 | 59.8 | 0.143 |
| slow_cold | 1 | 0 / 248 | 0 | 60.0 | 0.143 |
| fast_cold | 24 | 0 / 256 | 0 | 171.8 | 0.211 |

The eye is the differential sampler input at the data clocks' 50 % crossings at the sampler pins (no
aperture offset added yet), least 1 less greatest 0 over the run. At the slow corners the data clocks
sit about 9 ps off the eye centre (the placement run's crossings, taken from 2.5 ns while the front end
still settles, differ from the settled lane's; notes, "lane: placement at the slow corners"), so the
eye there is well under the opening that the plot shows mid-eye.

## Retiming handoffs (design review R1, R2)

Least distance, in ps, from each capturing clock edge (50 % at the cell's clock pin) to the nearest
transition of the data it takes (50 %), before (setup) and after (hold). The flops' own setup and hold
needs are not subtracted (align: a few ps; demux12 at slow_hot: setup 12.6 to 27.6 ps, hold negative,
`benches/blocks/demux_aperture.py`).

| Handoff | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| samplers -> align, CKIb (D1, E1) | 61.8 / 24.7 | 52.9 / 33.9 | 44.9 / 34.6 | 74.8 / 18.0 |
| samplers -> align, CKI (D0, E0) | 60.7 / 24.5 | 53.9 / 33.9 | 48.1 / 34.2 | 75.1 / 18.0 |
| align -> 1:2 at 4 GHz | 72.4 / 34.7 | 73.7 / 21.8 | 73.4 / 28.0 | 73.1 / 41.8 |
| 4 GHz -> 1:2 at 2 GHz | 109.1 / 125.6 | 98.7 / 130.9 | 105.7 / 126.6 | 114.1 / 122.1 |
| 2 GHz -> RTL's 1 GHz capture | 225.6 / 262.0 | 219.5 / 266.1 | 220.8 / 264.7 | 229.6 / 259.6 |

The RTL's clock tree delay comes off the last hold figure (about 260 ps here), and the flow's SDC input
delays will take it from this table (not built yet).

## Energy per bit at typical, stage by stage

Each block group is fed from its own 0 V meter; energy is vdd times the charge drawn over the counted
window, per bit at 16 Gb/s. The bench's 20 uA reference is counted with the bias. The last column is the
power budget at 16 Gb/s, set block by block before any circuit was drawn.

| Stage | pJ/bit | mW | Budget (mW) |
|---|---|---|---|
| termination (leg) | 0.0010 | 0.016 | 0.02 |
| bias, with the 20 uA reference | 0.0110 | 0.18 | 0.20 |
| CTLE, two stages | 0.0538 | 0.86 | 3.0 |
| samplers, four | 0.0626 | 1.00 | 1.2 |
| interpolators, two | 0.0264 | 0.42 | 3.0 |
| C2MOS, two | 0.0041 | 0.066 | 0.8 |
| clock buffers (8 GHz phases, 4 and 2 GHz trees) | 0.0096 | 0.15 | 1.5 |
| align | 0.0010 | 0.016 | 0.4 |
| dividers, four | 0.0011 | 0.018 | 0.8 |
| demultiplexer, twelve cells | 0.0044 | 0.070 | 2.2 |
| **total** | **0.175** | **2.80** | 13.2 (0.83 pJ/bit) |

The row's limit is 1.1 pJ/bit. The blocks as built run at a fraction of the budget, the interpolators
and CTLE most of all (their own benches: 0.23 mW a mixer, 0.43 mW a CTLE stage).

## With every wire load doubled (cwire 0.3 fF; stretch rows)

| Corner | PI code | Errors / bits | Edge errors | Least handoff (ps) | Eye (mV) |
|---|---|---|---|---|---|
| slow_hot | 26 | 9 / 248 | 7 | 10.7 (align -> 4 GHz, hold) | 68.5 |
| slow_cold | 28 | 4 / 256 | 2 | 16.8 (align -> 4 GHz, hold) | 108.7 |

The eye holds its row (>= 40 mV), but with doubled wire loads the lane loses bits at both slow corners,
and the hold from align into the 4 GHz stage falls from 21.8 ps (slow_hot, nominal load) to 10.7 ps.
Where the lost bits come from has not been analysed yet. This is not a binding row, but it is the
first margin to mend before layout; the offset and interpolator rows with doubled wire loads have no
bench yet.

## Idle entry and exit

Not built yet: the idle bench, the logic's idle sequence and the bias wake in the lane. The bias cell's
own bench gives a wake of 3.4 ns at typical and 4.5 ns at slow_hot with 600 fins on nbias, and 14 uW in
idle (`benches/blocks/bias_wake.py`).
