# pi_mixer: floating pair sources stalled the solver

- What failed: the first mixer (four shared slvt pairs, unit tails steered by switches, no other
  current on the pairs) would not simulate: the transient took 13 Newton iterations a time point
  (1.2 ns of mixer, c2mos and clkbuf in 54 s, then minutes a ns), and with the c2mos removed the
  operating point itself failed ("Timestep too small; initial timepoint: trouble with node ckip").
- Cause: at any code, the pairs that no unit steers to have no current; their common source
  follows the larger gate through an exponential (subthreshold) characteristic with nothing else
  defining it, and the solver chases it at every input edge.
- Fix: a 1-fin nmos_lvt bleed (10 uA from nb) on each of the four pair sources. It is equal on +I
  and -I, +Q and -Q, so it cancels in outp - outn; it costs 40 uA a mixer.
- Runs, all at typical: six working decks of the mixer with c2mos and clkbuf (12 to 13 iterations
  a point), and a working deck of the mixer without c2mos, first without the bleed (operating point
  failed) and then with it (2.9 iterations a point, 1.5 ns in 12 s).
