# offset calibration: one more measurement on live data after a time-out

- What failed: the logic bench's case 2 (one sampler's offset beyond the trim range) once the
  calibration waited three more words a measurement (review W4). D1 ended at trim 1, not railed at 0.
- Cause: when the calibration times out, the sequencer leaves OFFSET_CAL for QUIESCE and dropped
  mute on the same clk_ref edge, while the calibration on clk_logic learns of its end only when
  cal_run has crossed the control bundle, a few cycles later. A measurement that ended in those
  cycles counted decisions on live data, found a majority of zeros and stepped D1 off its rail. With
  the old 18-word measurement no measurement happened to end there.
- Fix: the sequencer keeps mute asserted through QUIESCE when it comes from OFFSET_CAL
  (`rtl/sequencer.sv`), so that every word that the calibration can still count is muted. A
  successful calibration does not pass through QUIESCE and is unchanged.
- Runs: the logic bench's case 2 (D1 railed at 0, the time-out after 4097 cycles) and case 5 (idle
  requested during the calibration) pass; all 18 cases pass.
