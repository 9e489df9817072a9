# logic bench: the idle cases timed their window with reads inside it

- What failed: the logic bench's cases 9 and 10 (10 us idle at +-200 ppm) once the registers on
  clk_logic were read through the bridge: the code advanced 1025 steps where the lane drifted 1029.4.
- Cause: the case took the idle's start, then read INTEGRATOR and AVERAGE, and only then the count
  of code steps, and it did the same at the end. A read now takes about 8 clk_ref cycles through
  reg_bridge, so the step count's window began and ended 26 cycles after the window of the expected
  drift, which was the longer by those cycles.
- Fix: the case takes the step count and the time together at both ends and reads the registers
  outside that window. The code advanced 1024 steps against an expected 1024.0 at each sign.
- Runs: the logic bench, all 18 cases.
