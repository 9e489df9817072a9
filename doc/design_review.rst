Second review of the plan: cases and where they stand
=====================================================

Five cases from a second read of the architecture plan and the specification, found on paper. Each is
entered here as it bears on the plan, in the project's words, with what the project did about it and
the run or pending row that holds it. Status words: *fixed* (the built part keeps the rule, and a run
shows it), *rule set* (the rule is in the part's description; the part or the check is not built yet,
and the pending list names it), *open* (listed in ``signoff/pending``).

1. Calibration trims the dummy pair, not the live one
------------------------------------------------------
Plan: ``mute`` steered the first CTLE stage's tail into a separate dummy pair. The trims then cancel the
dummy pair's offset; on release the live pair's own, independent offset returns (about 9.5 mV sigma at a
CTLE gain of one), common to all four samplers, and a bench that measures the residual with the CTLE
still muted does not see it.

Rule: ``mute`` keeps the live input pair in the path: it disconnects the pads from the live pair's gates
and ties both gates to the input common mode, so the calibration sees and cancels the live pair's
offset (``cells/ctle_stage.sp`` header; docs/blocks.md). The sampler bench must measure the residual
with mute off and zero differential input. Status: rule set in the CTLE as built; the sign-off
``sampler`` bench is not built yet (pending).

2. E1 leaves align one cycle late
---------------------------------
Plan: the CKI edge that outputs D0, E0 and D1 of one 8 GHz cycle outputs the E1 of the cycle before, so
each group was E1, D0, E0, D1 in time. Logic written to the order D0, E0, D1, E1 compares each E1 with
the wrong data bits: on 0011 data with every transition at E1 its votes reverse.

Rule: the order is stated where it is made (``cells/align.sp`` header) and where the 1:8 outputs leave
the analog (``cells/rx_afe.sp``); the lane bench rebuilds the edge stream in that order and compares it
with the edge samplers' own decisions. Since align was changed for setup at the slow corners (D1 and E1
now go through CKIb, D0 and E0 take the next CKI edge), each group is D1, E1, D0, E0 in time and
``e[j]`` is the edge just after data bit ``d[j]``. Status: rule set; the logic and its 0011 cases in
both alignments are not built yet (pending).

3. A dead, all-zero lane passes a self-synchronising checker
------------------------------------------------------------
A checker that predicts each bit from two earlier received bits predicts 0 from zeros, so a muted CTLE,
stuck samplers or a demultiplexer still holding zeros after a wake counts as error-free, in the
sequencer's CHECK state and in the relock count.

Rule: the checker counts every all-zero 32-bit word as an error (neither PRBS7 nor PRBS31 holds one), and
the relock bench compares the received words with the bits sent. Status: rule set; the logic is not
built yet (pending).

4. The lane run is too short and starts too near lock to show that the logic found the code
--------------------------------------------------------------------------------------------
At most 400 bits are 12.5 word clocks, six CDR steps, 11.7 ps: a reversed vote or a reversed
interpolator moves the code away from lock by less than half the eye, so a wrong loop passes.

Rule: with the logic in the loop the lane runs twice, starting 4 codes early and 4 codes late, and
``lane.trained`` is 1 only if the logic moves the code towards lock in both runs. Status: rule set; in
this build the lane's code comes from a placement run on the transistor deck and ``lane.trained`` is 0
(pending).

5. The clk_word qualifier rejects a good clock whose edges sit on clk_ref's
----------------------------------------------------------------------------
At 0 ppm with a common source the two word clocks keep a fixed phase; if their edges coincide within
the jitter, a ``clk_ref`` cycle holds 0, 1 or 2 ``clk_word`` edges at random and sixteen good cycles in a
row are rare, so a sound clock times out on every exit.

Rule: the qualifier counts ``clk_word`` edges over the whole window of 16 ``clk_ref`` cycles and accepts
15 to 17. Status: rule set; the logic is not built yet (pending).
