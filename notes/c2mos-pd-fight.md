# c2mos: power-down left the cross-couples fighting

- What failed: with pd = 1 one c2mos still drew 114 uA at typical (c2mos_duty bench, pd op).
- Cause: power-down parks both chains alike (a1 = b1 = vdd, so a2 = b2 = 0 and a3 = b3 = vdd);
  the weak cross-coupled inverters then drive a2 and b2 high and a3 and b3 low against the
  stage-2 and stage-3 drivers.
- Fix: the cross-couples' pull-ups of stage 2 take a 4-fin pmos header (off at pd = 1) and the
  pull-downs of stage 3 a 4-fin nmos footer (off at pd = 1). pd current 0.004 uA typical,
  0.064 uA slow_hot; duty and delay move by < 0.2 % and < 0.1 ps.
- Runs: `benches/blocks/c2mos_duty.py` at typical before the fix (114 uA), and at typical,
  slow_hot, slow_cold and fast_cold after it.
