# ctle_stage: the mute series switches were the largest noise source

- What failed: the two-stage CTLE gave 2.61 mV rms differential output noise (1 MHz to 40 GHz) at the
  sampler input, typical, code 7; the noise budget of the plan is 1.4 mV with the sampler's.
- Cause: .noise contributions (run /tmp/lahar/ctle/ac_typ, nz.sp): the 30-fin series PMOS switches of stage 1
  (about 300 ohm each) gave 0.99 mV each, more than the input pair (0.83 mV each) or the loads (0.72 mV).
- Fix: 60-fin switches (about 150 ohm): 2.31 mV at code 7 (ctle_ac.py, typical, run ac_typ2); input
  capacitance of stage 1 rose from 4.9 to 7.5 fF a side at 8 GHz. The rest is the pair, loads and
  stage 1 amplified by stage 2's peaking; still above the plan's 1.4 mV (reported, not closed).
