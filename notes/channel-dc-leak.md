# channel: the first SPICE form leaked to ground at DC

**What failed.** The first SPICE form fitted the whole of the three lines as one matched two-port
(S11 = S22 = 0, S21 = H with the delay taken out) behind the pads. At DC it had H(0) = 0.952, the lines'
DC transmission, and a matched two-port with |S21| < 1 at DC is a T network with a shunt of about
Z0 (1 + H^2)/(1 - H^2) = 1.0 kohm to ground a line, not the lines' 5.0 ohm in series.

**Cause.** The lines' loss at DC is a series resistance; a matched model can only make loss by absorbing
power to ground.

**Fix.** Half the lines' DC resistance (2.50 ohm) sits as a real resistor at each end; the fit is of the
lines with those two resistors taken off (an exact thru at DC, H(0) = 1), so the DC path is the two
resistors alone. The fit also improved: SDD21 at 8 GHz 14.980 dB against the model's 14.990 (was 14.956),
pulse error 0.37 % (was 0.44 %).

**Run.** DC operating point, 0.5 V common mode and 0.2 V differential from 50 ohm a side into 57.5 ohm a
side to a 25 kohm-leg centre tap (the term at +15 %), in working decks of the channel's first and fixed
SPICE forms, against a plain 4.998 ohm resistor a side: first form, receiver CM 0.476 V and 1.40 mA from
the source (reference 0.500 V, 0.89 mA); fixed form, 0.500 V and 0.89 mA, equal to the reference to 7
digits.
