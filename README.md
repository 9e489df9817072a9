# lahar

lahar is a 16 Gb/s NRZ receiver slice for the line-side ports of a network switch or retimer, on the
ASAP7 predictive 7 nm FinFET kit at 0.7 V +-5 %, 0 to 105 C. It takes the pad of a lossy backplane-class
channel (15 dB at 8 GHz) through a 50 ohm termination, a two-stage CTLE, four StrongARM samplers clocked
at half rate by a 6-bit phase interpolator, and a CMOS tree demultiplexer to 16 streams at 2 Gb/s, which
the logic takes to a 32-bit word at 500 MHz. The logic also trains the lane: it calibrates the samplers'
offsets with the CTLE muted, runs a bang-bang CDR with a frequency integrator on the interpolator code,
checks PRBS7 or PRBS31, and sequences power-up and idle. Every block of the data path is a hand-written
transistor subcircuit simulated in ngspice 45, the logic is synthesisable SystemVerilog that goes
through the kit's stock OpenROAD flow, the channel is a scikit-rf model with a SPICE form, and a link
model in NumPy, with parameters from block runs at each corner, carries the logic's long runs. It is a
pre-layout design: no analog layout is drawn.

## Block diagram

```
 bench TX 0.4 Vppd, 50 ohm a side, 15 ps edges, PRBS7
   | channel: package 30 mm + 150 mm stripline + package 10 mm, 150 fF pad at each end (15.0 dB at 8 GHz)
   v
 term (50 ohm a side) -> ctle_stage (mute) -> ctle_stage --+--> sampler D0 (CKI)  --+
                         code[3:0]             code[3:0]   +--> sampler E0 (CKQ)  --+--> align (onto CKI)
                                                           +--> sampler D1 (CKIb) --+     a0..a3 at 8 Gb/s
                                                           +--> sampler E1 (CKQb) --+        |
 bench I/Q 8 GHz -> pi_mixer A (I, Q)  -> c2mos -> clkbuf -> CKI, CKIb                      demux12 x4 @4 GHz
                 -> pi_mixer B (Q, Ib) -> c2mos -> clkbuf -> CKQ, CKQb (+ clkdummy)         demux12 x8 @2 GHz
                    pi_latch: one 32-line code, one line a step, latched on the word clock      |
 CKIb -> div2 -> 4 GHz -> div2 -> 2 GHz -> div2 -> 1 GHz -> div2 -> 500 MHz word clock     d[7:0], e[7:0]
 bias: 20 uA reference -> nbias for every tail                                             at 2 Gb/s
                                                                                                |
 logic (rtl/): 8:32 in 1:2 stages -> 32-bit data and edge words on the word clock; PRBS checker,
   offset calibration (trims), bang-bang CDR (pi_sel), sequencer, registers on clk_ref
```

`cells/` holds one leaf block a file (`term`, `bias`, `ctle_stage`, `sampler`, `pi_latch`, `pi_mixer`,
`c2mos`, `clkbuf`, `clkdummy`, `align`, `div2`, `demux12`); `cells/rx_afe.sp` joins them. The logic is
in `rtl/`, its flow settings and constraints in `flow/`, and the link model in `model/`. The
documentation is in `doc/`, where `doc/logic.md` describes the logic and its registers.
The block contract (`doc/blocks.md`) gives the ports, levels and interpolator code, and the design of
each cell. `doc/design_review.rst` holds one table of every design review finding with its fix and
status, and `doc/bringup.md` records how the lane was first closed. `notes/` keeps each design failure
met, with its cause and fix.

## Results

From the sign-off run of commit fdc0178 (`.ci/run` from a clean clone with an empty HOME, 2026-12-23
from 02:18 UTC; `signoff run -j 4` on 8 cores, alone on the machine), bench and corner as named. Its last line was SIGNOFF
PASS. "Transistors" are ngspice runs of the schematic with estimated wire loads; "model" is the link
model with parameters from block runs at the same corner. Each lane run starts at the code and trims
that the logic found on the model and closes the logic's CDR through the transistors; its figures are
counted from the loop's first update.

| Row | Figure | Limit | Result | Bench, corners |
|---|---|---|---|---|
| Channel loss at 8 GHz, pads included | channel.loss_db | 15 +-0.5 dB | 14.98 dB (model 14.99) | channel |
| Channel pulse against the inverse FFT of S21 | channel.pulse_error_pct | <= 5 % | 0.37 % | channel |
| The 10 and 20 dB channels' loss at 8 GHz less their targets, the larger | channel.family_loss_offset_db | +-0.5 dB | +0.070 dB (20.070 dB on 216.88 mm of stripline; 10.043 dB on 82.93 mm) | channel |
| The 10 and 20 dB channels' pulse against the inverse FFT of S21, the worse | channel.family_pulse_error_pct | <= 5 % | 0.65 % (20 dB channel; 0.29 % for 10 dB) | channel |
| PRBS7 at typical, trained lane (first milestone) | lane.errors | 0 | 0 errors in 148 bits counted after the loop's first update, three updates in the window | lane, typical |
| PRBS7 at every corner on the logic's codes and trims | lane.errors | 0 | 0 at every corner and with doubled loads | lane, typical, slow_hot, slow_cold, fast_cold |
| Bits compared at the 1:8 outputs | lane.bits_checked | >= 127 | 148 or 149 a run, in a window of 9.2 to 9.3 ns from the loop's first update (8.5 to 8.7 ns into the run) | lane, every corner |
| The lane's code and trims are the logic's own, its loop holds | lane.trained | 1 | 1 at every corner and load: the code within 2 of its mean (codes held 50 to 52, 10 to 12, 10 to 11, 56 to 59 at typical, slow_hot, slow_cold, fast_cold), the window's mean 0.87 to 1.38 codes below the model's over its three updates | lane, every corner |
| Edge bits against the edge samplers' own decisions | lane.edge_errors | 0 | 0 at every corner, with the edge samplers on the crossings in lock | lane, every corner |
| The model's lock point against the lane's: median zero crossing less the midpoint of the data instants at the model's code, lane against model (project row) | lane.crossing_agreement_ps | <= 1.95 ps | 0.72, 0.27, 0.71, 0.19 ps (typical, slow_hot, slow_cold, fast_cold); lane -1.20 and +0.87 ps at the slow corners, where it was -3.28 and -3.57 ps before the model's interpolator sweep read the settled phase (review X7) | lane, every corner |
| Least setup or hold at every handoff, samplers to the logic's 1 GHz capture | lane.handoff_margin_ps | >= 15 ps | 22.2 ps at fast_cold (28.9, 35.9, 36.6 ps at typical, slow_hot, slow_cold) | lane, every corner |
| Eye height at the data sampler input, at the samplers' own instants | lane.eye_mv | >= 40 mV (slow) | 170.6 mV (slow_hot), 216.7 mV (slow_cold), 13.7 and 13.3 ps after the clock pins | lane, slow_hot, slow_cold |
| Model eye against the transistors | lane.eye_error_pct | <= 20 % | 6.0, 2.0, 4.5, 7.7 % (typical, slow_hot, slow_cold, fast_cold) | lane, every corner |
| Energy per bit, termination to the 1:8 outputs | lane.energy_pj_bit | <= 1.1 pJ/bit | 0.184 pJ/bit (budget 0.83) | lane, typical |
| Residual sampler offset after the logic's trim | sampler.residual_mv | <= 12 mV | 1.92, 1.62, 1.16, 1.20 mV (typical, slow_hot, slow_cold, fast_cold) over seeds 11 and 23, the muted levels read with PRBS7 at the pads (review R8); 5.08, 3.94, 5.85, 3.08 mV over all 16 seeds with no data while muted (`make sampler-seeds` on c060ab9) | sampler, every corner |
| Offset beyond the trim range times out, flagged | sampler.overrange_flagged | 1 | 1 at every corner and load: D0's own input device shifted 1.5 times the trim range, calibrated with mute on; the other three samplers calibrate (`overrange_others_calibrated` 3), with PRBS7 at the pads while muted; the data moves a muted level by at most 1.64 mV (`mute_leak_von_mv`, typical) | sampler, every corner |
| Interpolator steps whose phase does not advance | pi.reversals | 0 | 0 at every corner | pi, every corner |
| Missing, extra or short clock periods, every step both ways | pi.glitches | 0 | 0 at every corner | pi, every corner |
| Interpolator INL | pi.inl_deg | <= 12 deg (slow) | 2.25 deg (slow_hot), 3.40 deg (slow_cold); 3.66 and 5.59 at typical and fast_cold, with each code line moved where the lane's logic moves it (review W6) | pi, slow_hot, slow_cold |
| First error-free word after a 10 us idle at 200 ppm | model.relock_word_clocks | <= 128 | 86 word clocks at typical, 91 at slow_hot, slow_cold and fast_cold | model, every corner |
| Lock held at a frequency offset, both ways | model.lock_ppm | >= 200 ppm | 900 ppm at typical, slow_hot and slow_cold, 800 at fast_cold (the search's steps are 800, 900 and 1000) | model, every corner |
| Logic bench | logic.failures | 0 | 0 of 23 cases | logic |
| Logic through the ASAP7 flow: setup slack | flow.setup_slack_ns | >= 0 ns | 0.0165 ns (slow corner), routed and timed on its extracted parasitics | flow, the kit's slow and fast corners with a 5 % derate |
| Logic through the ASAP7 flow: hold slack | flow.hold_slack_ns | >= 0 ns | 0.0194 ns (fast corner), routed and extracted | flow, as above |
| Logic through the ASAP7 flow: DRC | flow.drc_errors | 0 | 0 violations left by the detailed router after its last pass (the platform's LEF rules) | flow |
| Idle power (stretch) | idle.power_mw | <= 0.1 mW | 0.0306 mW at the operating point after a long idle (`pd` held, bias at 0 V), with no logic or clock node between 10 and 90 % of vdd at any corner (`floating_nodes` 0); the wake from there within every time-out | idle, typical (operating points at every corner) |
| Jitter tolerance at 10 MHz (stretch) | model.jtol_uipp | >= 0.3 UIpp | 0.456, 0.409, 0.456, 0.497 UIpp (typical, slow_hot, slow_cold, fast_cold), estimates at BER 1e-12 with the model's noise (2.6 to 2.9 mV rms) and 0.42 ps rms random jitter, the logic's CDR tracking on the model | model, every corner |
| Eye height with every wire load doubled (stretch) | lane.eye_mv | >= 40 mV | 170.7 mV (slow_hot), 218.0 mV (slow_cold), read as at nominal loads, with no error in either run | lane at cwire = 0.3 fF |
| Residual offset with every wire load doubled (stretch) | sampler.residual_mv | <= 12 mV | 0.76 mV (slow_hot), 1.47 mV (slow_cold) over seeds 11 and 23; 3.97 and 5.79 mV over 16 seeds (`make sampler-seeds` on c060ab9) | sampler at cwire = 0.3 fF |
| Interpolator INL with every wire load doubled (stretch) | pi.inl_deg | <= 12 deg | 3.41 deg (slow_hot), 6.33 deg (slow_cold) | pi at cwire = 0.3 fF |

`signoff/pending` lists every row and part that is not built yet, and each count short of the
specification's, with its reason. The four planted faults are caught in the same run:
`tests/faults/checker_zero_word.patch` (the checker takes an all-zero word as good) fails `logic_bench`
with 1 failing case, `tests/faults/bias_decap_slow_wake.patch` (a bias decoupling capacitor written 50
pF for 0.5 pF) fails `relock` at every corner, 142 to 239 word clocks,
`tests/faults/pi_bleed_upsized.patch` (one of the mixer's four bleeds written 8 fins for 1) fails
`pi_inl` at both slow corners, 25.1 and 26.5 degrees, and the layout's fault,
`tests/faults/flow_clk_1g_period.patch` (clk_1g's period written 500 ps in the SDC for 1000 ps), fails
`flow_setup` at -33.4 ps. The flow bench routes only a design whose placed timing passes, so that
fault stops after the clock tree. The datasheet (`doc/datasheet.md`) gives each trained run with its
loop's codes, updates and delay, the clock pins, the handoffs one by one, energy block by block, the
sampler and interpolator benches, the three channels, the model's parameters at each corner, the margins at every corner,
the doubled-wire runs, the jitter tolerance, the logic through the flow, and the idle state and wake.

The run took 35.7 wall minutes and 110.5 CPU minutes on 8 cores for `make yardstick` and the whole of
`make test`, four benches at once. Before `make test`, `make yardstick` ran the typical CTLE pulse
deck alone five times (11.50, 11.45, 11.29, 11.51 and 11.31 CPU-s), because one run of it moves by up
to 30 % on an idle machine. Its least, 11.29 CPU-s against 32.4 on the machine of the run of 10c2348,
makes the run 317.0 minutes in that machine's CPU minutes, against a budget of 200 (`.ci/run` prints
all three). By bench it spent 32.6 CPU minutes in the six lane runs, 28.7 in the flow (23.1 in the
detailed route), 13.4 in the interpolator bench, 16.7 in the faults, 8.0 in the model bench and 6.8
in the sampler bench. The model's interpolator sweep now holds each code two periods (review X7),
which costs about 11 CPU-s more in each of the run's fourteen sets of model runs. The budget is not
met (pending row `ci-budget`). Every bench makes its own block runs and its own build of the RTL in
its own folder; no result is shared between benches or kept between runs.
Plots in `doc/plots/`: the loss of the three channels (`python3
model/channel.py --plot`), the eye and the CDR's training trace at typical and slow_hot from the lane
folders of the sign-off run of fdc0178 (`make plots CORNER=... LANE_RUN=...`), the CDR's trace over
800 bits at slow_hot and fast_cold from `make lane-long` on 22255a2
(`tools/lane_plots.py build/lane-long/CORNER ...`), and the jitter
tolerance from 1 to 100 MHz at typical (`make jtol` on 532232d, whose code at typical is that of 10c2348).

`signoff run signoff/lahar.toml --release` was run once, from a clean clone of 28a7c51, when the
sign-off run did not yet route the logic: it refused the release on `flow_drc`, which that run did not
measure, and passed everything else, the faults included. It predates the trim DAC, the idle state, the
over-range case of commit 10c2348 and the route in the sign-off run, and was not run again. The
project's own open rows in `signoff/pending` (the CI budget, the route's CPU, the sampler seeds, the
crossed-corner misses, and the margin scan and CTLE training not built yet) stand in the way of a
release.
`doc/crossed_corners.md` gives each block bench once at the crossings of the specification's ranges that
the four corners leave out.

## Commands

On a fresh machine each of these does its own set-up (the Python packages of `requirements.txt` from the
registry) and checks for ngspice 45, the ASAP7 models under `$PDK_ROOT`, Icarus Verilog, Verilator,
OpenROAD, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` and `signoff`:

    make lane     # the model, the logic on it, and the whole transistor lane at typical
    make test     # the project's sign-off: signoff run signoff/lahar.toml (CI runs this)
    make yardstick  # the typical CTLE pulse deck alone five times: the machine's figure for the CI budget
    make help     # the working targets

While working, `make bench BENCH=pi CORNER=slow_hot` runs one sign-off bench at one corner,
`make lane-dev CORNER=slow_hot` runs the lane bench in a folder of its own
(`BEHAV="sampler align"` takes the named blocks from `cells/behavioural/`),
`python3 benches/lane.py --model --corner C --dir D` stops after the model bench's figures,
`make lane-pullin` starts the transistor lane at typical 4 codes early of the logic's code and shows
where its loop takes the code, `make lane-long CORNER=slow_hot` runs the lane for 800 bits and shows
where its loop turns and holds, `make ctle-pulses` checks the model's CTLE pulse against transistor
pulse decks at three codes on the three channels at typical and slow_hot and compares their rankings
of the codes, `make jtol` gives the jitter tolerance from 1 to 100 MHz with its plot,
and `make flow` runs the sign-off's flow bench alone, through the whole ASAP7 flow to the routed
layout (about 30 CPU minutes on 2 threads); `python3 benches/flow.py --placed --dir D` stops after the
clock tree and `--size-only` after the floorplan, with the logic's size. `python3 benches/logic.py --dir D` runs the logic bench. The sampler, interpolator and idle
benches run the same way (`python3 benches/sampler.py --corner C --dir D`, and `pi.py`, `idle.py`),
and `make -j6 sampler-seeds` runs the sampler bench with all 16 of its named seeds at every corner.
Each block's own bench is under `benches/blocks/` (`python3 benches/blocks/NAME.py CORNER RUNDIR`).
`make channel-spice` writes the SPICE forms of the 15 dB channel and of the family's 10 and 20 dB
channels from the model. `make plots` draws the three channels' loss and, from a sign-off run's lane folder, the eye and the CDR's
training trace.

## Sign-off

The project needs the sign-off command `signoff` on the machine (`signoff help`). `make test` runs
`signoff run signoff/lahar.toml`, which judges every row of the locked limits
(`signoff/lahar.limits.toml`, a copy of the specification's lock) at every corner. Only a last line of
SIGNOFF PASS is signed off. A run whose only failures are rows listed in `signoff/pending` ends SIGNOFF
OPEN. The pending file also lists, under keys with no colon, every part of the specification not built
yet and every project bound not met, with its best figure and reason. signoff does not judge those, so
the run of fdc0178 ended SIGNOFF PASS with them open, the CI budget among them.

One check of the layout is not run: the platform's KLayout DRC deck. On an earlier routed layout of
the logic it had not finished after 25 CPU minutes, so the sign-off's DRC of the logic is the detailed
router's own check of the platform's LEF rules (`flow.drc_errors`). The flow bench runs every step of
the flow on 2 threads on a machine of 6 cores or more and on 1 below that: `make test` runs up to
four single-threaded benches beside it, so on 8 cores 2 threads use cores that would otherwise idle,
and 2 threads also cost the route less CPU than 8 (note "flow: the detailed route's CPU hardly moves
with the flow's settings").
