# lahar: block benches at the crossed corners

The four locked corners pair slow transistors with slow passives and fast transistors with fast
passives, each at the supply and temperature that go with them. The specification's ranges (supply
0.7 V +-5 %, 0 to 105 C, ASAP7 tt, ss and ff, passives +-15 % through `res_scale` and `cap_scale`, with
`cwire` at 0.15 fF on every net) also allow the crossings in the table below. Each leaf cell's shortest
block bench was run once at each crossing, outside CI, on the cells of commit 49f3695, with one ngspice
thread a run and at most three runs at a time. Each was also run once at the locked corners slow_hot
and fast_cold, which are the nearest locked corners of the new crossings. The demux12 rows were rerun
at all six corners after the cell was redesigned (latches closed by clocked keepers, 44 devices a cell
in place of 54). They come from working runs of demux_aperture, made in the same way on the cells of
the current work tree after that redesign (its demux12 is the one of commit 25b2168), one run folder a
corner (`build/crossed-demux/aperture-CORNER`). The align rows were rerun at all six corners after
the cell changed (its edge flops now take E0 and E1 directly, without the two minimum inverters that
the data flops keep). They come from working runs of align_bench, made in the same way on the cells
and benches of the current work tree after that change, one run folder a corner
(`build/crossed-align/bench-CORNER`). The sampler and div2 rows were rerun at all six corners after
both cells changed. The sampler got its R-2R trim DAC (1b4b0e0), `q` parked low in pd (99fd684) and its
reset equalizers (7e6d412, merged in 526aac5), and div2 now holds its slave node low in reset (61a9d43).
They come from working runs of sampler_bench and div_chain on the cells and benches of commit 6b78497,
one run folder a corner, with one ngspice thread a run and at most two runs at a time. On that commit
the sampler bench's default parts include `memory`, which the first pass did not run. align_bench,
clkbuf_load and c2mos_duty place samplers as the load of their own cell, so the align rows ran with the
sampler of commit 50847eb and the clkbuf and c2mos rows with that of commit 49f3695, both older than
the sampler's trim DAC. The three new crossings are defined in
`benches/blocks/crossed_corners.toml`. `tools/corner_header.py` looks a name up there only when it is
not a locked corner, so they are not signoff corners.

| Corner | Process | vdd (V) | Temperature (C) | res_scale, cap_scale | Nearest locked corner |
|---|---|---|---|---|---|
| slow_cold | ss | 0.665 | 0 | 1.15 | itself (locked) |
| fast_hot_low | ff | 0.665 | 105 | 0.85 | fast_cold (same transistors and passives) |
| slow_fast_rc | ss | 0.665 | 105 | 0.85 | slow_hot (passives differ) |
| fast_slow_rc | ff | 0.735 | 0 | 1.15 | fast_cold (passives differ) |

Each bench was run as `python3 benches/blocks/BENCH.py CORNER RUNDIR` with its default options. We
chose ctle_ac over ctle_eye for ctle_stage, pi_cin over pi_mixer for pi_mixer and demux_aperture over
demux_tree for demux12, because they are the shorter benches of those cells. clkdummy has no bench and
no target of its own. It is part of the load in clkbuf_load and c2mos_duty. No bench took more than
10 minutes at any corner. The longest run was demux_aperture at slow_cold (593 s, of which 576 s
were CPU time). The six demux_aperture runs took 477 to 576 CPU seconds each, the six align_bench runs
131 to 145, the six sampler_bench runs on commit 6b78497 356 to 445 and the six div_chain runs on that
commit 116 to 132.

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
| ctle_stage | ctle_ac | `ctle.stage2.out_cm_v[code=0]` | 0.4864 | 0.4823 | 0.5038 | 0.5188 | 0.4857 | 0.5281 | 0.45 to 0.55 (Levels and timing) |
| ctle_stage | ctle_ac | `ctle.stage1.peaking_db`, code 0 / code 15 | 6.27 / 6.93 | 4.69 / 6.04 | 4.10 / 4.83 | 7.00 / 8.47 | 5.54 / 6.07 | 5.32 / 7.02 | code 15 above code 0 (Cells) |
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
| c2mos | c2mos_duty | `c2mos.duty_err_pct` | 0.305 | 0.292 | 0.200 | 0.285 | 0.198 | 0.287 | <= 1 (Levels and timing) |
| c2mos | c2mos_duty | `c2mos.idd_pd_ua` | 0.0008 | 0.1230 | 0.0641 | 0.0019 | 0.0641 | 0.0019 | <= 2 (bench) |
| clkbuf | clkbuf_load | `clkbuf.lane_duty_change_pct` | 0.249 | 0.461 | 0.144 | 0.587 | 0.146 | 0.609 | <= 1 (bench) |
| clkbuf | clkbuf_load | low_v / high_v of the rx_afe row (V) | -0.013 / 0.680 | -0.012 / 0.682 | -0.007 / 0.676 | -0.017 / 0.755 | -0.006 / 0.676 | -0.017 / 0.757 | within 5 % of vdd of each rail (bench) |
| clkdummy | none (load in clkbuf_load) | none | - | - | - | - | - | - | none |
| align | align_bench | `lane.handoff_margin_ps` | 40.75 | 27.25 | 37.75 | 26.00 | 41.80 | 23.37 | >= 15 (bench) |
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
not run at the crossings. In every align run the least handoff
margin is the hold of D1 into its flop, and the edge flops kept at least 47.89 ps (E0 hold at
fast_cold). The align margin rose from 38.89 ps at slow_cold and from 36.87 ps at slow_hot with the
change, and it is the same as before at the other four corners. sampler_bench exited non-zero at all
six corners on commit 6b78497 (on the cells of 49f3695 only at fast_hot_low and slow_fast_rc). Every
other run passed its own checks.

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
- ctle_ac at fast_cold: `ctle.stage2.out_cm_v[code=0]` = 0.5281 V, inside the 0.45 to 0.55 V target
  but above the 0.525 V that Cell design gives for the common-mode loop. fast_slow_rc printed 0.5188 V.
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
line with the cell's parked `q`.
