Design review findings
======================

This table holds the findings of lahar's design reviews: R1 to R11 from the first review, S1 to S5
from the second, L1 to L4 from the review of the first transistor lane, T1 to T3 from the trained
lane, C1 to C4 from the crossed corners, V1 to V6 from the review of the trained lane's
runs, W1 to W12 from the review of the locked lane and the logic's flow, and X1 to X4, X8 and X9
from the review of the routed sign-off. Each row gives the case that fails, the fix, the test or
run that covers it and where it stands in the repository now, where *met* means that the named run
shows the figure within its limit and *rule set* means that the built part keeps the rule while its
check is not built yet (``signoff/pending`` lists every such check).
Later reviews add their rows to the table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 24 15 16

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Status
   * - R1
     - The four samplers switch at 0, 90, 180 and 270 degrees of the 8 GHz clock. A single 4 GHz
       clock that takes all four outputs lands near some of their transitions, so bits are lost.
     - high
     - align retimes all four onto CKI before the 1:2 stage: D0 and E0 on the next CKI edge, D1 and
       E1 through a CKIb flop and then a CKI flop.
     - ``lane.handoff_margin_ps`` >= 15 ps and ``lane.edge_errors`` = 0 at every corner (lane bench)
     - Met at every corner in the sign-off run of 73515ee (least handoff 22.2 ps at fast_cold, 0 edge
       errors).
   * - R2
     - The divided clocks and the crossing from the 2 GHz outputs into the RTL's 1 GHz capture were
       not timed, so a capture edge could sit on a data transition with no check failing.
     - high
     - The lane measures every handoff, including the 2 GHz outputs against both edges of the 1 GHz
       clock as the RTL takes them. The flow takes its SDC input delays from these figures.
     - ``lane.handoff_margin_ps``; the flow's setup and hold rows
     - Lane part met at every corner and load (sign-off run of 39abbda). The flow's SDC gives ``d``
       and ``e`` 250 to 280 ps after each edge of ``clk_1g``, the lane's least hold and setup into
       the logic in the sign-off run of 9a5313a with 7 and 4.5 ps of guard (the bounds it had from
       50847eb were 0.2 ps optimistic by then, note "flow: the SDC's lane inputs from an older lane,
       with no guard"), and the lane bench fails where its handoff leaves them: 4.48 to 8.90 ps
       inside in the sign-off run of 39abbda. In that run the logic after its clock tree has 28.2 ps
       of setup (slow corner) and 20.2 ps of hold (fast corner) with a 5 % derate, and the routed
       logic 36.4 and 19.4 ps with 0 router DRC violations.
   * - R3
     - A binary interpolator code changes several lines at a carry (31 to 32) and at the wrap (63 to
       0). While they change, the mixers pass through distant codes and the sampling clocks glitch
       during a CDR step.
     - high
     - A code that changes exactly one line a step, the wrap included (block contract, The
       interpolator code).
     - Row ``pi_glitch_free`` (pi bench, every step both ways with the clocks running);
       ``tools/pi_code.py --check``
     - Met: the code changes one line a step (``tools/pi_code.py --check``), and the pi bench counts no
       missing, extra or short period at the four sampler pins over every step both ways at every corner
       (``pi.glitches`` = 0, sign-off run of 73515ee).
   * - R4
     - The bang-bang CDR's dither was estimated without the loop delay through the demultiplexer and
       the logic, so the real dither is larger than the budget.
     - medium
     - The model includes the loop delay and prints the dither.
     - Model run; rows ``lock_range`` and ``jitter_tolerance``
     - Partly, in the sign-off run of 73515ee: the model bench closes the logic's loop, with its delay
       through the deserialiser and the registered lines, around the lane model and gives ``lock_range``
       at every corner. The lane bench prints the dither and the loop delay of the loop closed on the
       transistors: 2 to 3 codes and 2.13 to 2.17 word clocks at every corner and load (V1).
       ``jitter_tolerance`` is met at every corner, 0.409 to 0.486 UIpp at 10 MHz against 0.3, with the
       tracking error of the logic's loop on the model and each data sampler's bathtub.
   * - R5
     - The horizontal timing budget counted the fixed offsets (the clocks' duty error and the offset
       between data and edge clocks) twice, so it did not give the true margin.
     - medium
     - The pi bench prints the A-to-B spacing and the duty at the sampler pins, and the model's
       bathtub takes each offset once from them.
     - pi bench; the model's bathtub
     - Partly: the pi bench prints the four spacings and the duty at the pins at each code (live, 27.04
       to 37.94 ps and 46.36 to 55.06 % with the code stepping every other period; at a steady code the
       lane bench gives 31.21 to 31.26 ps and 50.01 to 50.24 %, sign-off run of 73515ee). The model takes
       them from its own run of rx_afe at the corner. Its bathtub serves ``jitter_tolerance`` through the
       instants of the time-domain run, where the spacing, duty and INL act, so no offset is counted
       twice (sign-off run of 73515ee).
   * - R6
     - In idle the termination alone would spend the whole 0.1 mW idle budget.
     - medium (stretch row)
     - The centre tap sits on a capacitor with a leg of at least 25 kohm, and idle keeps only the
       reference diode of the bias.
     - idle bench (power block by block, wake time); row ``idle_power``
     - Met: the idle bench gives 30.6 uW in idle at typical from the long-idle operating point, of which
       the termination's leg is 16.3 uW and the 20 uA reference 14.0 uW (sign-off run of 73515ee).
   * - R7
     - The CTLE's offset, referred to the sampler input and added to the sampler's own, lies outside
       the trim range, and 6 trim bits cannot give both the range and a fine enough step.
     - high
     - A 7-bit trim in the sampler, with an LSB of 1.5 to 2.5 mV and a range of at least +-100 mV.
     - sampler bench with the CTLE in its mismatch; row ``offset_residual``
     - Met: the sampler bench draws the CTLE's and the samplers' mismatch together. Over its 16 seeds the
       trims range from 49 to 85 and the worst residual is 6.58 mV at slow_cold (``make sampler-seeds``,
       a run that predates the sampler's trim DAC, parked q and reset equalizers of 1b4b0e0 to 7e6d412),
       and over its two seeds in the sign-off run of 73515ee the worst residual is 3.62 mV. The LSB with
       no mismatch is 1.90 to 2.10 mV in that run.
   * - R8
     - Offset calibration shorted the sampler input node while the CTLE drove live data onto it.
     - high
     - ``mute`` in the first CTLE stage removes the data and keeps the common mode, with the live
       input pair still in the path (S1).
     - sampler bench (muted CTLE, four samplers, PRBS at the CTLE input); row ``offset_overrange``
       with data present
     - Met: the sampler bench reads the muted levels with PRBS7 at the pads (the lane's transmitter
       through the channel, played back there), and the logic calibrates on those levels. With data
       present the residual and the over-range case stay met, the data moves a muted level by at most
       1.64 mV and adds at most 5.22 mV peak-to-peak at the samplers' input (``sampler.mute_leak_von_mv``
       and ``mute_leak_pp_mv``, ``signoff sim`` of the sampler bench on cd4c86e at typical and
       slow_cold, nominal and doubled loads), and the same at every corner and load in the sign-off run
       of 39abbda (residual 0.76 to 1.92 mV, over-range flagged with the other three calibrated). The CTLE's block bench gives the mute's rejection, 40.5 to 48.7 dB
       over the corners and crossings (``ctle.mute.rejection_db``, doc/crossed_corners.md).
   * - R9
     - The clock mux and the time-outs ran on the clock being switched, so an absent ``clk_word``,
       or one with runts, stops the logic that should detect it.
     - high
     - The clock mux and the time-outs run on ``clk_ref``, with a glitch-free mux and a qualifier on
       ``clk_word``.
     - Logic bench cases: ``clk_word`` absent, late with runts, power-down requested early
     - Met: logic bench cases 3, 4, 5 and 14 (the watchdog) pass (sign-off run of 73515ee).
   * - R10
     - The lane's interpolator code came from the model, untied to the transistors' timing, so the
       lane could pass at a code that the logic never finds.
     - medium
     - The lane runs with the logic in the loop and prints how far its code ends from the eye centre.
     - lane bench with the logic in the loop; ``lane.code_offset``, ``lane.trained``
     - Met: the lane runs once a corner from the model's code and the logic's trims, with the logic's
       CDR in the loop through d_cosim (V1). ``lane.code_offset``, the mean code over the window less
       the model's, is -1.32 to -1.38 codes at every corner and load (sign-off run of 73515ee, after
       W2). The model first left out the samplers' own sampling instant and was 5 codes
       late (note "model: the sampling instant left out of the lane model").
   * - R11
     - The CDR's frequency integrator cannot hold its value over 10 us of idle, so the lane wakes
       with a frequency error.
     - high
     - The integrator is kept over idle and advanced on wake.
     - Row ``relock``; logic bench case with the integrator kept over idle
     - Met: the integrator is averaged over 4096 words and kept over idle (logic bench cases 9 and 10),
       and ``relock`` is 86 word clocks at typical, slow_hot and fast_cold and 91 at slow_cold (sign-off
       run of 73515ee).
   * - S1
     - With ``mute`` steering the first stage's tail into a separate dummy pair, the trims cancel the
       dummy pair's offset. On release the live pair's own offset returns (about 9.5 mV sigma at a
       CTLE gain of one), common to all four samplers, and a bench that measures the residual while
       muted does not see it.
     - high
     - ``mute`` keeps the live pair in the path. It parts the pads from the pair's gates and ties
       both gates to the input common mode, so the calibration cancels the live pair's offset.
     - sampler bench, residual measured with mute off and zero differential input
       (``offset_residual``)
     - Met: the residual, read with mute off and zero differential input after a calibration with mute
       on, is at most 3.62 mV over the two seeds of the sign-off run of 73515ee and 6.58 mV over 16 seeds
       (``make sampler-seeds``) against 12 mV. The CTLE's own offset reached 18 mV at its output (seed
       113 at typical) and the trims took it out with the samplers' own. That 16-seed run predates the
       sampler's trim DAC, parked q and reset equalizers of 1b4b0e0 to 7e6d412.
   * - S2
     - In the first retiming, the CKI edge that put out D0, E0 and D1 of one 8 GHz cycle put out the
       E1 of the cycle before. Logic written to the order D0, E0, D1, E1 then pairs each E1 with the wrong
       data bits, and on 0011 data with every transition at E1 its votes reverse.
     - high
     - The order is stated where it is made (align in the block contract) and where the 1:8 outputs
       leave the analog (``cells/rx_afe.sp``). Since align takes D1 and E1 through CKIb, each group
       is D1, E1, D0, E0 in time and ``e[j]`` is the edge just after data bit ``d[j]``.
     - lane bench, edge stream rebuilt in that order against the edge samplers' own decisions
       (``lane.edge_errors``); logic bench, 0011 cases in both alignments
     - Met: ``lane.edge_errors`` is 0 at every corner and logic bench case 6 moves the code the right way
       in both alignments, early and late (sign-off run of 73515ee).
   * - S3
     - A checker that predicts each bit from two earlier received bits predicts 0 from zeros. A dead
       lane (muted CTLE, stuck samplers, or a demultiplexer still holding zeros after a wake) then
       counts as error-free in the sequencer's CHECK state and in the relock count.
     - high
     - The checker counts every all-zero 32-bit word as an error (neither PRBS7 nor PRBS31 holds
       one), and the relock bench compares the received words with the bits sent.
     - logic bench, dead all-zero lane; relock bench
     - Met: logic bench case 7, and the model bench's relock compares the words with the bits sent
       (sign-off run of 73515ee). A planted fault that drops the rule is caught by the logic bench.
   * - S4
     - At most 400 bits are 12.5 word clocks, six CDR steps or 11.7 ps. A reversed vote or a reversed
       interpolator moves the code away from lock by less than half the eye, so a wrong loop passes.
     - medium
     - With the logic in the loop the lane ran twice, starting 4 codes early and 4 codes late, and
       ``lane.trained`` was 1 only if the code moved towards lock in both runs. Since V1 the lane runs
       once from the logic's own code with its loop closed, and ``make lane-pullin`` starts it 4 codes
       early outside CI.
     - lane bench with the logic in the loop (``lane.trained``); ``make lane-pullin``
     - Met in the sign-off run of 8caa3ed (both runs moved toward lock at every corner), a run that
       predates the lane's single run a corner of 25b2168 and the CDR's changes up to 8c2c46e. Under V1
       the sign-off run of 73515ee shows the loop holding its code, not the direction of a pull-in, which
       the logic bench's 0011 cases show in that run and the pull-in run of V1 showed before the CDR's
       changes.
   * - S5
     - At 0 ppm with a common source the two word clocks keep a fixed phase. If their edges coincide
       within the jitter, a ``clk_ref`` cycle holds 0, 1 or 2 ``clk_word`` edges at random, sixteen
       good cycles in a row are rare, and a sound clock times out on every exit.
     - high
     - The qualifier counts ``clk_word`` edges over the whole window of 16 ``clk_ref`` cycles and
       accepts 15 to 17.
     - logic bench, qualifier with coincident edges
     - Met: logic bench case 8 (sign-off run of 73515ee).
   * - L1
     - The four 8 GHz phases are unevenly spaced at the sampler pins. At slow_hot (lane bench,
       placement run at code 0) I to Q is 27.1 ps, Q to Ib 35.4 ps, Ib to Qb 26.9 ps and Qb to I
       35.3 ps against 31.25 ps, and at typical the spacings are 28.4 and 34.0 ps. CKI and CKIb also
       drive align and the first divider, while CKQ and CKQb drive a sampler only. A bang-bang loop
       that locks the edge samplers to the crossings leaves the data samplers 3 to 4 ps off centre.
     - high
     - Equal loads on the four fastest clock branches, with each spacing within 1 ps of 31.25 ps at
       every corner.
     - lane bench, printing the four spacings at every corner
     - Met: a dummy of align's and the first divider's clock pins (clkdummy) on CKQ and CKQb; spacings
       31.21 to 31.26 ps at every corner (sign-off run of 73515ee).
   * - L2
     - The 8 GHz clocks never reach the rails at the sampler pins (0.063 to 0.521 V on 0.665 V at
       slow_hot, 0.054 to 0.583 V on 0.70 V at typical), and the duty follows (35.8 to 38.0 % at
       slow_hot, 41 to 42.5 % at typical). align and the first divider take CKI and CKIb as
       complementary clocks, which they are not.
     - high
     - Buffers sized to the real loads, giving rail-to-rail clocks at the pins with the duty held at
       50 +-1 %.
     - lane bench, printing swing and duty at the sampler pins
     - Met: buffers of 16 nmos and 22 pmos fins; the pins swing rail to rail (each pin's mean low at most
       3.2 mV and its mean high above the supply, by the least at slow_hot with 0.6715 V on 0.665 V) with
       duty 50.01 to 50.24 % at every corner (sign-off run of 73515ee).
   * - L3
     - With every wire load doubled (cwire 0.3 fF) the lane loses 9 bits in 248 at slow_hot (7 edge
       errors) and 4 in 256 at slow_cold, while every sampler decision is right. The hold from align
       into the 4 GHz stage falls from 21.8 to 10.7 ps.
     - medium (stretch rows, layout risk)
     - The clock repair of L1 and L2, which holds the align to 4 GHz hold at 29.8 ps with doubled
       loads. The bench counts the 1:8 outputs from the first counted sampler decision.
     - lane bench at cwire = 0.3 fF, slow_hot and slow_cold (stretch rows)
     - Met: with doubled loads 0 errors at slow_hot and slow_cold, least handoff 27.1 ps (sign-off run of
       73515ee). The one bit that the sign-off run of 788f831 still counted wrong at slow_cold was not a
       retiming fault: it was the D1 sampler's first decision after the 8 GHz clocks started at 3.95 ns,
       which the count at the outputs took in through the tree's latency (note "lane: the bit lost with
       doubled wire loads at slow_cold was decided before the count began").
   * - L4
     - The lane costs about 4 CPU-seconds a simulated bit, and a CI run from a clean clone took
       36.5 minutes on 8 cores. With two trained runs a corner the sign-off run would exceed CI's
       budget.
     - high (CI)
     - Fewer devices in the loop at equal behaviour (one latch bank for both interpolators), no
       placement run once the model gives the start code, and ngspice's default solver in the
       co-simulated deck, so that the whole sign-off run fits in 200 CPU-minutes.
     - CPU time of the whole sign-off run (``signoff run signoff/lahar.toml``)
     - Missed from the sampler, pi and idle benches on (206.4 and 242.7 CPU minutes for the runs of
       73a4af6 and 8814ee8, 302.5 for 4be8b22); met again under V6, 191.6 CPU minutes for the run of
       50847eb. Not met in the sign-off run of 73515ee, which routes the logic: 145.1 CPU minutes, 354.5
       reference minutes against 200 (row V6).
   * - T1
     - The link model placed each sampler's decision at its clock pin's crossing, while a StrongARM
       decides about 10 ps later at typical. The logic's code on the model was then 5 codes late of
       the transistors' lock, and both transistor runs moved the code the same way.
     - high
     - A block run measures the sampler's own instant against its clock pin (aperture run), and the
       model adds it to every sampler.
     - lane bench, ``lane.code_offset`` and ``lane.trained``
     - Met: ``lane.code_offset`` was 0.5 codes at every corner in the sign-off run of 8caa3ed. With
       the loop closed through the transistors (V1) it is -1.32 to -1.38 codes at every corner (sign-off
       run of 73515ee), within the 2-code hold, and the eye at the samplers'
       instants agrees with the model within 8.3 %.
   * - T2
     - Once the 8 GHz pins swung rail to rail, the samplers' faster clock to output left 14.85 ps of
       hold into align at fast_cold (lane bench with the logic's CDR), under the 15 ps limit.
     - high
     - Two minimum inverters in front of each align flop (about 7 ps at fast_cold).
     - ``lane.handoff_margin_ps`` at fast_cold; align bench
     - Met: the least hold into align at fast_cold is 22.2 ps (sign-off run of 73515ee).
   * - C1
     - At the crossing of fast devices with 105 C and a 0.665 V supply (fast_hot_low), the sampler's
       held decision glitches by 67.6 to 75.7 mV against the sampler bench's 10 % of vdd (66.5 mV);
       the decisions stay right.
     - medium
     - None yet. align takes the decision on the next clock edge, so the glitch bears on its hold
       window; the sampler's SR latch is where a fix would go.
     - sampler block bench at fast_hot_low (doc/crossed_corners.md)
     - Listed miss, not mended (``signoff/pending``). Rerun on the cells of 6b78497 (sampler block bench
       at fast_hot_low, crossed-corner run): 64.2, 67.6 and 71.3 mV at input CM 0.45, 0.50 and 0.55 V,
       over 66.5 mV at the upper two, with 0 decision errors.
   * - C2
     - At fast_hot_low a powered-down sampler draws 1.08 uA against its bench's 1 uA.
     - low
     - None: four samplers draw about 3.3 uW in idle at fast_hot_low, a small share of the idle power
       row's 0.1 mW.
       The idle bench will count it.
     - sampler block bench at fast_hot_low
     - Listed miss, not mended (``signoff/pending``). Rerun on the cells of 6b78497 (sampler block bench
       at fast_hot_low, crossed-corner run): 1.23 uA with the clock stopped low or high.
   * - C3
     - The sampler's input-referred noise is 1.046 mV at fast_hot_low and 1.011 mV at slow_fast_rc
       (slow devices at 105 C with passives at 0.85) against its bench's 1 mV.
     - low
     - None yet. The link model takes the sampler's noise from its own block run at each corner,
       so the eye estimates carry it.
     - sampler block bench at fast_hot_low and slow_fast_rc
     - The fast_hot_low part is a listed miss, not mended (``signoff/pending``), and the slow_fast_rc
       part is met. Rerun on the cells of 6b78497 (sampler block bench, crossed-corner runs): 1.020 mV at
       fast_hot_low and 0.987 mV at slow_fast_rc.
   * - C4
     - After the supply ramp the 8 GHz clocks at the sampler pins start only at 3.68 ns at slow_cold
       (3.95 ns with doubled wire loads), their first periods 117 to 123 ps, from the c2mos's slow
       start. With doubled loads the D1 sampler's first decision after that start was wrong.
     - medium
     - The lane deck keeps the analog groups on a steady supply, ramps only the groups with latches,
       and starts the bench's I/Q clocks from their common mode. The idle bench measures the wake of
       the interpolators and c2mos from ``pd`` against the sequencer's time-out.
     - lane bench waveforms; idle bench
     - Met: every 8 GHz period at the pins is within 2 ps of 125 ps from 1.2 to 2.7 ns on at every corner
       and load, and the lane counts from 3 ns (sign-off run of 73a4af6, a run that predates the cells'
       later changes of 25b2168 to 7e6d412). After idle the four pins are clean 2.94 ns after ``pd``
       falls at typical (sign-off run of 73515ee) and 4.08 ns at slow_cold (idle bench, working run at
       edb0d39, which predates V3's idle state of 61a9d43 and 99fd684), against WAKE_TIME's 40 ns.
   * - T3
     - The model's interpolator phase a code comes from a sweep that steps the code once a period.
       The pi bench found that the first crossing after a code change lies up to 5.5 degrees off the
       settled phase at the mixer (typical), and a one-period sweep at the pins read an INL of 5.8
       degrees and a DNL of 6.1 degrees where two periods a code read 4.4 and 2.1.
     - medium
     - The model's sweep holds each code two periods, as the pi bench does, once the sign-off run has
       the CPU for it (about 70 CPU-s more a corner set, 14 sets a run).
     - model bench against the pi bench's static phases; ``lane.code_offset``
     - Open. With the loop closed through the transistors (V1) and the accumulator's rounding mended
       (W2), ``lane.code_offset`` is -1.32 to -1.38 codes at every corner and load (sign-off run of
       73515ee); part of it may be this error (note "pi: one period a code did not give the static
       phase").
   * - V1
     - Each lane run simulated 200 bits with tracking from 3 ns, and the CDR's first step came at
       about 11.7 ns, so every run took exactly one step and almost every counted bit was decided at
       the bench's start code, 4 codes off the model's. ``lane.trained`` was the sign of one vote and
       ``lane.code_offset`` was 0.0 by construction. The edge samplers never sat on the data
       crossings, so E0 and E1 into align were never timed in lock.
     - high
     - One run a corner from the code and trims that the logic found on the model, the CDR tracking
       from the first valid word, and every figure counted in a window from the loop's first update
       that holds at least 127 bits and three updates. ``trained`` is 1 only when the loop stays
       within 2 codes of its mean there with no error, and ``code_offset`` is the window's mean code
       less the model's. The closed loop showed two more faults, both mended: d_cosim's default 1 ns
       output delay made the logic's lines miss the latches' open phase (note "lane: the co-simulated
       logic's lines a nanosecond late"), and one slow E0 decision at slow_hot left 14.0 ps of setup
       into align through its hold inverters, which the edge flops no longer have (align in the block
       contract).
     - lane bench (``cdr_updates``, ``code_low``, ``code_high``, ``code_offset``, ``loop_delay_ps``,
       ``trained``); ``make lane-pullin`` outside CI
     - Met at every corner and with doubled loads in the sign-off run of 50847eb: 148 or 149 bits and
       three updates in each window, no error and no edge error, codes held within 2 to 3 of each other
       (49 to 52, 10 to 13, 9 to 12, 58 to 60 at typical, slow_hot, slow_cold, fast_cold),
       ``code_offset`` -2.00, -2.00, -2.00 and +1.32 codes, loop delay 2.13 to 2.17 word clocks against
       the budget's 3, least handoff 21.7 ps (fast_cold) and 46.6 ps of setup from E0 into align at
       slow_hot, ``trained`` 1 in all six runs. ``make lane-pullin`` (typical, 4 codes early, commit
       50847eb) stepped the code up at each of its five updates, 48 to 53, with no error in 308 bits, a
       run that predates the sampler's changes of 1b4b0e0 to 7e6d412 and the CDR's of 5808778 and
       8c2c46e. Met again in the sign-off run of 73515ee, on the cells of V3 to V5 and the CDR after W2:
       no error in any window, codes held 50 to 52, 10 to 12, 9 to 12, 56 to 59 and 4 to 6 at both slow
       corners with doubled loads, ``code_offset`` -1.32 to -1.38 codes in the six runs, loop delay 2.13
       to 2.17 word clocks, least handoff 22.2 ps (fast_cold).
   * - V2
     - The eye was read at each data clock pin's crossing, 7 to 13 ps before the samplers decide
       (their aperture), and in the run that started 4 codes early, so the eye rows were read 15 to
       21 ps off the decision point (69.6 mV at slow_hot where the model gave 169.1 mV at its own
       instant). The doubled-load eye came from a run at another code, so the two eyes compared two
       instants.
     - medium
     - The eye is read at the pin crossing plus the aperture that the model's block run measures at
       the corner (``eye_after_pin_ps``), over the window of V1, with the model at the same instants.
       Nominal and doubled loads are read the same way at their own trained code.
     - lane bench, ``lane.eye_mv`` and ``lane.eye_error_pct`` at every corner and load
     - Met in the sign-off run of 50847eb: 160.3 and 207.8 mV at slow_hot and slow_cold, 157.5 and 208.5
       mV with doubled loads, read 11.7, 13.3, 11.2 and 12.8 ps after the pins; the model agrees within
       1.9 to 8.2 % at every corner and load. Met in the sign-off run of 73515ee: 163.1 and 206.8 mV,
       162.8 and 210.0 mV with doubled loads, read 13.7, 13.3, 14.2 and 13.8 ps after the pins; the model
       within 2.8 to 8.3 %.
   * - V3
     - In idle the c2mos parks both outputs low, so CKI = CKIb = 0 reach the first div2 with
       ``rstb`` low, and its slave node ``sb`` has no path to either rail. An operating point of div2
       alone at typical put ``sb`` at 0.428 V, drawing 4.17 uA, and parked the next divider the same
       way. The idle bench stopped 4 ns into idle, so its 0.035 mW bounded only that instant, and
       no wake from a long idle was simulated.
     - medium
     - ``rstb`` forces ``sb`` low in div2 (an inverter and a 1-fin pull-down), so q = 0 and qb = 1
       park the later dividers with complementary clocks (note "div2: the slave node floated in
       idle"); the running divider's ck->q moved by 0.2 ps. The whole lane's operating point then
       showed the samplers' SR latch on its keepers' midpoint (``q`` = ``qb`` = 0.347 V), mended by a
       1-fin pull-down on ``q`` in pd (note "sampler: q and qb on the keepers' midpoint in idle"). The
       idle bench takes the idle state from the lane's operating point with ``pd`` held and the
       reference on, counts the logic and clock nodes (every net that drives a gate, less a listed
       set of analog nets with reasons) between 10 and 90 % of vdd at the four corners, reads the
       power there and simulates the wake from it.
     - idle bench: ``floating_nodes`` at the four corners, ``power_mw``, the wake times against
       the sequencer's time-outs
     - Met in the sign-off run of 10c2348: ``floating_nodes`` 0 at typical, slow_hot, slow_cold and
       fast_cold; idle power 0.0306 mW at typical from the long-idle operating point (the CTLE's
       share fell from 3.95 to 0.02 uW and the c2mos's from 0.53 to 0.006 uW once the bias had
       fallen to 0 V); from that state nbias, the CTLE and the clocks wake in 3.38, 2.88 and 2.94 ns
       against WAKE_TIME's 40 ns, and the dividers give good edges 0.21 ns after ``rstb`` against
       the first qualifier window's 32 ns. ``rstb`` rises 5 ns after ``pd`` falls, not after the
       sequencer's 40 ns, to keep the transient short, and the bench fails unless every analog block
       has woken by then.
   * - V4
     - The samplers' trim legs were binary-weighted ideal resistors of 10.5 Mohm down to 164 kohm,
       about 63 Mohm a sampler, which cannot be drawn, and whose own capacitance would settle the
       low bits in 0.1 to 0.5 us against the calibration's 32 ns wait.
     - high
     - Each side is an R-2R ladder (R = 82 kohm, largest resistor 164 kohm) from the bit inverters,
       each bit behind its own pd header, into the old shunts, so the LSB, the mid level and the
       15 kohm at ``tp`` and ``tn`` stay. Each resistor's own capacitance is in the cell (a 500
       ohm/sq film 0.2 um wide, 0.04 fF a kohm, half at either end). Note "sampler: trim DAC
       resistors that could not be drawn".
     - ``benches/blocks/trim_dac.py`` at the four corners (every code, the settling after the
       worst steps); sampler bench ``lsb_mv``, ``residual_mv``; the lane
     - Met. ``trim_dac.py`` on the DAC of 1b4b0e0 (a run that predates the sampler's parked q and reset
       equalizers of 99fd684 and 7e6d412, which leave the DAC as it is): LSB 1.898 to 2.104 mV, range at
       least -121.4 to +119.6 mV, worst step 0.13 LSB from one LSB (fast_cold), and every step settled
       within half an LSB in at most 23.74 ns at slow_hot and slow_cold (17.98 at typical, 13.01 at
       fast_cold), against the 32 ns wait; no resistor above 164 kohm in any transistor cell, which
       ``tools/check_cells.py`` now checks against 200 kohm. In the sign-off run of 73515ee the sampler
       bench gave an LSB of 1.898 to 2.104 mV and residuals of 1.59 to 3.62 mV at every corner and load,
       and the lane ran with no error at every corner.
   * - V5
     - The over-range case was 500 mV at the CTLE input with mute off. The product calibrates only
       with mute on, and the fault it must survive is an offset inside the slice beyond the trim
       range, which was never simulated.
     - medium
     - The sampler bench shifts D0's input device (``Nin_p``) by 1.5 times the DAC's step at code 0
       at the corner, by an ``alter`` of its ``delvtrand`` that the bench checks in the log, and
       calibrates with mute on: thresholds with the shift, the logic's calibration in d_cosim, and
       the other three samplers' residuals on the transistors at the trims found. The CTLE-input
       case was dropped. On the way the over-range sampler's kickback was seen to move the others'
       muted levels by up to 15 mV (note "sampler: an over-range sampler moves the other samplers' zero"),
       and the samplers' memory of their last decision at slow_hot, 3 to 6 mV of hysteresis, was
       found and removed by reset equalizers (note "sampler: the threshold depends on the ramp's
       direction at slow_hot").
     - sampler bench ``overrange_flagged`` and ``overrange_others_calibrated`` at every corner and
       with doubled loads
     - Met in the sign-off run of 73515ee: ``overrange_flagged`` 1 and ``overrange_others_calibrated`` 3
       at every corner and with doubled loads; D0 railed at trim 0 and timed out with the over-range
       flag, the others crossed with residuals within 2.4 mV.
   * - V6
     - A clean-clone ``.ci/run`` of 4be8b22 took 87.3 wall minutes and 302.5 CPU minutes on 8 cores,
       against CI's 120 minutes on a machine that may have 2 cores, with the flow and the jitter
       tolerance still to come. The lane's transistor runs were most of it, the faults next.
     - high (CI)
     - The bench clocks, the transmitter and the pi bench's lines became B sources of time, the same
       waveforms with no breakpoints (ngspice restarted its step small at each of the I/Q clocks'
       eight corners a period), which cut the steps by about 40 % at equal accuracy (note "bench
       clocks: breakpoints at every corner of the I/Q pwl"). demux12 went from 54 to 44 devices at
       every margin (note "demux12: a weak keeper does not write at one fin"), and align lost the
       edge path's 8 hold devices, so the lane deck has 1618 devices in place of 1746. One lane run a
       corner in place of two. The faults stay on the pi bench (2 corners) and the model bench, both
       now cheaper.
     - CPU and wall minutes of ``.ci/run`` (printed at its end)
     - Met before the flow: ``.ci/run`` from a clean clone of 50847eb took 53.6 wall minutes and 191.6
       CPU minutes on 8 cores, four benches at once, with SIGNOFF OPEN (only the flow rows open) and all
       three faults caught; a run of b247012 with other simulations on the machine took 56.0 and 190.4.
       With the flow and the jitter tolerance, not met by 1.4 CPU minutes: ``.ci/run`` from a clean clone
       of 0812e62 took 58.9 wall minutes and 201.4 CPU minutes. Its flow bench stopped after the clock
       tree on one thread (5.8 CPU minutes; the route would take about 73 more, note "flow: the detailed
       route alone would take a third of the sign-off run's CPU"), and fast_cold's lane run started at
       its 2 ps step (21.3 CPU minutes in place of 30.0, same figures, note "lane: fast_cold stalls at a
       3 ps step where the logic's first line change lands"). The six lane runs were 92.1 CPU minutes of
       it and the pi bench's six 31.5. Met again, at the edge, once the model's block runs at a corner
       and the RTL's Verilator build were made once a run and shared between the lane and model benches
       (the model bench from 14.8 to 2.6 CPU minutes): ``.ci/run`` from a clean clone of 10c2348, with V3
       to V5 built, took 60.0 wall minutes and 199.8 CPU minutes. The new trim DAC and the samplers'
       equalizers made decks with samplers dearer (the pulse deck took 32.4 CPU-s against 28.7 at the
       same iterations), so the six lane runs took 98.2 CPU minutes. Not met in the sign-off run of
       73515ee, which routes the logic and shares no results (W1): ``.ci/run`` from a clean clone took
       41.2 wall minutes and 145.1 CPU minutes on 8 cores, 354.5 reference minutes against 200 (the pulse
       deck took 13.26 CPU-s there against 32.4 on the reference machine), of which the six lane runs
       were 52.5 CPU minutes, the flow 30.5 and the pi bench's six 20.1 (pending row ``ci-budget``).

   * - W1
     - ``benches/run_cache.py`` kept the model's block runs and the RTL's Verilator build in
       build/cache under a lock, so the second of the model and lane benches at a corner copied the
       first one's parameters and never ran its own block decks, and the entries outlived the run.
     - high (rules)
     - No cache: each model and lane bench makes its own block runs and builds the RTL in its own
       folder, every run; the logic on the model runs in Icarus, which gave the same findings as
       Verilator (the model bench's four tests at typical, the same JSON) for 1 CPU-s of build in
       place of 29.
     - every model and lane folder of the sign-off run holds its own block decks, ``model_params.json``
       and ``logic_build``
     - Met in the sign-off run of 73515ee: the four model benches took 1.8 to 2.2 CPU minutes each
       (0.2 to 0.3 with the cache), with the same figures as the lane benches' own block runs at
       their corners.
   * - W2
     - The CDR reset and loaded its phase accumulator to 0, so an integrator of -1 borrowed at once
       and stepped the code down on the next word, while +1 carried only after 65,536 words. Every
       lane run took a step at 12.8 ns that no vote made, and the loop's mean code sat 2.00 codes
       below the model's at every corner.
     - medium
     - The accumulator is reset and loaded to half a code, so a carry rounds to nearest for either
       sign (``rtl/cdr.sv``).
     - logic bench case 15; the lane's ``code_offset`` at every corner
     - Met: case 15's first carries came 32,769 and 32,770 words after loads of +1 and -1, and
       equal for +-7, +-300 and +-13,107. In the sign-off run of 73515ee no lane step came without a
       vote, and ``code_offset`` was -1.32 to -1.38 codes at every corner and load (-2.00 before);
       what is left is the first two votes stepping down from the model's code (row T3).
   * - W3
     - SWITCH_TIMEOUT took any value from 1, but QUIESCE waits a fixed 24 cycles and failed once the
       timer reached the time-out, so a value of 16 made every idle entry and disable from RUN end
       in FAILED.
     - high
     - Every time-out register refuses a value below the fixed wait that it bounds (QUALIFY 64,
       SWITCH 16, CAL 512, ACQUIRE 512, CHECK 64), QUIESCE counts its time-out after its 24 cycles,
       and each register is as wide as its largest value needs.
     - logic bench case 16 (the least values through bring-up, idle, exit and a disable); case 11
       (one below each least value refused)
     - Met in the sign-off run of 73515ee: case 16 reached RUN, IDLE, RUN and OFF with no flag and
       never FAILED.
   * - W4
     - The calibration waited 16 words after a trim change, but the trims' register adds a word and
       the first counted word holds decisions three words older than its read, so the oldest counted
       decision came 26 ns after the pins changed, against the DAC's 23.7 ns settling at slow_hot.
       The logic bench applied trims at once, so it could not see a short wait.
     - medium
     - CAL_SETTLE counts from the trims at the pins to the oldest decision counted (the calibration
       adds the three words of latency), 32 ns at reset. The logic bench's stub settles each trim
       with the DAC's 4.2 ns time constant at slow_hot (``trim_dac.tau_ns``), and the trim DAC's
       block bench compares its settling with that wait.
     - logic bench case 17; ``benches/blocks/trim_dac.py``
     - Met in the sign-off run of 73515ee: case 17 measured a least wait of 32.0 ns from the pins and
       residuals within 1 LSB; with CAL_SETTLE 1 (2 ns) the stub's DAC gave other trims and an ideal
       DAC the same ones. ``trim_dac.py`` at slow_hot, on the cells of d817944 (today's): 23.74 ns to
       half an LSB, 4.20 ns time constant.
   * - W5
     - At slow_cold, seed 41, step A's first decision fell on the CTLE's overshoot after the jump to
       the ramp's start, so D0 read 0 at -61.7 mV and 1 at -28.4 mV and ``threshold()`` took the
       midpoint, -45.05 mV; the logic trimmed D0 to 41 and the residual ramp never crossed.
     - medium
     - Every ramp holds its start level one period before its first counted decision (the CTLE is
       within 1.0 mV of the level by then); ``threshold()`` refuses a last 0 and first 1 more than two
       steps apart, and the bench fails with the gap. Step C's ramp has at least 2 mV a decision,
       because the samplers' kickback on the shared node left gaps of 2.4 to 2.6 steps at 1 mV.
     - unit tests of ``threshold()``; ``make sampler-seeds``
     - Met on c060ab9: seed 41 at slow_cold reads -26.99 mV at trim 64 and trims D0 to 52; all 16
       seeds were read at every corner and at both slow corners with doubled loads, worst residual
       5.85 mV (slow_cold). The sign-off bench at typical read 4.126 mV against 3.622 before, because
       step C reads to about 1 mV. That run predates the CTLE of W7.
   * - W6
     - The pi bench and the model's sweep held the mixers' latch bank transparent with an ideal
       source on ``ckc`` and the sweep drove the code lines from sources with no series resistance.
     - medium
     - Each code line moves where the lane's logic moves it, 100 ps after the word clock falls,
       through 1 kohm (the kit's BUFx4) and its wire load, and a clkbuf brings a latch clock timed to
       that edge to the latch bank. The phase of the word clock comes from the clock section with
       its whole divider chain (``benches/blocks/word_clock.py``) as a table, which the lane bench
       checks against its own word clock at every corner and load. The pi bench's first divider
       carries its lane loads. The sweep dropped two samplers behind the buffers that its reading
       does not see (note "pi code path").
     - pi bench, model bench, lane bench (``word_fall_error_ps``)
     - Built in 5063219 and d01a01b. Pi rows met at every corner and load on 5063219 (INL 2.25 to
       6.33 deg); the lane's phase check within 0.38 to 2.87 ps of the table at typical, slow_hot and
       fast_cold with both loads on d01a01b, and 0.37 to 2.45 ps at every corner and load in the sign-off
       run of 39abbda, where every pi row is met. The sweep's INL rose at the slow corners until the
       sweep held each code two periods (row X7; 1.96 to 5.20 deg in the sign-off run of fdc0178).
   * - W7
     - The CTLE's CM amplifier was built of 2-fin devices, about 40 mV sigma of offset; with mismatch
       on, 3 to 8 of the 32 stage outputs of the 16 named seeds left 0.45 to 0.55 V at each corner.
     - medium
     - Pair and mirror of 96 rvt fins (5.9 mV sigma with the mirror), the reference header of 24 fins,
       Ccm 5 fF; ``ctle_ac.py --seeds 16`` prints each seed's output CM of both stages and fails on one
       outside the window.
     - ``benches/blocks/ctle_ac.py --seeds 16`` at every corner
     - Met on ca7ae22: every seed's CM inside the window at every corner (0.4543 V lowest, slow_hot,
       0.5321 V highest, fast_cold); gain, peaking, power and noise within the block's limits.
   * - W8
     - In idle every trim DAC header is off and the trim nodes fall to 0 V, so after a wake the
       samplers decided on partly settled trims, and neither the idle bench nor the model saw it.
     - medium
     - The idle bench runs the four samplers' trim DACs from their idle state at every corner (trims 0,
       127, 64, 32) and prints ``trim_settle_ns``; the model bench measures the same in its own block
       runs, and its relock applies each sampler's partly settled trim (D0 given 63.5 LSB of offset so
       that it trims far from mid-scale).
     - idle bench ``trim_settle_ns``; model ``relock_word_clocks``
     - Met on 89b2414: 20.47 ns at typical, 27.20 ns at slow_hot (worst), inside the sequencer's
       40 ns wake wait; relock 86 at typical and 87 at slow_cold.
   * - W9
     - The plan budgeted 3 word clocks from sampling to code and 4 codes of dither, but the lane's
       2.1 word clocks were counted from a vote's newest decision, and the logic bench's 200 ppm case
       showed -3.7 to +3.7 codes.
     - low
     - The plan carries 3.5 word clocks and 5 codes; the lane prints the delay from each vote's
       oldest decision too, and the model bench the dither at +-200 ppm.
     - lane ``loop_delay_oldest_words``, ``code_dither``; model ``model_dither_codes``; logic case 12
     - Measured in the sign-off run of 73515ee: 4.12 to 4.17 word clocks from the oldest decision
       (2.13 to 2.17 from the newest), so D = 2 and the limit cycle is 5 codes; the transistors held 2
       to 3 codes over three updates; on the model at +-200 ppm the code spread 7.4 to 7.8 codes about
       its trend, and the logic bench's stub -3.7 to +3.7, above the budget's 5 codes by the noise and
       jitter that the budget leaves out (datasheet, "How the lane is trained").
   * - W10
     - The reset test checked only for unknown outputs, cases 3, 7 and 14 recorded their time-outs
       without asserting them, and case 6 passed at half the proportional gain.
     - medium
     - The reset test asserts every output's and every register's reset value; cases 3, 7 and 14
       assert their time-outs within 4 to 6 cycles; case 6 asserts the slew within 25 % of 0.5 code
       a word.
     - logic bench, every case
     - Met: 18 of 18 cases, the reset test among them, pass in the sign-off run of 73515ee.
   * - W11
     - After the flow's synthesis and tie repair the logic was 9,254 cells with 1,249 flops, every
       one the kit's set-and-reset flop with a tie, most of them in two copies of every register and
       status bit across the clock domains, and its detailed route cost about 63 reference minutes.
     - high (CI)
     - Reads and writes of the registers kept on clk_logic cross one at a time through
       ``reg_bridge``; each domain keeps only the configuration that it uses; the deserialiser's
       data, the checker's history and the CDR's vote state carry no reset; time-outs and counters
       are as wide as their range; the average's shift is a five-way select; one down-counter serves
       every wait of the sequencer.
     - flow bench ``synth_cells``, ``synth_flops``, ``cells_after_ties``; ``make flow``
     - Cells met: 6,133 cells and 853 flops after synthesis, 6,650 after tie repair (sign-off run of
       73515ee). The sign-off run routes the logic: 0 violations, 36.4 ps of setup slack (slow) and
       19.4 ps of hold slack (fast) on the routed layout's extracted parasitics. Route not met: 23.6
       CPU minutes on 2 threads in that run, 57.7 reference minutes against 35 (note "flow: the
       detailed route's CPU hardly moves with the flow's settings"; pending row ``flow-route-cpu``).
       CI budget not met: the run was over its 200 reference minutes (pending row ``ci-budget``).
   * - W12
     - The specification asks for a fault in the layout where there is one; the logic's routed
       layout is one, and no fault or pending row stood for it. The datasheet's interpolator table
       carried the clock pins' rows under its headers, and review statuses quoted runs made before
       their block changed.
     - medium
     - ``tests/faults/flow_clk_1g_period.patch`` writes clk_1g's period in the SDC as 500 ps, the
       1:8 outputs' bit, for 1000 ps: the lane inputs then miss the other edge's setup, which no
       repair mends, and ``flow_setup`` fails. The flow bench does not route a design whose placed
       timing already fails, so the fault stops after the clock tree. The interpolator table holds
       the pi bench's own figures, and every status names a run made after its block's last change
       or says that it predates it.
     - faults, ``flow_setup``; the datasheet's interpolator table from the sign-off run
     - Met in the sign-off run of 73515ee: the fault gave -26.1 ps of setup slack after the clock
       tree, caught by ``flow_setup``, in 3.5 CPU minutes; the interpolator table is that run's pi
       bench; the statuses of rows W1 to W4 and W9 to W12 name that run.
   * - X1
     - In RUN at +200 ppm a write of CDR_GAINS moved the average's shift from 14 to 10 at a block
       count of 4,999. The block ended only on ``block_count == block_last``, so it ran on to 16,383,
       wrapped and ended at 1,023: 12,408 words summed and divided by 1,024. AVERAGE read -33,987 for a
       block, and an idle entered then walked the code about 3,600 codes the wrong way in 10 us.
     - high
     - A write of CDR_GAINS restarts the block (AVERAGE keeps its value until the new block ends), a
       block ends on ``>=``, and the mean is held within +-1 code a word (``rtl/cdr.sv``).
     - logic bench case 18 (shifts 14, 10, 13, 11, 12 written mid-block at +200 ppm, the lower ones
       past the new block's end, then a 10 us idle)
     - Met in the sign-off run of 64a5476 (the logic bench's figures the same as in its run on f3ed436): every average within 0.01 % of the mean of its block's
       integrator, the idle advance 1,024 steps against 1,024.0, first error-free word after 91.9
       word clocks. On f3ed436 with the restart taken out the case failed (averages 388 % and 95 % off).
   * - X2
     - With CONTROL = enable | trim override, SWITCH still went to OFFSET_CAL while the pins carried
       the TRIM registers, so the calibration saw fixed decisions, railed at 0 and 127 and ended in
       FAILED with the time-out and over-range flags on a healthy lane.
     - medium
     - Trim override skips the calibration as the bypass does, and a calibration that is running
       keeps the pins until it ends (``rtl/sequencer.sv``, ``rtl/lahar_logic.sv``); doc/logic.md
       says so.
     - logic bench case 19
     - Met in the sign-off run of 64a5476 (the logic bench's figures the same as in its run on f3ed436): RUN with no flag, no OFFSET_CAL, calibration not
       reported, the pins at the TRIM registers throughout. On f3ed436 with the skip taken out the case failed: the calibration ran, reported done and moved the pins off the TRIM registers.
   * - X3
     - With CONTROL = enable | code override, ``hold`` cleared the CDR's settled indication every
       clock, so CDR_ACQUIRE waited out its time-out and the sequence ended in FAILED with the acquire
       flag.
     - medium
     - With the code overridden the acquisition is skipped (SWITCH or OFFSET_CAL to CHECK, and
       CDR_ACQUIRE to CHECK if the override comes while it waits); STATUS never reports settled and
       the idle advance stays off.
     - logic bench case 19
     - Met in the sign-off run of 64a5476 (the logic bench's figures the same as in its run on f3ed436): RUN with no flag and no checker error, no CDR_ACQUIRE,
       the lines at PI_CODE throughout, alone and with trim override. On f3ed436 with the skip taken
       out the case ended in FAILED with the acquire flag.
   * - X4
     - Three slips: an idle before the first complete average advanced the code at 0; QUIESCE compared
       with the live SWITCH_TIMEOUT, so a write during its 24-cycle wait let LEAVE follow an early
       echo; the phase accumulator was set to half a code only on reset and load, so the first carry
       after a disable and enable came up to a code early or late.
     - low
     - The idle advance takes the integrator until a block completes after the loop was last held;
       QUIESCE takes its limit on entry; a held CDR keeps its accumulator at half a code.
     - logic bench cases 20, 21 and 22
     - Met in the sign-off run of 64a5476 (the logic bench's figures the same as in its run on f3ed436): case 20 advanced 937 steps at an integrator of 12,288
       (937.5 expected) and relocked in 91.9 word clocks; case 21 left QUIESCE after 25 cycles with
       SWITCH_TIMEOUT raised to 255 in its first cycle; case 22's first carries came 110 words after
       each acquisition for +300 and -300. On f3ed436 with each fix taken out its case failed (0 steps;
       13 cycles; 127 words).
   * - X5
     - The pulse deck's window (1.0 ns and 40 UI after the bit), kickback template and clock placement,
       and the AC-based pulse's window, were the 15 dB channel's on every channel. On the 10 dB
       channel the main lobe comes 0.84 ns after its bit, so the window's largest sample was the
       tail's first and the template would have taken in the pulse; on the 20 dB channel the window
       left out about 11 % of the main cursor in post-cursors. The only guard asked for the peak to lie
       inside the window.
     - medium
     - The window, template, clock placement and the pair's bit follow the channel's own pulse
       (``channel.pulse_window``, ``model_runs.pulse_plan``); the 20 dB window is 56 UI. The deck and
       the model's pulse fail when the peak lies within 3 UI of an edge or the pulse outside reaches
       0.3 % of its peak. The 15 dB deck at code 6, the CI's yardstick, is the same byte for byte.
     - ``tests/test_pulse_window.py`` (a pulse early, late and in the window), ``make ctle-pulses``
     - Met on 9181ea1 (``make ctle-pulses``): windows 0.55 ns + 32 UI, 1.00 ns + 40 UI and 1.45 ns +
       56 UI; at most 0.21 % of the peak outside them at codes 0, 6 and 15 on both corners, where the
       old window fails the 10 dB channel at every code and the 20 dB channel at codes 0 and 6 (0.31
       to 0.49 %). At code 15 the old window leaves 0.21 to 0.22 % of the 20 dB pulse and passes (note
       "model: the CTLE pulse window was the 15 dB channel's on every channel"). The sign-off run of fdc0178 ran the 15 dB deck on this plan at every
       corner, byte for byte the deck of d07283e.
   * - X6
     - The model's CTLE was linear at balance, where the data's swing compresses the boost (at
       typical, code 6, the gain about the zero level is 0.82 of the balanced gain at DC and 0.66 at
       8 GHz). On the 10 dB channel the linear model ranked code 15 above code 6, and it stood 11.2 %
       (typical) to 18.1 % (slow_hot) off the transistor pulse deck.
     - high
     - The pair form (``model/ctle_pulse.py``): each stage's input pair's current inside its
       degeneration network, from the AC run's gate, source and output series and one DC sweep of the
       stages at the corner; the Wiener form and the linear one are kept beside it.
     - model bench (``ctle_pulse_agreement_pct`` at 15 dB, code 6), ``make ctle-pulses``,
       ``tests/test_ctle_pulse.py``
     - Met on 9181ea1 (``make ctle-pulses``): 18 transistor decks (codes 0, 6 and 15 on the 10, 15 and
       20 dB channels at typical and slow_hot) within 6.29 % of their peak (plan 10 %); at typical the
       model's best code by width, then height, matches the decks' among the codes run on every
       channel (0, 6 and 6). The Wiener form missed 10 % at slow_hot, code 15 (note
       "model: the AC-based CTLE pulse misses the pulse deck's by more than 10 %"). In the sign-off run of fdc0178 the model bench's figure at 15 dB, code
       6 was 4.12, 4.89, 5.79 and 3.54 % at typical, slow_hot, slow_cold and fast_cold.
   * - X7
     - At the slow corners the model's code put the samplers about 3.5 ps late: over the bits before
       the loop's first step, the lane's median zero crossing lay 3.28 and 3.57 ps before the midpoint
       of the data instants at the model's code, where the model put it within 1 ps, and the lane's loop
       stepped 13, 12, 11, 10 with no turn.
     - high
     - The model's interpolator sweep holds each code two periods and reads the second, the settled
       phase that the lane holds (the first crossing after a change lands up to 2.6 ps short at
       slow_hot). The lane prints ``crossing_error_ps`` and the model's figure over the same bits;
       row ``model_timing_agreement`` holds them within one code.
     - lane bench (row ``model_timing_agreement``), model bench, ``make lane-long``,
       ``tests/test_lane_measure.py``
     - Met on c4a923f (the lane bench at each corner): lane against model 0.72, 0.27, 0.71 and 0.19 ps
       apart at typical, slow_hot, slow_cold and fast_cold (2.30 and 3.61 ps at the slow corners
       before). The model's move a code now stands within 0.55 ps of the pi bench's settled phase
       (note "model: the code put the samplers about two codes late at the slow corners"). The sign-off run of fdc0178 gave the same four figures, row
       ``model_timing_agreement`` met at every corner. ``make lane-long`` (800 bits) turned at 10, 13
       and 10 at slow_hot and at 56, 59 and 56 at fast_cold, 0 errors in 644 and 645 bits (22255a2). Read
       code by code, the lane balances 0.15 and 0.57 codes below the model's own balance there; the
       model's code, its loop's mean, sits about half a code above that balance.
   * - X8
     - Six runs of the typical CTLE pulse deck alone on an idle 8-core machine cost 12.3 to 17.2
       CPU-s, so one run inside the sign-off run set the reference minutes to about 30 %.
     - medium (CI)
     - ``make yardstick`` runs the deck alone five times before ``make test`` and ``.ci/run`` takes
       the least; its CPU counts in the run's.
     - ``.ci/run``
     - Built. In the sign-off run of 64a5476 the five lone decks cost 13.04, 12.35, 12.00, 12.49 and
       12.31 CPU-s, and the run read 317.4 reference minutes at the least; the budget stays open
       (row ``ci-budget`` in ``signoff/pending``).
   * - X9
     - ``benches/ctle_response.py`` took ``lane.setup`` and ``benches/lane.py`` took ``ctle_response``:
       an import circle.
     - low
     - The run set-up has a module of its own below both.
     - every bench that takes the run set-up
     - Met in 293ef10: ``benches/run_setup.py`` owns the set-up, and no bench imports the lane bench
       for it. The word-clock, pulse and CTLE AC decks at typical were byte for byte the same before
       and after, and the sign-off run of 64a5476 ran every bench on it.
