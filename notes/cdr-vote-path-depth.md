# cdr: the vote-to-code path 40 % over the word clock at the kit's slow corner

- What failed: the first run of the logic through the ASAP7 flow. At the slow Liberty corner (SS,
  0.63 V, 100 C) the path from a deserialised word through the Alexander votes, the period sum, the
  sign, the pending count and the code step took 2.73 ns in the synthesised netlist, with ideal
  clocks and no wires, against the 2 ns word clock: -762 ps of slack, and the flow's repair could not
  close it.
- Cause: the two vote counts were written as a loop that adds one bit at a time, which synthesis
  kept as a chain of 31 adders, and the flow's full-adder mapping (the platform's adder map) turned
  every carry chain on the path into a ripple of full-adder cells at about 65 ps a stage.
- Fix: the counts are a balanced tree (`rtl/ones_count.sv`, also used by the offset calibration's
  count of ones), and the flow leaves the adders' gates to ABC (`ADDER_MAP_FILE` empty in
  `flow/config.mk`). The same path is then 1.84 ns in the synthesised netlist (127 ps of slack before
  placement); the logic's function and its one-word loop latency are unchanged, and the logic bench
  passes all 15 cases on the new RTL.
- Runs: `make -f $FLOW_HOME/Makefile synth` with flow/config.mk and OpenSTA on 1_2_yosys.v at the
  slow corner, before and after; `signoff sim signoff/lahar.toml logic` after.
