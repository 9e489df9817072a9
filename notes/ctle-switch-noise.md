# ctle_stage: the mute series switches were the largest noise source

- What failed: the two-stage CTLE gave 2.61 mV rms differential output noise (1 MHz to 40 GHz) at the
  sampler input, typical, code 7; the noise budget is 1.4 mV rms, the sampler's included.
- Cause: .noise contributions (a working deck of the CTLE at typical): the 30-fin series PMOS switches
  of stage 1 (about 300 ohm each) gave 0.99 mV each, more than the input pair (0.83 mV each) or the
  loads (0.72 mV).
- Fix: 60-fin switches (about 150 ohm): 2.31 mV at code 7 (`benches/blocks/ctle_ac.py` at typical); input
  capacitance of stage 1 rose from 4.9 to 7.5 fF a side at 8 GHz. The rest is the pair, loads and
  stage 1 amplified by stage 2's peaking; still above the 1.4 mV budget (reported, not closed).
