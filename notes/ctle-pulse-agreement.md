# model: the AC-based CTLE pulse misses the pulse deck's by more than 10 %

- What failed: the pulse built from the CTLE's AC run and the channel's S21 (`model/ctle_pulse.py`) stands
  above the transistor pulse deck's at the 15 dB channel and code 6. The worst difference over the 40 UI
  window is 11.15 % of the deck's peak at typical, 18.12 % at slow_hot and 13.78 % at slow_cold, against
  the plan's 10 %. The peak is 7.2, 13.5 and 9.3 % high, and the worst point lies on the rising edge,
  about 27 ps before the main cursor.
- Cause: the pulse deck's transmitter swing (0.4 V peak to peak a side, the lane's) drives the CTLE
  beyond its linear range. The zero level alone puts about -0.19 V differential on the pins, and the
  degeneration capacitors short the source resistor at the pulse's edges, so the pair is steered far
  from balance. The AC run linearises at balance. The same deck at a tenth of the swing, scaled back,
  agrees with the AC-based pulse to 2.57 % at typical (peak +0.61 %) and 2.99 % at slow_hot (peak
  -0.06 %), and at half the swing to 3.57 % at typical, so the small-signal response is right and the
  gap is the CTLE's compression. The deck's own pair test says the same (`pair_peak_ratio` above 1).
- Load: an AC run cannot clock the samplers. With all four clocks held low the pulse came about 3 ps
  early of the small-swing deck's and missed the full-swing deck by 17.85 % at typical. The run
  therefore holds two clocks high and two low, as the lane's four phases are at any instant. The two
  latches held high sit at their balanced operating point (the op's gmin stepping finds it whatever
  the nodeset or trim), with their input pairs conducting as while they integrate. A transient op
  (`optran`) decides them but needs microseconds to settle the bias loops and stalled at 10 us.
- Fix: none in the CTLE cell (not to be changed for this). The small-signal model holds within 3 % of
  the transistors for small pulses. For the lane's swing the AC-based pulse overstates the eye by the
  CTLE's compression, 7 to 14 % of the peak across the three corners, and that must be kept in mind
  where the model takes it in place of the pulse deck's.
- Cost: the AC run took 8.6 to 13.5 CPU-s in these runs, about as much as the pulse deck (10.6 to 17.4).
  Nearly all of it is the 17 operating points (one before the sweep and one for each code's `ac`), each
  needing gmin stepping; the 601 frequency points cost almost nothing.
- Runs, on commit 5a7f1db: `python3 benches/lane.py --model --corner typical --dir DIR` (11.15 %) and
  `python3 benches/ctle_response.py --corner CORNER --dir DIR` at slow_hot (18.12 %) and slow_cold
  (13.78 %). The same script with `--swing 0.04` at typical and slow_hot, `--swing 0.2` at typical and
  `--clocks-low` at typical gave the diagnostic figures above.
