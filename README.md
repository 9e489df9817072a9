# lahar

lahar is a 16 Gb/s NRZ receiver slice for the line-side ports of a network switch or retimer, on the
ASAP7 predictive 7 nm FinFET kit at 0.7 V +-5 %, 0 to 105 C. It takes the pad of a lossy backplane-class
channel (15 dB at 8 GHz) through a 50 ohm termination, a two-stage CTLE, four StrongARM samplers clocked
at half rate by a 6-bit phase interpolator, and a CMOS tree demultiplexer to 16 streams at 2 Gb/s, which
the logic (RTL, to come) takes to a 32-bit word at 500 MHz and trains. Every block of the data path is a
hand-written transistor subcircuit simulated in ngspice 45; the channel is a scikit-rf model with a
SPICE form. It is a pre-layout design: no analog layout is drawn.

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
                 -> pi_mixer B (Q, Ib) -> c2mos -> clkbuf -> CKQ, CKQb                      demux12 x8 @2 GHz
                    one 32-line code, one line a step (doc/blocks.md)                          |
 CKIb -> div2 -> 4 GHz -> div2 -> 2 GHz -> div2 -> 1 GHz -> div2 -> 500 MHz word clock     d[7:0], e[7:0]
 bias: 20 uA reference -> nbias for every tail                                             at 2 Gb/s
```

`cells/` holds one leaf block a file (`term`, `bias`, `ctle_stage`, `sampler`, `pi_mixer`, `c2mos`,
`clkbuf`, `align`, `div2`, `demux12`); `cells/rx_afe.sp` joins them. The documentation is in `doc/`.
The block contract (`doc/blocks.md`) gives the ports, levels and interpolator code, and the design of
each cell. `doc/design_review.rst` holds one table of every design review finding with its fix and
status, and `doc/bringup.md` records how the lane was first closed. `notes/` keeps each design failure
met, with its cause and fix.

## Results

From the sign-off run `signoff run signoff/lahar.toml` of 2026-12-20 (00:30 to 00:56 UTC, on the
cells and benches of commit 7ca4dac; SIGNOFF OPEN), bench and corner as named. The lane's
interpolator code comes from a placement run on the same transistor deck and its trims are mid-scale,
so `lane.trained` is 0: the logic that trains the lane is not built yet.

| Row | Figure | Limit | Result | Bench, corner |
|---|---|---|---|---|
| Channel loss at 8 GHz, pads included | channel.loss_db | 15 +-0.5 dB | 14.98 dB (model 14.99) | channel |
| Channel pulse against the inverse FFT of S21 | channel.pulse_error_pct | <= 5 % | 0.37 % | channel |
| PRBS7 at typical (first milestone) | lane.errors | 0 | 0 errors in 256 bits | lane, typical |
| PRBS7 at every corner | lane.errors | 0 | 0 in 256, 256, 248, 256 bits | lane, typical, slow_hot, slow_cold, fast_cold |
| Bits compared at the 1:8 outputs | lane.bits_checked | >= 127 | 248 to 256 | lane, every corner |
| Edge bits against the edge samplers' own decisions | lane.edge_errors | 0 | 0 | lane, every corner |
| Least setup or hold at every handoff, samplers to the RTL's 1 GHz capture | lane.handoff_margin_ps | >= 15 ps | 24.5, 21.8, 28.0, 18.0 ps | lane, typical, slow_hot, slow_cold, fast_cold |
| Eye height at the data sampler input, at the data clocks' pin crossings | lane.eye_mv | >= 40 mV (slow) | 59.8 (slow_hot), 60.0 (slow_cold); 192.8 typical, 171.8 fast_cold | lane |
| Energy per bit, termination to the 1:8 outputs | lane.energy_pj_bit | <= 1.1 pJ/bit | 0.175 pJ/bit (budget 0.83) | lane, typical |
| The lane's code and trims found by the logic | lane.trained | 1 | 0: not built yet | lane |
| Eye height with every wire load doubled (stretch) | lane.eye_mv | >= 40 mV | 68.5 (slow_hot), 108.7 (slow_cold) | lane at cwire = 0.3 fF |

Every other row (sampler offset, interpolator, relock, lock range, logic, flow, model agreement) has
no bench yet; `signoff/pending` lists each with its reason. The datasheet (`doc/datasheet.md`) gives
the handoffs one by one, energy block by block and the doubled-wire runs. Plots: `doc/plots/`
(channel loss from `python3 model/channel.py --plot`; the eyes at typical and slow_hot from
`python3 benches/lane.py --analyse` of the sign-off run's lane folders).

## Commands

On a fresh machine each of these does its own set-up (the Python packages of `requirements.txt` from the
registry) and checks for ngspice 45, the ASAP7 models under `$PDK_ROOT` and `signoff`:

    make lane     # the whole transistor lane at typical, printing its figures
    make test     # the project's sign-off: signoff run signoff/lahar.toml (CI runs this)

While working: `make lane-dev CORNER=slow_hot BEHAV="sampler align"` runs the lane with the named blocks
taken from `cells/behavioural/`; each block's own bench is under `benches/blocks/`
(`python3 benches/blocks/NAME.py CORNER RUNDIR`).

## Sign-off

The project needs the sign-off command `signoff` on the machine (`signoff help`). `make test` runs
`signoff run signoff/lahar.toml`, which judges every row of the locked limits
(`signoff/lahar.limits.toml`, a copy of the specification's lock) at every corner. Only a last line of
SIGNOFF PASS is signed off. Until then the run ends SIGNOFF OPEN, and `signoff/pending` lists every row
that is not met, with its best figure and reason, and every part of the specification not built yet.
