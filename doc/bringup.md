# lahar: how the lane was closed

The lane was first closed on behavioural blocks (`cells/behavioural/`), then each block was swapped for
its transistor cell with the rest behavioural, and the lane was run again after each swap. All runs
below are `python3 benches/lane.py --corner typical` working runs of 2026-12-19 (384 bits, the
lane bench as it was then; the interpolator code fixed where a code is given), PRBS7 through
`benches/channel.sp` unless said otherwise. They are the bring-up record, not sign-off figures; the
README's results table holds those.

| Run | Transistor blocks | Errors / bits | Edge errors | Least handoff (ps) | Eye (mV) |
|---|---|---|---|---|---|
| b1, stand-in channel of two poles | none | 0 / 304 | 0 | 42.8 | 303 |
| b2 | none | 0 / 304 | 0 | 42.8 | 164 |
| sw_sampler (code 21) | sampler | 0 / 304 | 0 | 37.1 | 171 |
| sw_div2 (code 21) | div2 | 0 / 304 | 0 | 42.9 | 164 |
| sw_align (code 21) | align | 0 / 304 | 0 | 42.4 | 165 |
| sw_clkbuf (code 21) | clkbuf | 0 / 304 | 0 | 42.5 | 171 |
| sw_demux12 (code 21) | demux12 | 0 / 304 | 0 | 42.8 | 164 |
| sw_fe (TX at the specified 0.4 Vppd from here on) | term, bias, ctle_stage | 0 / 304 | 0 | 39.3 | 199 |
| sw_pa (code 17) | pi_mixer | 0 / 304 | - | - | 143 |
| full2 (336 bits) | all ten | 0 / 256 | 0 | 34.1 | 201 |

Runs b1 to sw_demux12 used the transmitter at half the specified swing (note "lane: the bench
transmitter sent half the specified swing"). A transistor c2mos behind the behavioural interpolator
did not run (note "lane: a transistor c2mos behind the behavioural interpolator stalled"), so the clock
path went in as one. The last row is the whole transistor lane; its c2mos was the cell of 22:58 that
day, before the converter's last change, so the README's figures come from later runs.
