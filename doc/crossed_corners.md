# lahar: block benches at the crossed corners

The four locked corners pair slow transistors with slow passives and fast transistors with fast
passives, each at the supply and temperature that go with them. The specification's ranges (supply
0.7 V +-5 %, 0 to 105 C, ASAP7 tt, ss and ff, passives +-15 % through `res_scale` and `cap_scale`, with
`cwire` at 0.15 fF on every net) also allow the crossings in the table below. The three new crossings
are defined in `benches/blocks/crossed_corners.toml`. `tools/corner_header.py` looks a name up there
only when it is not a locked corner, so they are not signoff corners.

| Corner | Process | vdd (V) | Temperature (C) | res_scale, cap_scale | Nearest locked corner |
|---|---|---|---|---|---|
| slow_cold | ss | 0.665 | 0 | 1.15 | itself (locked) |
| fast_hot_low | ff | 0.665 | 105 | 0.85 | fast_cold (same transistors and passives) |
| slow_fast_rc | ss | 0.665 | 105 | 0.85 | slow_hot (passives differ) |
| fast_slow_rc | ff | 0.735 | 0 | 1.15 | fast_cold (passives differ) |

Each leaf cell's shortest block bench was run once at each crossing, outside CI, with one ngspice
thread a run. Each was also run once at the locked corners slow_hot and fast_cold, which are the
nearest locked corners of the new crossings. A cell's rows were rerun at all six corners whenever the
cell changed, or the sampler that its bench places as a load, so the rows come from the cells of the
commits below. Every rerun was a working run of the same bench, one run folder a corner.

| Rows | Cells of commit | Rerun because |
|---|---|---|
| term, bias, pi_latch, pi_mixer | 49f3695 | first pass, at most three runs at a time |
| demux12 | 25b2168 (its demux12) | latches closed by clocked keepers, 44 devices a cell in place of 54 |
| sampler, div2 | 6b78497 | the sampler's R-2R trim DAC (1b4b0e0), `q` parked low in pd (99fd684) and reset equalizers (7e6d412, merged in 526aac5), and div2 holding its slave node low in reset (61a9d43) |
| ctle_stage, align, clkbuf, c2mos | d390564 | ctle_stage's common-mode amplifier resized (ca7ae22), and the new sampler as the load in align_bench, clkbuf_load and c2mos_duty |

The reruns on 6b78497 and d390564 ran at most two at a time. On 6b78497 the sampler bench's default
parts include `memory`, which the first pass did not run. The sampler of d390564 is the one of
6b78497, so every row that involves a sampler now comes from the same cell. The runs on d390564 are
in `build/crossed-BENCH/CORNER`, and ctle_ac's `--seeds 16` runs (the sampler bench's 16 named seeds,
both stages with mismatch) in `build/crossed-ctle_ac-seeds/CORNER`.

Each bench was run as `python3 benches/blocks/BENCH.py CORNER RUNDIR` with its default options, and
ctle_ac on d390564 also with `--seeds 16`. We chose ctle_ac over ctle_eye for ctle_stage, pi_cin over
pi_mixer for pi_mixer and demux_aperture over demux_tree for demux12, because they are the shorter
benches of those cells. clkdummy has no bench and no target of its own. It is part of the load in
clkbuf_load and c2mos_duty. No bench took more than 10 minutes at any corner. The longest run was
demux_aperture at slow_cold (593 s, of which 576 s were CPU time).

| Bench | Cells of commit | CPU seconds a run, over the six corners |
|---|---|---|
| demux_aperture | 25b2168 (its demux12) | 477 to 576 |
| sampler_bench | 6b78497 | 356 to 445 |
| div_chain | 6b78497 | 116 to 132 |
| ctle_ac | d390564 | 2.6 to 3.5 |
| ctle_ac `--seeds 16` | d390564 | 2.8 to 3.8 |
| align_bench | d390564 | 49.8 to 62.2 |
| clkbuf_load | d390564 | 20.4 to 25.5 |
| c2mos_duty | d390564 | 31.9 to 36.5 |

The CPU of a run on d390564 is that of the bench and its ngspice runs together. The earlier align runs,
on the cells of the edge flop change (50847eb), took 131 to 145 CPU seconds with the same bench and
the same align cell but the older sampler. No reference deck was timed with either pass, so the machines of the two passes are not
compared.

## Results

Every value is printed by the named bench at the corner of its column. In the target column, a section
name (Cells, Levels and timing, Cell design) refers to that section of the block interfaces document.
"Bench" marks the bench's own pass limit, which that document does not give. Where a row combines
two printed figures, they are separated by a slash.

| Block | Bench | Figure | slow_cold | fast_hot_low | slow_fast_rc | fast_slow_rc | slow_hot | fast_cold | Target |
|---|---|---|---|---|---|---|---|---|---|
| term | term_check | `term.r_side_ohm[run]` | 57.50 | 42.50 | 42.50 | 57.50 | 57.50 | 42.50 | 42.5 to 57.5 (Cells) |
| term | term_check | `term.leg_kohm[run]` | 34.50 | 25.50 | 25.50 | 34.50 | 34.50 | 25.50 | >= 25 (Cells) |
| term | term_check | `term.vcm_undriven_v[run]` | 0.4748 | 0.4748 | 0.4748 | 0.5248 | 0.4748 | 0.5248 | 0.45 to 0.55 (bench) |
| bias | bias_wake | `bias.tail_ua_per_fin[load=600]` | 8.346 | 9.542 | 8.511 | 9.663 | 8.511 | 9.663 | about 10 (Levels and timing), 8 to 12 (bench) |
| bias | bias_wake | `bias.wake_ns[load=600]` | 4.36 | 2.74 | 3.40 | 3.36 | 4.52 | 2.54 | <= 40 (bench) |
| ctle_stage | ctle_ac | `ctle.stage2.out_cm_v[code=0]` | 0.4756 | 0.4709 | 0.4823 | 0.5183 | 0.4718 | 0.5231 | 0.45 to 0.55 (Levels and timing) |
| ctle_stage | ctle_ac `--seeds 16` | lowest / highest output CM of both stages over the 16 seeds (V) | 0.4575 / 0.4838 | 0.4538 / 0.4790 | 0.4697 / 0.4873 | 0.5011 / 0.5273 | 0.4543 / 0.4794 | 0.5059 / 0.5321 | 0.45 to 0.55 at every seed (Levels and timing) |
| ctle_stage | ctle_ac | `ctle.stage1.peaking_db`, code 0 / code 15 | 6.23 / 6.91 | 4.63 / 6.01 | 3.75 / 4.53 | 7.00 / 8.47 | 5.48 / 6.03 | 5.28 / 6.99 | code 15 above code 0 (Cells) |
| ctle_stage | ctle_ac | `ctle.mute.rejection_db` | 44.8 | 44.6 | 40.5 | 48.7 | 43.1 | 46.1 | >= 20 (bench) |
| sampler | sampler_bench | `sampler.clk_q_ps` | 34.59 | 23.66 | 32.38 | 22.66 | 35.60 | 20.44 | <= 40 at slow (Levels and timing) |
| sampler | sampler_bench | `sampler.trim_lsb_mv.cm45`, `.cm50`, `.cm55`, least / most | 1.850 / 1.940 | 1.893 / 1.928 | 1.866 / 1.913 | 2.092 / 2.244 | 1.867 / 1.925 | 2.098 / 2.226 | 1.5 to 2.5 (Cells) |
| sampler | sampler_bench | `sampler.trim_range_mv.cm50` | -118.8 .. 117.2 | -121.2 .. 119.2 | -119.3 .. 117.7 | -136.2 .. 133.8 | -119.4 .. 117.7 | -135.7 .. 133.6 | at least -100 .. 100 (Cells) |
| sampler | sampler_bench | `sampler.cm55.hold_glitch_mv` | 25.1 | 71.3 | 57.9 | 36.5 | 50.7 | 41.4 | <= 10 % of vdd (bench) |
| sampler | sampler_bench | `sampler.pd_current_na.clk_high` | 19.15 | 1231.57 | 659.78 | 35.20 | 658.24 | 31.41 | <= 1000 (bench) |
| sampler | sampler_bench | `sampler.noise_mv_rms` | 0.683 | 1.020 | 0.987 | 0.758 | 0.927 | 0.821 | <= 1 (bench) |
| sampler | sampler_bench | `sampler.memory.hysteresis_mv` / the larger `_band_mv` | 0.00 / 0.00 | -0.20 / 0.40 | -0.20 / 0.40 | 0.00 / 0.00 | 0.00 / 0.80 | -0.20 / 0.00 | both within +-1 (bench) |
| pi_latch | pi_latch | `pi_latch.transparent_delay_ps_max` | 9.23 | 7.95 | 9.75 | 7.20 | 9.75 | 7.20 | 9.8 at slow_hot (Cell design) |
| pi_latch | pi_latch | `pi_latch.pass_after_ckc_fall_ps_max.code42` | 55.46 | 43.51 | 59.71 | 36.66 | 59.71 | 36.66 | 60 at slow_hot (Cell design) |
| pi_latch | pi_latch | `pi_latch.held_drift_v.code63` | 0.0243 | 0.0119 | 0.0537 | 0.0041 | 0.0537 | 0.0041 | 0.054 at slow_hot (Cell design), <= 10 % of vdd (bench) |
| pi_mixer | pi_cin | `pi.idd_ua.code0` | 259.21 | 308.08 | 257.79 | 308.68 | 257.25 | 309.05 | none |
| pi_mixer | pi_cin | `pi.idd_pd_ua` | 0.002 | 0.103 | 0.044 | 0.005 | 0.044 | 0.005 | <= 5 (bench) |
| c2mos | c2mos_duty | `c2mos.duty_err_pct` | 0.257 | 0.292 | 0.201 | 0.279 | 0.199 | 0.281 | <= 1 (Levels and timing) |
| c2mos | c2mos_duty | `c2mos.idd_pd_ua` | 0.0008 | 0.1230 | 0.0641 | 0.0019 | 0.0641 | 0.0019 | <= 2 (bench) |
| clkbuf | clkbuf_load | `clkbuf.lane_duty_change_pct` | 0.160 | 0.380 | 0.047 | 0.525 | 0.058 | 0.550 | <= 1 (bench) |
| clkbuf | clkbuf_load | low_v / high_v of the rx_afe row (V) | -0.012 / 0.679 | -0.011 / 0.682 | -0.005 / 0.674 | -0.017 / 0.755 | -0.004 / 0.675 | -0.017 / 0.756 | within 5 % of vdd of each rail (bench) |
| clkdummy | none (load in clkbuf_load) | none | - | - | - | - | - | - | none |
| align | align_bench | `lane.handoff_margin_ps` | 40.86 | 27.53 | 38.06 | 26.12 | 41.92 | 23.57 | >= 15 (bench) |
| align | align_bench | `align.output_errors` | 0 | 0 | 0 | 0 | 0 | 0 | 0 (bench) |
| div2 | div_chain | `div.fmax_checked_ghz` | 16 | 18 | 16 | 18 | 16 | 18 | divides 16 GHz (Cell design) |
| div2 | div_chain | `div.rstb_setup_taken_min_ps` | 30.0 | 30.0 | 30.0 | 20.0 | 30.0 | 20.0 | 30 at the slow corners (Cell design) |
| div2 | div_chain | `div1.ck_to_q_rise_ps` | 35.3 | 29.3 | 38.2 | 24.8 | 38.2 | 24.8 | 29 to 38 at slow_hot (Cell design) |
| demux12 | demux_aperture | `demux12.nf2.rise` / `.fall.setup_need_ps` | 6.2 / 3.9 | 4.1 / 4.8 | 3.6 / 4.4 | 2.9 / 3.5 | 3.6 / 4.4 | 2.9 / 3.5 | 3.6 / 4.4 at slow_hot, under 78.2 (Cell design) |
| demux12 | demux_aperture | `demux12.nf1.rise` / `.fall.setup_need_ps` | 5.5 / 6.2 | 6.5 / 4.2 | 5.8 / 6.6 | 5.3 / 6.0 | 5.8 / 6.6 | 5.3 / 6.0 | 5.8 / 6.6 at slow_hot, under 125.3 (Cell design) |
| demux12 | demux_aperture | `demux12.nf2.rise` / `.fall.hold_need_ps` | -0.2 / 2.1 | 1.9 / 1.2 | 2.4 / 1.6 | 0.1 / -0.5 | 2.4 / 1.6 | 0.1 / -0.5 | at most 2.4, under 42.6 (Cell design) |
| demux12 | demux_aperture | `demux12.nf1.rise` / `.fall.hold_need_ps` | 0.5 / -0.2 | -0.5 / -1.2 | 0.2 / -0.6 | 0.7 / 0.0 | 0.2 / -0.6 | 0.7 / 0.0 | at most 2.4, under 109.0 (Cell design) |

The sampler rows take the worst of the three input common modes where the bench prints one figure
for each. `cm55` had the largest held-decision glitch at every corner, and the power-down current
with the clock stopped high was at least that with the clock stopped low. The demux12 distances
(78.2, 125.3, 42.6 and 109.0 ps) are those that demux_tree gives at slow_hot, because demux_tree was
not run at the crossings. In every align run the least handoff margin is the hold of D1 into its
flop, and the edge flops kept at least 48.09 ps (E0 hold at fast_cold). The edge flop change of
50847eb had raised that margin from 38.89 ps at slow_cold and from 36.87 ps at slow_hot.
sampler_bench exited non-zero at all six corners on commit 6b78497 (on the cells of 49f3695 only at
fast_hot_low and slow_fast_rc). Every other run passed its own checks, and every run on d390564
exited 0.

### What moved on d390564

No rerun figure left its target, and most moved by a little. The table below gives the range over
the six corners in the earlier rows and on d390564.

| Figure | Earlier rows | d390564 | Largest move |
|---|---|---|---|
| `ctle.stage2.out_cm_v[code=0]` (V) | 0.4823 to 0.5281 | 0.4709 to 0.5231 | -21.5 mV at slow_fast_rc |
| `ctle.stage1.peaking_db`, code 0 (dB) | 4.10 to 7.00 | 3.75 to 7.00 | -0.35 dB at slow_fast_rc |
| `ctle.stage1.peaking_db`, code 15 (dB) | 4.83 to 8.47 | 4.53 to 8.47 | -0.30 dB at slow_fast_rc |
| `lane.handoff_margin_ps` | 23.37 to 41.80 | 23.57 to 41.92 | +0.31 ps at slow_fast_rc |
| `clkbuf.lane_duty_change_pct` | 0.144 to 0.609 | 0.047 to 0.550 | -0.097 at slow_fast_rc |
| `c2mos.duty_err_pct` | 0.198 to 0.305 | 0.199 to 0.292 | -0.048 at slow_cold |

The output CM of ctle_stage without mismatch fell at every corner, by 0.5 mV at fast_slow_rc to
21.5 mV at slow_fast_rc. It now sits between 6.5 mV below and 7.5 mV above 0.714 vdd, the level that
Cell design gives for the common-mode loop, where the old cell was up to 29 mV above it (slow_fast_rc).
The peaking fell with it, by 0.30 to 0.35 dB at slow_fast_rc and by at most 0.06 dB elsewhere, and
code 15 still peaks at least 0.55 dB above code 0 (slow_hot). The mute's rejection printed the same
figures as before. Over the 16 seeds every output CM of both stages stayed inside 0.45 to 0.55 V at
all six corners. At slow_hot and fast_cold the lowest and highest (0.4543 and 0.5321 V) are those of
the design review's W7 runs on ca7ae22.

align, clkbuf and c2mos did not change, only their load samplers did. With the sampler of 6b78497 in
place of that of 50847eb the align margin rose by 0.11 to 0.31 ps. With it in place of that of
49f3695 the clkbuf's duty change fell by 0.06 to 0.10 points, the rx_afe row's levels moved by at most
2 mV, and the c2mos duty error fell from 0.305 to 0.257 % at slow_cold and moved by at most 0.006
points elsewhere. The c2mos pd current did not move.

## What failed or missed its target

Every limit of the block interfaces document was met at all six corners. The failures are the
sampler bench's own checks. Three are misses at fast_hot_low, the hot crossing with fast devices and
fast passives, and one was a check out of date with the cell, which failed at every corner.

- Held-decision glitch, sampler_bench at fast_hot_low: `sampler.cm45`, `.cm50` and
  `.cm55.hold_glitch_mv` = 64.2, 67.6 and 71.3 mV, so cm50 and cm55 are over the bench's 10 % of vdd
  (66.5 mV at 0.665 V). On the sampler of 49f3695 they were 67.6, 71.4 and 75.7 mV. fast_cold printed
  38.2 to 41.4 mV and slow_hot 46.0 to 50.7 mV. The decisions themselves were right (`sampler.cm45`,
  `.cm50`, `.cm55.errors` = 0).
- Power-down current, sampler_bench at fast_hot_low: `sampler.pd_current_na.clk_low` = 1227.78 nA
  and `.clk_high` = 1231.57 nA, over the bench's 1 uA. On the sampler of 49f3695 they were 1083.94 and
  1087.71 nA. fast_cold printed 31.41 nA, slow_hot 658.24 nA and slow_fast_rc 659.78 nA. Which of the
  sampler's changes raised it was not run apart.
- Input-referred noise, sampler_bench at fast_hot_low: `sampler.noise_mv_rms` = 1.020 mV, over the
  bench's 1 mV (1.046 mV on the sampler of 49f3695). At slow_fast_rc it fell from 1.011 to 0.987 mV and
  now passes. slow_hot printed 0.927 mV and fast_cold 0.821 mV.
- Decision held in pd, sampler_bench at all six corners: the `pd` part leaves the sampler with the
  clock stopped low at `q` = 1 and requires `q` within 10 % of vdd of its last decision after 30 ns of
  pd, and it read 0.000 to 0.001 V. Since 99fd684 the cell parks `q` low in pd (Cell design, sampler),
  so this check failed at the locked corners as well as at the crossings. The sampler with the clock
  stopped high ends at `q` = 0 and passed it. The check now requires `q` parked low (a2df8a3), and
  `--part tran,pd` at slow_hot on those cells passes it (0.8 mV of output move, 657 and 658 nA).

The following runs passed but sit at or near a limit, and are listed for the record.

- term_check: `term.r_side_ohm[run]` is 42.50 ohm wherever `res_scale` is 0.85 and 57.50 ohm wherever
  it is 1.15, exactly the ends of 50 ohm +-15 %. `term.leg_kohm[run]` is 25.50 kohm at fast_hot_low,
  slow_fast_rc and fast_cold, against the 25 kohm minimum.
- sampler_bench at fast_slow_rc: `sampler.trim_lsb_mv.cm45` = 2.244 mV, inside the 1.5 to 2.5 mV
  target and the highest LSB of the six corners (fast_cold printed 2.226 mV).
- div_chain at slow_fast_rc and slow_hot: `div1.ck_to_q_rise_ps` = 38.2 ps, 0.2 ps above the 29 to
  38 ps that Cell design quotes at slow_hot. That section gives the same 0.2 ps as the delay that the
  reset device of 61a9d43 adds to ck->q.
- ctle_ac `--seeds 16` at fast_hot_low: stage 1's output CM at seed 163 is 0.4538 V, 3.8 mV above
  the 0.45 V floor and the lowest of the six corners (0.4543 V at slow_hot, 0.4575 V at slow_cold).
  Without mismatch that stage sits at 0.4703 V there.
- demux_aperture at slow_fast_rc: `demux12.nf2.rise.hold_need_ps` = 2.4 ps, as at slow_hot, which is
  the 2.4 ps that Cell design gives as the most the cell needs. The bench steps the data by 3 ps, so
  each need is known only to within 3 ps.
- demux_aperture at slow_cold and fast_hot_low: four setup needs are above the figures that Cell
  design gives at slow_hot. `demux12.nf2.rise.setup_need_ps` = 6.2 ps at slow_cold and 4.1 ps at
  fast_hot_low (3.6 ps at slow_hot), `demux12.nf2.fall.setup_need_ps` = 4.8 ps at fast_hot_low
  (4.4 ps) and `demux12.nf1.rise.setup_need_ps` = 6.5 ps at fast_hot_low (5.8 ps). The largest is
  under a tenth of the distance that the tree gives it.

## What was not run

The longer benches of the same cells were not run at the crossings, because this pass takes only each
cell's shortest bench. These are ctle_eye (the CTLE eye through the channel), pi_mixer (interpolator
phase, INL and reversals), clock_tree (the 8 GHz phases with the lane's loads) and demux_tree (the
1:8 bit order and handoffs). The lane bench and the typical corner were not run either. clkdummy has
no bench and no target, so it has no row of its own.

## Outcome

None of the three misses at fast_hot_low touches a row of the specification, which is judged at the
four locked corners, and the sampler's decisions stayed right at every crossing. The held-decision
glitch falls in align's hold window, and a fix would go into the sampler's SR latch. The power-down
current is about 3.3 uW for four samplers at fast_hot_low, a small share of the idle budget. The link
model takes the sampler's noise from its own block run at each corner. None of the three was mended,
and each stands in `signoff/pending` as a listed miss with its figure from commit 6b78497 (review rows
C1 to C3). The noise miss at slow_fast_rc is gone. The pd check that failed at every corner was brought in
line with the cell's parked `q`. The reruns of ctle_stage, align, clkbuf and c2mos on d390564 added no
miss.
