# sampler: the threshold depends on the ramp's direction at slow_hot

- What failed: the over-range case's step A, read on a falling ramp, gave thresholds that the rising
  ramp of its step C did not meet, and at slow_hot with doubled wire loads E1's residual came out at
  +8.68 mV. Step C decks of seed 11 run again with the same ramp reversed gave these thresholds
  (rising less falling, D0 E0 D1 E1): 0.45, 0.10, -0.25 and 0.07 mV at typical; 2.49, 3.26, 2.67 and
  6.43 mV at slow_hot; more than 4.2, 5.60, 3.88 and more than 7.1 mV at slow_hot with doubled loads
  (two samplers did not change on the falling ramp). The shift of the over-range case was not
  applied in these runs.
- Cause: the latch's reset of `a` and `b` is short at slow_hot. The node that fell in the last
  decision is recharged by its 4-fin reset PMOS, and when the tail turns on again it is still 6.5 mV
  below the other (9.3 mV with doubled loads), which starts the next regeneration towards the same
  decision. `dip` and `din` keep a smaller memory of the other sign (the winner's node ends 1 mV
  higher). The trim nodes `tp` and `tn` do not take part, and the samplers' kickback through the
  CTLE output adds 0.4 to 0.7 mV.
- Fix: two PMOS equalizers on the clock, `Neq_ab` (2 fins, `a` to `b`) and `Neq_di` (8 fins, `dip` to
  `din`). They are on only while the latch resets. Enlarging the resets was not enough. `Nra` and
  `Nrb` at 12 fins remove the memory of `a` and `b`, but the one of `dip` and `din` then makes
  decisions alternate over 2.6 mV. `Nrdp` and `Nrdn` at 64 or 96 fins leave 1.35 or 0.96 mV and add
  64 or 128 fins to the clock pin. The equalizers add 10 fins to the clock pin and two transistors to
  each sampler.
- The memory depends on the clock's shape. With the block bench's ideal pulse clock the latch resets
  further and the same sampler showed only 0.8 mV at slow_hot. The memory part of the block bench
  therefore clocks the sampler through rx_afe's clock buffer, as the sampler bench does.

Thresholds on a ramp up and down (rising less falling, mV), one sampler or four on the bench's front
end (the two CTLE stages at code 6 with mute off, clocks through the buffers), no mismatch, trims at 64,
about 0.19 mV a decision at the CTLE output:

| Cell | Corner, wire load | One sampler | Four samplers (D0 E0 D1 E1) |
|---|---|---|---|
| before | typical, 0.15 fF | 0.36 | |
| before | slow_hot, 0.15 fF | 3.97 | 4.69, 4.65, 4.62, 4.54 |
| before | slow_hot, 0.30 fF | 5.91 | |
| equalizers | slow_hot, 0.15 fF | -0.10 | 0.32, 0.29, 0.29, 0.45 |
| equalizers | slow_hot, 0.30 fF | 0.05 | 0.11, 0.24, 0.23, 0.06 |

The samplers' separation by measurement, slow_hot, 0.15 fF:

| Run | Rising less falling (mV) | `a` - `b` after a 1 (mV) | `dip` - `din` after a 1 (mV) |
|---|---|---|---|
| one sampler on an ideal source, pulse clock | 0.80 | -2.5 | +0.5 |
| the same through 650 ohm and 20 fF a side | 0.88 | | |
| the same with `Ctp`, `Ctn` at 200 pF | 1.00 | | |
| one sampler on the front end | 3.97 | -6.5 | +1.0 |
| four samplers on the front end (D0) | 4.69 | -6.5 | +1.0 |
| four samplers on the front end with the equalizers (D0) | 0.32 | -0.1 | +0.6 |

`tp` - `tn` was the same after a 1 and after a 0 within 0.003 mV, and making `tp` and `tn` a thousand
times stiffer left the memory as it was, so the trim pair is not the path. The latch nodes are read
1 ps before the clock pin crosses vdd/2. With the equalizers, the four samplers still differ from
one sampler alone by 0.4 to 0.55 mV, which is the other samplers' kickback through the shared CTLE output.

The sampler's block bench, before and after the equalizers (`benches/blocks/sampler_bench.py`; the
typical run before them took only the tran, noise and memory parts):

| Figure | typical before | typical after | slow_hot before | slow_hot after |
|---|---|---|---|---|
| `sampler.clk_q_ps` (<= 40 at slow) | 26.42 | 26.66 | 35.44 | 35.60 |
| `sampler.cm50.power_uw` (<= 300 at typical) | 241.1 | 242.6 | 232.8 | 233.9 |
| `sampler.clk_pin_cap_ff` | 10.42 | 11.09 | 8.97 | 9.51 |
| `sampler.noise_mv_rms` (<= 1) | 0.825 | 0.808 | 0.949 | 0.927 |
| `sampler.pd_current_na.clk_high` (<= 1000) | 62.18 | 62.18 | 658.16 | 658.16 |
| `sampler.offset_at_code64_mv.cm50` | | 0.15 | -0.55 | -0.05 |
| `sampler.trim_fine.transition_band_mv` | | 0.40 | 0.10 | 1.20 |
| `sampler.memory.hysteresis_mv` (within 1) | 0.00 | 0.00 | 3.00 | 0.00 |
| `sampler.memory.rising_band_mv` (<= 1) | 0.00 | 0.00 | 0.00 | 0.80 |

Note that the memory of `dip` and `din` is still there. Without the memory of `a` and `b` to mask it,
decisions at slow_hot alternate over 0.6 to 1.2 mV of the trim part's fine staircase (ideal pulse
clock), where they changed once before, and over 0.8 mV of the memory part's ramps. Before the fix,
the rising staircase hid the memory as a shift, which is why the offset at code 64 moved from -0.55
to -0.05 mV. On one sampler on an ideal source (pulse clock) at slow_hot, `Neq_di` at 16 fins
narrowed the band of alternating decisions from 0.8 to 0.4 mV. The cell keeps 8 fins, because the
block bench has not been run with 16.

- Runs: working decks of one sampler on an ideal source (block bench clock) and of the sampler bench's
  front end with one or four samplers, at typical and slow_hot (cwire 0.15 and 0.3 fF), on copies of
  the cell with each variant; `benches/blocks/sampler_bench.py` at typical and slow_hot before and
  after the equalizers. The sampler bench's seed 11 was not run again with the reversed ramp.
