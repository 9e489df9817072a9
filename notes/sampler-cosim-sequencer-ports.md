# sampler bench: the co-simulated sequencer left two new inputs open

- What failed: after the sequencer took the trim and code overrides as inputs (review X2, X3), three
  unit tests of the sampler bench's calibration wrapper failed in Icarus: trims 5 codes off balance,
  and the over-range cases at mid-scale in place of the rails.
- Cause: `benches/sampler_cosim.sv` instantiates the product's sequencer by named ports and did not
  connect the two new ones. Icarus leaves an open input at z, the sequencer's next state went unknown
  where it reads them, and the calibration never ran as it should.
- Fix: the wrapper ties both overrides low, as the sampler bench runs the calibration with neither.
  The three tests pass again, and the lane's co-simulated CDR (`benches/lane_cosim.sv`) ties the
  CDR's new block restart low the same way.
- Runs: `python3 -m unittest discover -s tests -p "test_*.py"` on the working tree before 64a5476.
