# model: the CTLE pulse window was the 15 dB channel's on every channel

**What failed.** The pulse deck took h(tau) on a window from 1.0 ns to 1.0 ns + 40 UI after its bit's
start, built its kickback template from the zeros up to 1.1 ns after the bit and placed its clocks for a
peak at 1.30 ns. The AC-based pulse took the same window. These are the 15 dB channel's figures, and
design review X5 found them used for all three channels. On the 10 dB channel the main lobe comes 0.84
ns after its bit, so the window's largest sample was the tail's first one, and the template would have
taken in the pulse itself. On the 20 dB channel the window ended 1.74 ns after the lobe, where the pulse
at code 6 is still 0.36 % of its peak, and the cursors left out add up to 10.9 % of the main cursor. The
only guard asked for the peak to lie inside the window, so both cases passed.

**Cause.** The window was set by hand for the specification's channel and never followed the channel.

**Fix.** The window now comes from the channel's own pulse (`channel.pulse_window`, the inverse FFT of
its S21 for a 1 UI pulse with the deck's 25 ps edges). It starts 5 UI before the lobe, with the lobe
moved 5 ps earlier for the CTLE, rounded to 50 ps. It lasts whole steps of 8 UI until the channel's own
pulse has stayed under 0.35 % of its peak. The clocks are placed for the lobe less 5 ps, rounded to 10
ps. The template ends where the bit first reaches the pins (the SPICE form's T0 less half an edge),
rounded down to 100 ps, and it must hold 7 clock periods, so the lone 1 moves to bit 8 on the 10 dB
channel. The pair's bit follows the lone 1's by one window. The rounding gives the 15 dB channel the
window it always had, and its deck at code 6 (the model bench's and `make yardstick`'s) is the same
byte for byte.

| Channel | Lobe (ns) | Window (ns) | Span (UI) | Clocks for a peak at (ns) | Lone 1, pair (bits) | Deck length (ns) |
|---|---|---|---|---|---|---|
| 10 dB | 0.8525 | 0.55 to 2.55 | 32 | 0.85 | 8, 40 | 4.510 |
| 15 dB | 1.3065 | 1.00 to 3.50 | 40 | 1.30 | 2, 42 | 5.085 |
| 20 dB | 1.7625 | 1.45 to 4.95 | 56 | 1.76 | 2, 58 | 6.535 |

**The window check.** `channel.window_check` fails a pulse whose peak lies within 3 UI of either edge
of its window, or whose largest |h| outside the window reaches 0.3 % of the peak. The deck
(`pulse_params`) reads h from 8 UI before the window until the pair reaches the pins. After the window
that is only 209, 189 and 169 ps on the 10, 15 and 20 dB channels, because the pair follows one window
later. Earlier than 8 UI before the window the zero level can still be settling (0.4 mV in the
template's first period of the 20 dB deck at slow_hot). The AC-based pulse (`ctle_pulse.pulse`) is
checked over the transform's whole period, so its check also sees the long tail and the pads' echo,
which comes two channel delays after the lobe (3.7 ns after the bit on the 15 dB channel, just past its
window).

| Largest outside the window (% of the peak), codes 0, 6, 15 | 10 dB | 15 dB | 20 dB |
|---|---|---|---|
| Deck, before, typical and slow_hot | 0.019 to 0.041 | 0.029 to 0.062 | 0.035 to 0.075 |
| Deck, after (as far as read) | 0.114 to 0.144 | 0.055 to 0.156 | 0.050 to 0.180 |
| AC-based pulse, after | 0.092 to 0.169 | 0.128 to 0.232 | 0.104 to 0.247 |
| Cursors left after the window, AC-based (% of the main cursor) | 1.98 to 4.29 | 3.25 to 6.94 | 3.92 to 8.32 |
| The fixed window, AC-based, after | 0.033 to 0.072 | as above | 0.239 to 0.555 |

With the fixed window the check fails the 10 dB channel at every code and corner (the peak on the
window's edge, or the lobe before the window) and the 20 dB channel at codes 0 and 6 (0.53 to 0.56 % and
0.36 %). At code 15 the fixed window leaves 0.24 to 0.26 % of the 20 dB pulse and passes. The check
cannot tell that case from the new windows at code 0, which leave up to 0.247 %, because the 15 dB
window of the yardstick cuts the code 0 tail at that level too. The margins are therefore small on both
sides: the worst good window sits at 0.247 % against 0.3 %, and the review's case at 0.355 %.

**Agreement.** With the linear AC-based pulse of d50aa51, 17 of the 18 decks missed the plan's 10 %,
worst 23.93 % of the peak on the 20 dB channel at code 0 at slow_hot. That was the CTLE's compression
(note "model: the AC-based CTLE pulse misses the pulse deck's by more than 10 %"), not the window. With
the pair form of that note, on 9181ea1, every deck is within 10 %: worst 6.29 % (slow_hot, 20 dB, code
0), 3.71 to 5.86 % at typical, and the main cursor within -5.7 to +4.1 %.

**Ranking at typical.** The training ranks codes by how long the eye stays open, its height breaking
ties, so both sides are ranked so: the model by its statistical eye's width at 2e-4 (the margin scan's
rate) and the decks by the time over the UI for which their peak-distortion eye (the best instant's c0
less the sum of every other |ck|) stays open. On d50aa51 the decks were ranked by height alone and the
verdicts were three misses, because a stronger boost opens the eye upward and narrows it in time. On
9181ea1, with the pair form:

| Channel | Decks' best of 0, 6, 15 | Model's best of 0, 6, 15 | Model's best of all 16 | Verdict |
|---|---|---|---|---|
| 10 dB | 0 (56.0 ps open) | 0 (51.9 ps) | 1 | agree |
| 15 dB | 6 (50.5 ps) | 6 (46.7 ps) | 5 | agree |
| 20 dB | 6 (45.0 ps) | 6 (40.1 ps) | 8 | agree |

By height alone the decks pick code 15 on every channel and the model picks 15 on the 15 and 20 dB
channels but 6 on the 10 dB channel, where it puts code 15's eye at 210 mV against the deck's 241 mV.

**Runs.** On commit d50aa51 (linear form), from a clean export of it:
`python3 benches/ctle_pulses.py --dir DIR --jobs 3` (the command of `make ctle-pulses`, which
exited 1 on the agreement above). Its ngspice runs cost 249.3 CPU-s for the 18 decks, 19.2 for the two
AC runs and 69.2 for the model's parameters at typical, and the script itself 78.8 CPU-s, 416.7 CPU-s
in all and 3 minutes 16 s of wall time with 3 runs at once. The model bench at typical,
`signoff sim signoff/lahar.toml model --corner typical`, gave the pulse of the base commit d07283e
exactly (h, peak, zero level and pair figures) and `ctle_pulse_agreement_pct` 11.15, as before.
`make ctle-pulses JOBS=3` on 9181ea1 (pair form): ngspice 243.9 CPU-s for the decks, 21.8 for the two
AC runs and DC sweeps and 89.6 for the model's parameters, the script 83.2 CPU-s, 202 s of wall time.
