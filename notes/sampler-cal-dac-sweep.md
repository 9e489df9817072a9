# sampler: trim DAC sweep

- What failed: the sampler bench's first DAC run, a `.dc` sweep of the trim code over 0 to 127 on the
  whole front end (bias, both CTLE stages, four samplers, clock buffers) with mm=1, never finished. With
  the code's bits from B sources built on floor(), the operating point failed at the first point. With
  the bits from ternary B sources it failed at code 8, and again at code 15 to 16 of a Gray-code sweep
  ("trouble with node iref"). On the four samplers alone, a sweep of nine codes failed at code 4
  ("trouble with node xsd0.ck"). With a `.nodeset` of every SR latch that sweep passed at seed 11 and
  failed again at seed 37. Where a sweep converged, each point took 0.3 to 1 s.
- Cause: with its clock low, each sampler's SR latch holds q and qb only by its 1-fin keepers, so the
  operating point has two stable solutions and a metastable one. Newton lands between them after a
  large step of the DAC's lines, and gmin and source stepping do not always pull it out. A transient
  that held each code for 20 to 40 ns with the clocks stopped did not help: ngspice stalled at about
  10 ns ("timestep too small" at xsd0.pdb and xsd0.ia) unless its step was held under 30 ps, which
  cost 39 CPU-s a seed.
- Fix: every deck of the bench sets q = 0 and qb = vdd with `.nodeset` and places the samplers first,
  so one seed gives them the same draws in every deck (each DAC header's vddt agreed to 8 digits
  between a samplers-only deck and the front end's operating point at seed 11). The DAC run holds the
  four samplers alone and starts a fresh `.op` at each of the codes 0, 1, 2, 4 to 64 and 127 (source
  stepping rescues the odd one). The other codes are sums of the bits' own steps, since the legs are
  resistors from inverters, and the all-ones code must match its sum within 0.1 LSB. The run takes 3
  to 5 CPU-s a seed.
- Runs: the sampler bench at typical (seeds 11 and 37, and the mm=0 run), at slow_hot (seed 11) and at
  slow_cold (the mm=0 run), while it was being built.
