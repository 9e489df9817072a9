# pi: one period a code did not give the static phase

- What failed: stepping the code once a period, as the model's interpolator sweep does, the CKI phase
  of a code stood up to 6.8 deg (2.4 ps) off the phase of the same code one period later. The
  error runs from about +6 deg at the first code of a quadrant down to about -4 deg at its last, so
  the one-period sweep gave an INL of 5.8 deg and a DNL of 6.1 deg at typical with no fault in the
  cells, and each quadrant's first step looked twice the size of the others.
- Cause: the first mixer crossing after a line change is not settled, although the change comes
  45 ps after the previous crossing and some 80 ps before it. With each code held four periods, the
  first crossing at the mixer was up to 5.5 deg off, and the second, third and fourth agreed within
  0.06 deg. At the pins the c2mos adds its own slow lag (0.3 to 0.9 deg from the second to the third
  period), which a steady sweep carries as an offset.
- Fix: the forward pass holds each code two periods and reads the second. The backward pass, which
  serves the glitch count only, keeps one period a code. The run then lasts 25 ns in place of 17 ns
  and takes 400 to 490 CPU-s a corner, over the bench's budget of 300. With two periods the INL at
  typical is 4.4 deg and the DNL 2.1 deg.
- Runs: `benches/pi.py` at typical with one period a code (`--hold 1`), and with `--hold 2
  --upto 24` and `--hold 4 --upto 6`.
