# sequencer: clk_logic kept using words while the mux left clk_word

- What failed: on leaving clk_word (idle, shutdown or a time-out), the sequencer lowered select_word
  in the same clk_ref cycle as track, word_mode, cal_run and check_run. These reach clk_logic through
  the configuration handshake some cycles later, while the mux already moves clk_logic to clk_ref.
  For those cycles the deserialiser's word stage, which runs on clk_logic, sampled the 1 GHz pairs
  asynchronously, and the CDR could vote on the result. No bench case showed it: RTL simulation has
  no metastability, and a few votes on valid-looking data leave no mark that a case can tell from
  normal tracking. It was found by reading the leave sequence against the clock plan.
- Cause: the controls for clk_logic and the mux's select changed together although they reach their
  domains with different latencies.
- Fix: a QUIESCE state comes before LEAVE. It drops the controls for clk_logic with the mux still on
  clk_word and waits until word_mode comes back at 0 through the status handshake, so clk_logic has
  taken the new controls and the deserialiser is held in reset, and only then lowers select_word. The
  echo is trusted only after 24 clk_ref cycles, two round trips of both handshakes, because a leave
  soon after entering a clk_word state could otherwise see an echo from before word_mode rose. It has
  the switch time-out. Cases 2, 5, 7, 9 and 10 pass through it.
