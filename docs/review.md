# lahar: review table

One line for each finding of the design review of the architecture plan (R1 to R11), with the test or
run that shows it fixed and where it stands now. "Met" means the named run shows the figure within its
limit; "measured" means the run prints the figure and it is not judged yet at every corner; "not built
yet" means the block, bench or logic that would show it does not exist yet, and the pending list
(`signoff/pending`) names it.

| ID | Finding | Test or run that shows the fix | Status now |
|---|---|---|---|
| R1 | Four sampler phases into one 4 GHz clock | `lane.handoff_margin_ps` >= 15 and `lane.edge_errors` = 0 at every corner (bench `lane`) | met at every corner in the sign-off run of 2026-12-20 00:30 (least handoff 18.0 ps at fast_cold, 0 edge errors); align now takes D0, E0 on the next CKI edge and D1, E1 through CKIb (notes, "align: setup at the slow corners") |
| R2 | Divided clocks and the 1:8 to RTL crossing untimed | `lane.handoff_margin_ps` includes the 2 GHz outputs against both edges of the 1 GHz clock as the RTL takes them; the flow's SDC input delays from it | lane part met at every corner in the same run (the 2 GHz outputs against both 1 GHz edges: 219.5 ps setup, 259.6 ps hold at worst); the flow is not built yet |
| R3 | Binary PI code glitches on carries and the wrap | `pi.glitches` = 0, every step both ways with clocks running (bench `pi`) | code as built changes one line a step (`tools/pi_code.py --check`); the sign-off `pi` bench is not built yet |
| R4 | CDR dither ignores the loop delay | model run prints the dither; `lock_range` and `jitter_tolerance` rows | not built yet (logic and model) |
| R5 | Horizontal budget counts fixed offsets twice, duty and edge offset | PI bench prints A-to-B spacing and duty at the sampler pins; the model's bathtub uses them | not built yet (sign-off `pi` bench and model) |
| R6 | Idle power: the termination alone spends the 0.1 mW | idle bench prints power block by block and the wake time | termination and bias built to the fix (centre tap on a capacitor, leg of >= 25 kohm; idle keeps only the reference diode); the `idle` bench is not built yet |
| R7 | CTLE offset outside the trim; 6 trim bits too tight | sampler bench with the CTLE in its mismatch; `offset_residual` | 7-bit trim built into the sampler; the sign-off `sampler` bench is not built yet |
| R8 | Calibration shorts a node that the CTLE drives with live data | sampler bench: muted CTLE, four samplers, PRBS at the CTLE input; `offset_overrange` with data present | `mute` built into the first CTLE stage; the `sampler` bench and the calibration logic are not built yet |
| R9 | Clock mux and time-outs run on the clock being switched | logic bench cases: `clk_word` absent, late with runts, power-down requested early | not built yet (logic) |
| R10 | The lane's PI code comes from the model, untied to the transistors' timing | lane bench with the logic in the loop; prints `lane.code_offset` | partly: the lane's code comes from a placement run on the transistor deck itself, not from the model; the logic in the loop is not built yet (`lane.trained` = 0) |
| R11 | The frequency integrator cannot hold 10 us of idle | `relock` row; logic bench case: integrator kept over idle | not built yet (logic and model) |
