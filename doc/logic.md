# lahar logic

The logic takes the 1:8 demultiplexer's outputs to 32-bit words, trains the lane and keeps it
trained. It calibrates the four samplers' offsets with the CTLE muted, runs a bang-bang CDR on the
interpolator code, checks PRBS7 or PRBS31 data, and sequences power-up, idle and failures. It is
synthesisable SystemVerilog in `rtl/`, one module a file, with `lahar_logic` as the top.

## Clocks and domains

| Clock | From | Frequency | What runs on it |
|---|---|---|---|
| clk_ref | the bench's reference | 500 MHz | reset release, registers, sequencer, qualifier and watchdog, mux acknowledge |
| clk_1g | the analog dividers | 1 GHz | the deserialiser's captures, on both edges |
| clk_word | the analog dividers, clk_1g divided by two | 500 MHz | the mux's word side and the qualifier's edge counter |
| clk_logic | glitch-free mux of clk_word and clk_ref | 500 MHz | deserialiser word stage, offset calibration, CDR, checker, trims, pi_sel |

clk_word rises 20 to 40 ps after a rising edge of clk_1g, so nothing on clk_word may take a register
launched on that same clk_1g edge. The deserialiser pairs its captures on the falling edge of clk_1g,
half a period away from clk_word's edge, and the word stage takes only those pairs. The word stage
runs on clk_logic, which is clk_word delayed by the mux, and it keeps the same half-period margin.

clk_logic is clk_word in operation and clk_ref in idle, during bring-up until clk_word has been
qualified, and after a watchdog expiry. Everything that must keep running while clk_word is absent
(the sequencer, its time-outs, the watchdog, the registers) lives on clk_ref, outside the muxed
domain.

Every crossing is one of these:
- Single-bit levels cross through two-flop synchronisers (`sync_bits`).
- The clk_word edge count crosses as a registered Gray code, so a sample taken while it changes reads
  one of two neighbours.
- The sequencer's six controls and the three CONTROL bits that clk_logic uses (PRBS31, code
  override, trims from the registers) cross in a 9-bit handshaked bundle (`cdc_bundle`), and the five
  status bits that the sequencer waits on come back in a 5-bit one. The source holds the bundle in
  its own register from the request until the destination has acknowledged, so the destination
  never samples a value that can change. Both loops run all the time and follow their source within
  about ten cycles.
- The registers that the CDR, the calibration and the checker use are kept on clk_logic, and each
  write or read of one crosses alone through `reg_bridge`: an address and one word go over, one
  word comes back. The error count clear and the integrator load are writes that cross the same
  way, so they need no event counts.

The mux has two enable flops a side, each on the falling edge of its own clock, and a side enables
only after it has seen the other side's last flop low. The output therefore changes only while both
clocks are low. The interlock is glitch-free only while the select stays put until the switch has
finished, so the sequencer never changes `select_word` before the mux has acknowledged the previous
switch. A stopped clk_word cannot clear its own enable, so the watchdog's `force_ref` clears the word
side asynchronously. By then clk_word has stopped, so the last high phase that it cuts is long.

pi_sel changes on the falling edge of clk_logic. The mixers' line latches are open while clk_word is
low and close on its rising edge, so the lines are stable for half a word on either side of the
closing edge. The trims change on the rising edge of clk_logic, and the trim DACs settle within the
calibration's settling wait.

## Bring-up and idle

After reset the sequencer is in OFF, with pd asserted, the dividers parked (rstb = 0) and clk_logic
on clk_ref. Setting `enable` starts the bring-up:

| Code | State | pd | rstb | clk_logic | What happens | Leaves when |
|---|---|---|---|---|---|---|
| 0 | OFF | 1 | 0 | clk_ref | the code follows PI_CODE | enable is set |
| 1 | POWER_UP | 0 | 0 | clk_ref | bias and front end wake | WAKE_TIME cycles have passed |
| 2 | QUALIFY | 0 | 1 | clk_ref | clk_word's edges are counted | two good windows in a row, or QUALIFY_TIMEOUT |
| 3 | SWITCH | 0 | 1 | switching | the mux is asked for clk_word | the mux acknowledges, or SWITCH_TIMEOUT |
| 4 | OFFSET_CAL | 0 | 1 | clk_word | mute on, trims found | calibration done, or CAL_TIMEOUT |
| 5 | CDR_ACQUIRE | 0 | 1 | clk_word | mute off, CDR tracks from PI_CODE | the CDR has settled, or ACQUIRE_TIMEOUT |
| 6 | CHECK | 0 | 1 | clk_word | the checker realigns | the checker locks, or CHECK_TIMEOUT |
| 7 | RUN | 0 | 1 | clk_word | operation | idle request or enable cleared |
| 11 | QUIESCE | 0 | 1 | clk_word | clk_logic stops using the words | word_mode echoed at 0 after at least 24 cycles, or SWITCH_TIMEOUT cycles after those 24 |
| 8 | LEAVE | 0 | 1 | switching | the mux is asked for clk_ref | the mux acknowledges, or SWITCH_TIMEOUT |
| 9 | IDLE | 1 | 0 | clk_ref | code advances at the averaged rate | idle request cleared |
| 10 | FAILED | 1 | 0 | clk_ref | stays failed | enable cleared |

The qualifier counts clk_word's edges over windows of 16 clk_ref cycles and accepts a window of 15 to
17 edges. At 0 ppm the edges of the two clocks can coincide, and a sample at the window's boundary
can then see an edge or not, so a good clock reads 15, 16 or 17. We ask for two good windows in a row,
because a single window of runts can happen to count right. A runt on clk_word cannot reach
clk_logic in the meantime, because the mux's word side is held off until the qualifier has accepted.

The calibration is skipped when `cal_bypass` or the trim override is set, and the trims then come
from the TRIM registers, so STATUS never reports the lane calibrated. With the code override set the
acquisition is skipped too, because the CDR is held at PI_CODE and can never settle. The sequencer
then goes from SWITCH or OFFSET_CAL straight to CHECK (and from CDR_ACQUIRE, if the override is set
while it waits), STATUS never reports the CDR settled, and the idle advance stays off. A checker that
locks at that code takes the lane to RUN. A calibration that is already running keeps the trims at
the pins until it ends, so an override written meanwhile cannot blind it. Clearing the code override
later starts the CDR from the code on the lines, from half a code in its accumulator, and an idle exit
then goes through CDR_ACQUIRE. The CDR's settled indication is described below. A dead lane never locks the checker, so a lane of
zeros ends at the check time-out.

Idle is requested with CONTROL bit 1 from CDR_ACQUIRE, CHECK or RUN, and also from POWER_UP and
QUALIFY, where the mux is still on clk_ref and the sequencer goes straight to IDLE. An idle request in
SWITCH waits for the switch to finish. On the way out of clk_word the sequencer first drops the
controls for clk_logic (QUIESCE) and waits until clk_logic echoes them back, so that no word sampled
on clk_ref is used. The echo is trusted only after 24 cycles, two round trips of both handshakes, so
that it cannot be one from before the controls changed, and the switch time-out counts from the end
of that fixed wait. The limit is taken from SWITCH_TIMEOUT on entry, so a write during the wait
cannot shorten it. A calibration left this way keeps mute asserted through QUIESCE, because the
calibration learns of its end a few cycles after the sequencer and would otherwise count one more
measurement on live data. The sequencer then asks the mux for clk_ref (LEAVE) and asserts pd and
parks the dividers only after the mux has acknowledged. A power-down before that would stop clk_word while the mux still
needs one of its edges to let go. Idle keeps the trims, the CTLE code, the integrator and its average,
and the CDR advances the code at the averaged rate on clk_ref.

The exit repeats POWER_UP, QUALIFY and SWITCH and then goes straight to CHECK. The CDR tracks from the
advanced code, its proportional path pulls in what the advance missed, and the checker realigns. There
is no new calibration, unless the idle came before the first calibration had finished.

Every wait has its time-out, in clk_ref cycles, and a sticky flag in STATUS. A failure in a state on
clk_word goes through QUIESCE and LEAVE to FAILED, so the mux is back on clk_ref before pd is
asserted. FAILED keeps pd asserted until `enable` is cleared. A switch that is not acknowledged in time
forces the mux to clk_ref and ends in FAILED.

The watchdog is armed whenever the mux is on or moving to clk_word (SWITCH to LEAVE). When the clk_word
edge count has not moved for 16 clk_ref cycles (32 ns), it forces the mux to clk_ref, sets its flag
and sends the sequencer to FAILED.

## Registers

The register port is on clk_ref. The registers that the sequencer and the pins use (CONTROL, CTLE,
the time-outs, STATUS) are kept there, and the rest on clk_logic, where they are used. `reg_ready`
is high when the port can take a write and `reg_rdata` shows the register at `reg_addr`. A write
takes `reg_addr` and `reg_wdata` on the rising edge of clk_ref with `reg_we` high for one cycle,
and only while `reg_ready` is high. For a clk_ref register `reg_rdata` follows `reg_addr` at once.
A clk_logic register is read through `reg_bridge`, and while `reg_addr` points at one it is read
again and again, so that `reg_ready` rises about 8 cycles after the address is set and for one
cycle in every round trip after that. A host sets the address, waits for `reg_ready` and then reads
or writes. Time-outs are in clk_ref cycles (2 ns).

| Address | Name | Kept on | Bits | Reset | Range | What it does |
|---|---|---|---|---|---|---|
| 0x00 | CONTROL | clk_ref | 0 enable, 1 idle request, 2 PRBS31 (0 is PRBS7), 3 code override, 4 trim override, 5 calibration bypass, 6 error count clear | 0 | bits 31:7 zero | bit 6 is a strobe and reads 0 |
| 0x01 | CTLE | clk_ref | 3:0 | 8 | 0 to 15 | CTLE code at the pins |
| 0x02 | CDR_GAINS | clk_logic | 2:0 update period, 8:4 ki_shift, 15:12 average shift | 2, 9, 12 (0xC092) | period 1 to 4, ki_shift 4 to 16, average shift 10 to 14, other bits zero | update period in words; integral step 2^-ki_shift code a word; average over 2^shift words; a write restarts the average's block |
| 0x03 | CHECKER | clk_logic | 5:0 | 8 | 0 to 32 | a word with more errors than this drops the checker's lock |
| 0x04 | WAKE_TIME | clk_ref | 9:0 | 20 | 1 to 1023 | POWER_UP wait (the bias bench's wake limit is 40 ns) |
| 0x05 | QUALIFY_TIMEOUT | clk_ref | 11:0 | 512 | 64 to 4095 | |
| 0x06 | SWITCH_TIMEOUT | clk_ref | 7:0 | 64 | 16 to 255 | for SWITCH and LEAVE, and for QUIESCE after its fixed 24 cycles |
| 0x07 | CAL_TIMEOUT | clk_ref | 15:0 | 4096 | 512 to 65535 | |
| 0x08 | ACQUIRE_TIMEOUT | clk_ref | 15:0 | 4096 | 512 to 65535 | |
| 0x09 | CHECK_TIMEOUT | clk_ref | 11:0 | 1024 | 64 to 4095 | |
| 0x0A | CAL_SETTLE | clk_logic | 4:0 | 16 | 1 to 31 | words from the new trims at the sampler pins to the oldest decision that a measurement counts |
| 0x0B | PI_CODE | clk_logic | write 5:0; read 5:0 current code, 13:8 written code | 0 | 0 to 63 | start code of the CDR, and the code with override set |
| 0x0C to 0x0F | TRIM_D0, TRIM_E0, TRIM_D1, TRIM_E1 | clk_logic | write 6:0; read 6:0 current trim, 14:8 written trim | 64 | 0 to 127 | trims used with trim override or calibration bypass |
| 0x10 | INTEGRATOR | clk_logic | 31:0 signed, codes a word times 2^16 | 0 | -65536 to 65536 | read: the integrator; write: loads the integrator and its average, and the phase accumulator to half a code |
| 0x11 | AVERAGE | clk_logic | 31:0 signed | 0 | read only | the integrator's block average, from the last complete block |
| 0x12 | STATUS | clk_ref | 3:0 state, 4 checker locked, 5 calibrated, 6 CDR settled, 7 mux on clk_word, 15:8 sticky flags | 0 | write 1 to bits 15:8 to clear them, other bits zero | |
| 0x13 | ERROR_COUNT | clk_logic | 31:0 | 0 | read only | the checker's saturating bit error count |
| 0x14 to 0x1F | reserved | | | 0 | | |

Each time-out's least accepted value lies above the fixed wait that it bounds, so that no value
that the register takes can make a sequence fail:

| Time-out | Least | Fixed wait that it bounds |
|---|---|---|
| QUALIFY_TIMEOUT | 64 | two good windows of 16 cycles after a first window in which clk_word may start, and the edge count's synchroniser |
| SWITCH_TIMEOUT | 16 | the mux's switch: two enable flops a side on falling edges and the acknowledge's synchroniser, under 8 cycles |
| CAL_TIMEOUT | 512 | nine measurements of up to 36 words (CAL_SETTLE 31, the three words of the decisions' latency and two counted words) and four more for the tracking check |
| ACQUIRE_TIMEOUT | 512 | 32 calm updates of up to 4 words after a slew of 32 codes at a quarter code a word |
| CHECK_TIMEOUT | 64 | the checker's realign word and four clean words after a pull-in of 8 codes, and the status bundle |

Every wait counts down on one 16-bit counter in the sequencer, loaded with the new state's limit on entry, so the largest CAL_TIMEOUT and ACQUIRE_TIMEOUT set its width.

The sticky flags are, from bit 8 up: calibration over-range, qualifier failure, switch time-out,
calibration time-out, acquire time-out, check time-out, watchdog and refused write. A flag is taken on
the same clk_ref edge as the state that it explains.

A write of a value out of range, to a read-only register or to a reserved address, or one made while
`reg_ready` is low, is refused. Nothing held changes, and the refused flag is set. For example, a
write of 64 to PI_CODE, of 15 to SWITCH_TIMEOUT or of 0x0000C090 (an update period of 0) to
CDR_GAINS is refused, and so is the second of two writes on consecutive cycles.

## Offset calibration

With the CTLE muted, each sampler sees only its own offset, and a sampler decides 1 when
inp - inn + (trim - 64) x LSB > 0. The four 7-bit trims are found together by successive approximation
from bit 6 down to bit 0. Each trial waits until the oldest decision that it counts was made CAL_SETTLE
words after the new trims reached the sampler pins (16 words, 32 ns, by default: the trim DAC
settles to half an LSB in 23.7 ns at the slow corners). The trims' register puts a new trim on the
pins a word after the calibration sets it, and the oldest decision in a word is three words older
than the word's read (1.5 ns through the 1:8 tree, the deserialiser's pairs and its word stage), so
the calibration waits CAL_SETTLE + 3 words before it counts 32 decisions of each sampler over two
words: D0 from the odd data bits,
D1 from the even data bits, E0 from the odd edge bits and E1 from the even edge bits. More than 16 ones
means the trim is too high, so the trial bit is cleared.

A tracking check follows. Each measurement steps every trim by one LSB toward balance until its
majority flips between two steps, so the balance lies within that step. The calibration reports done
when all four have crossed. An offset beyond the trim range never crosses, because the trim sits at 0
or 127 and a crossing needs a step that moved. The calibration time-out then ends it, and the
over-range flag is set when a sampler is at a rail without having crossed. A crossing at a rail keeps
the step's other end, which is equally within 1 LSB of balance, so done is never reported on a
railed code. The calibration takes at least 9 measurements of 21 words at the reset CAL_SETTLE.

## CDR

For every pair of consecutive data bits (a, b) that differ, with the edge sample x between them, x = a
means the clock is early (vote +1, code up, a later clock) and x = b means it is late (vote -1). Each
word gives 32 pairs; the first pair uses the previous word's last data and edge bits. The votes of one
update period are summed. The proportional path steps the code by one toward the sum's sign, and the
frequency integrator moves by 2^-ki_shift codes a word toward it, on every non-zero sum. The phase
accumulator adds the integrator every word, and each carry is an integral step. The accumulator is
reset and loaded to half a code, so that a carry rounds to nearest for either sign: a rate of +1 LSB
carries after 32,768 words and one of -1 LSB after 32,769.

Every change of the code goes through a signed pending count, saturated at 7 either way, and the code
moves at most one step a clock: the proportional step, the integral carry, the walk toward PI_CODE
with the override set or before the first acquisition, and the idle advance. A code step changes one
pi_sel line (`pi_code`).

The integrator is averaged over blocks of 2^average_shift words while the loop tracks, and AVERAGE
holds the mean of the last complete block. In idle the phase accumulator adds the average every
clk_ref cycle, so the stored code advances at the learned rate. Until a block has completed since
the loop was last held (after reset, a disable or a failure), the idle advance takes the integrator
instead, because AVERAGE then belongs to an earlier lock or to none. A write of CDR_GAINS restarts
the block, since a block summed over one length and divided by another is no mean, and AVERAGE keeps
its last value until the new block completes. The mean is held within the integrator's range of 1
code a word either way. A held loop also sets its accumulator to half a code, so the first carry of
every acquisition rounds to nearest. A 10 us idle is 5000 cycles, and an
error of 1 ppm in the average would leave the code 5 codes off at the exit, so the average must be
good to a fraction of a ppm. A block of 4096 words averages the integrator's own dither down to that.

The CDR reports settled after 32 updates in a row without a run of 12 or more proportional steps the
same way. A loop that is still slewing toward the data, or beyond its lock range, has long runs; a
dithering loop has runs of a few steps. An update with a zero sum, as on a dead lane, extends no run.

| Figure | Value |
|---|---|
| Update period | 2 words (1 to 4 by register) |
| Delay, sampling to code at the pins | 3.5 word clocks from the start of the sampled word (2 for the samplers' 1.5 ns and the deserialiser, 1 for the vote sum, half a word to pi_sel); the mixers' latches are open while clk_word is low, so the new phase acts at once |
| Loop delay D | 2 update periods (4 to 5 words from the oldest vote of a period) |
| Dither, (2D + 1) | 5 codes peak to peak; the bench sees -3 to +2 codes at 0 ppm (case 1) and -3.7 to +3.7 at 200 ppm either way (case 12), with 0.01 UI rms phase noise in the lane |
| Slew | proportional 0.5 code a word (488 ppm), all sources 1 code a word (976.6 ppm) |
| Lock range | the integrator holds 1 code a word (976.6 ppm) either way; the bench holds 200 ppm either way (case 12) |
| Integrator | 18 bits signed, 16 fractional (1 LSB = 2^-16 code a word = 0.015 ppm), step 2^-9 code a word (1.9 ppm) by default |
| Average | 4096 words by default, 32-bit block sum |

One code is 1/32 UI, so 1 code a word is 1/1024 of the bit rate, 976.6 ppm.

## Checker

The checker predicts every bit from the received bits 7 and 6 (PRBS7, x^7 + x^6 + 1) or 31 and 28
(PRBS31, x^31 + x^28 + 1) before it, across word boundaries. It needs no seed and no word alignment,
and a single wrong bit counts three errors: the bit and the two that it predicts. An all-zero word
counts one more error, because a dead lane of zeros predicts itself. The first word after a realign
only fills the history. The checker locks after 4 clean words in a row and loses lock on a word with
more than CHECKER errors. It realigns (history and lock cleared) whenever the sequencer is not in
CHECK or RUN. Its error count saturates at 2^32 - 1 and counts whether locked or not; CONTROL bit 6
clears it.

## Ports

`lahar_logic`, the top:

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk_ref | in | 1 | 500 MHz reference clock |
| rst_n | in | 1 | asynchronous reset, active low, released synchronously in each domain |
| clk_1g, clk_word | in | 1 | the analog dividers' clocks |
| d, e | in | 8 | the 1:8 outputs, data and edge |
| reg_we, reg_addr, reg_wdata | in | 1, 5, 32 | register write port, on clk_ref |
| reg_rdata | out | 32 | register read data, for reg_addr while reg_ready is high |
| reg_ready | out | 1 | the port takes a write, and reg_rdata holds the register at reg_addr |
| pi_sel | out | 32 | interpolator lines, changed on clk_logic's falling edge |
| trim_d0, trim_e0, trim_d1, trim_e1 | out | 7 each | sampler trims, offset binary |
| ctle_code | out | 4 | CTLE code |
| mute, pd, rstb | out | 1 each | CTLE mute, power-down, divider reset (active low) |
| word_data, word_edge, word_valid | out | 32, 32, 1 | the deserialised words on clk_logic, for benches |
| clk_logic | out | 1 | the muxed logic clock, for benches |
| state | out | 4 | the sequencer's state code |

The lane bench co-simulates `deser`, `cdr`, `pi_code` and `prbs_check` without the rest. Each is
self-contained, with only the ports below.

`deser`: d and e are taken on both edges of clk_1g, and the words change on the rising edge of
clk_word. Bit 8g + j of a word is capture g's d[j] (e likewise), bit 0 the earliest, and edge bit k
lies between data bits k and k + 1.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk_1g, clk_word | in | 1 | clk_word must rise just after a rising edge of clk_1g |
| rst_n | in | 1 | asynchronous reset, active low |
| d, e | in | 8 | the 1:8 outputs |
| data_word, edge_word | out | 32 | the words |
| word_valid | out | 1 | high from the third clk_word edge after rst_n rises |

`cdr`, on one clock (clk_word in the lane bench):

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk, rst_n | in | 1 | clock and asynchronous reset (code 0, integrator 0) |
| word_valid, data_word, edge_word | in | 1, 32, 32 | from deser |
| track | in | 1 | loop closed on the votes |
| advance | in | 1 | loop open, the code advances at the average (idle) |
| hold, hold_code | in | 1, 6 | the code walks to hold_code, one step a clock; hold wins over track and advance |
| load, load_code, load_integrator | in | 1, 6, 18 | synchronous load of the code, the integrator and its average; wins over everything |
| update_period | in | 3 | 1 to 4 words |
| ki_shift | in | 5 | integral step 2^-ki_shift code a word |
| average_shift | in | 4 | average over 2^average_shift words, 10 to 14 |
| code | out | 6 | the code; decode it with pi_code and register the lines before the mixers |
| integrator, average | out | 18 signed | codes a word times 2^16 |
| vote_sum | out | 9 signed | the last update period's sum |
| settled | out | 1 | see above |

To start the CDR from a given code and integrator, hold `load` high for a clock with `load_code` and
`load_integrator` set, then raise `track`.

`pi_code` is combinational: `code` (6 bits) to `sel` (32 bits). Unit cell j has advanced
ceil((code - j) / 16) quarter turns, and its state is Gray-coded on sel[2j] and sel[2j + 1] (00, 01,
11, 10), so every step, the wrap from 63 to 0 included, changes one line. `tools/pi_code.py` is the
same map in Python.

`prbs_check`:

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk, rst_n | in | 1 | clock and asynchronous reset |
| realign | in | 1 | clears the history and the lock while high |
| prbs31 | in | 1 | 1 for PRBS31, 0 for PRBS7 |
| word_valid, data_word | in | 1, 32 | a word that is not valid clears the history |
| loss_threshold | in | 6 | a word with more errors drops the lock |
| count_clear | in | 1 | clears the error count |
| locked | out | 1 | 4 clean words in a row |
| word_errors | out | 6 | errors in the last word |
| error_count | out | 32 | saturating |

## Synthesis and timing

The logic goes through the kit's stock OpenROAD flow (`flow/config.mk`, `flow/lahar_logic.sdc`): the
sign-off bench `flow` runs it to the clock tree, and `make flow` to the routed layout. At the kit's slow
corner (SS, 0.63 V, 100 C) the longest one-word paths are the CDR's, from a deserialised word through
the vote counts, the period sum, its sign and the pending count to the code. The vote counts are
balanced trees (`ones_count`), and the flow leaves the adders to ABC, so the word clock closes with
about 20 ps to spare under a 5 % derate at both corners. The datasheet gives the SDC and the figures.

## The bench

`python3 benches/logic.py --dir RUNDIR` (RUNDIR defaults to `$SIGNOFF_DIR`) builds the RTL with
Verilator, runs the cocotb cases of `tests/logic/` and the reset test in Icarus, and prints one line a
case, then `failures = N` and `cases = M`. It exits non-zero only when it cannot run. The whole bench
takes under a CPU-minute.

The harness (`tests/logic/harness.py`) drives `lahar_logic` as the analog would. It makes clk_1g and
clk_word only while pd = 0 and rstb = 1, from a set delay after rstb rises, with clk_word 30 ps after
clk_1g. At every clk_word rise it decodes the code from pi_sel and asks a lane for the next word with
`lane.word(code, trims, mute)`. The four captures then go out on d and e 1.5 ns later, and any time
without words goes to `lane.idle(seconds)`. The lane is a parameter, so the link model's lane serves as
well as the bench's stub (`tests/logic/lane_stub.py`), an ideal NRZ lane whose data phase drifts at a
set ppm. The stub's samplers see their trims through the trim DAC: each new trim at the pins is
reached exponentially with the DAC's time constant at slow_hot (4.2 ns: `trim_dac.tau_ns` of the trim
DAC's block bench, 4.20 ns at slow_hot on the cells of d817944), from the word clock edge that puts it there, so a decision made early in a
settling sees part of the old trim. The harness reads registers as a host would, waiting for
`reg_ready`. Throughout every case the harness checks that pi_sel is always a valid code and changes one
line at a time, at most once a clock.

| Case | What runs | Passes when |
|---|---|---|
| 1 | bring-up at 0 ppm, sampler offsets inside the trim range | RUN; every trim within 1 LSB of cancelling its offset; mean code within 2 of the lane's centre; 1000 words with no error at the checker or against the bits sent |
| 2 | one sampler's offset beyond the trim range | the calibration ends by its time-out; over-range and time-out flags set; never past the calibration; not reported done; pd asserted |
| 3 | R9: clk_word absent after the dividers are released | qualifier failure flag; FAILED after QUALIFY_TIMEOUT (512) within 4 cycles; clk_logic runs on clk_ref (100 rises in 100 cycles) with no pulse under 900 ps |
| 4 | R9: clk_word with runts of 50 to 200 ps for 400 ns, then good | accepted only after the runts; RUN; no clk_logic pulse under 900 ps |
| 5 | R9: idle requested during the switch, and during calibration | pd rises only with the mux on clk_ref; IDLE reached; clk_logic runs in idle; the exit reaches RUN; no pulse under 900 ps |
| 6 | 0011 data with transitions at the E1 edges and at the E0 edges, the clock 6 codes early and late | the transitions where intended; the first vote sums and a move of at least 4 codes the right way in each of the four runs; the proportional slew, three steps over the words from the first step to the fourth, within 25 % of 0.5 code a word |
| 7 | a dead all-zero lane, calibration bypassed | CHECK reached, the checker never locks, the check time-out fires after CHECK_TIMEOUT (1024) within 4 cycles, RUN never reached |
| 8 | clk_word's edges on clk_ref's, 3 ps rms jitter | accepted; no qualifier failure |
| 9, 10 | lock at +200 and -200 ppm, two average blocks, 10 us idle, exit | integrator and average equal over idle; code advanced within 4 codes of the lane's drift; first error-free word within 128 word clocks of the exit request; RUN again |
| 11 | every out-of-range write and two reserved addresses | each flagged; all 32 addresses read the same before and after; a write in range taken |
| 12 | lock at +200 and -200 ppm, PRBS31, 4000 words | no error, no slip against the bits sent; checker count 0; average within 3 % of the lane's rate |
| 13 | prbs_gen looped into prbs_check, PRBS7 and PRBS31 | no error; a single flipped bit at positions 0, 13 and 31 counts 3 each; lock kept |
| 14 | R9: clk_word stops in RUN | watchdog flag; FAILED with pd 16 to 22 cycles after the stop (16 quiet cycles and the edge count's synchroniser); clk_logic on clk_ref with no pulse under 900 ps |
| 15 | W2: in idle, the integrator loaded with +-1, +-7, +-300 and +-13107 | the first carry after the load within one word of half a code over the rate (32,768 / magnitude words), the same each way within one word, and the step of the rate's sign |
| 16 | W3: the least accepted value of every time-out; bring-up, idle entry, exit and a disable | each value taken; RUN, IDLE, RUN and OFF reached; FAILED never visited; no flag |
| 17 | W4: the calibration with the trim DAC's settling | the words reach word_data 2 word clocks after the lane makes them; the least wait from a trim change at the pins to the oldest decision counted after it is at least 32 ns; every residual within 1 LSB; with CAL_SETTLE = 1 (2 ns) the trims differ with the DAC's settling and equal the first run's with an ideal DAC, so the bench sees a short wait |
| 18 | X1: at +200 ppm in RUN, CDR_GAINS written mid-block with average shifts 14, 10, 13, 11 and 12 in turn (the lower ones past the new block's end), then a 10 us idle and exit | each shift taken; every average within 5 % of the mean of the integrator over the words of its block, each from a whole block; the idle advance within 4 codes of the lane's drift; first error-free word within 128 word clocks of the exit request |
| 19 | X2, X3: bring-up with trim override, with code override and with both, the TRIM registers set to cancel the offsets and PI_CODE at the lane's centre | RUN with no flag and no checker error in 500 words; with trim override no OFFSET_CAL, calibration not reported, the pins at the TRIM registers on the word side throughout; with code override no CDR_ACQUIRE, settled not reported, the lines at PI_CODE throughout; without either, the calibration or the acquisition runs |
| 20 | X4: a 10 us idle requested 2 us after RUN at +200 ppm, before the first block of the average has completed | no complete block at the request; the idle advance within 4 codes of the integrator's rate over the idle; first error-free word within 128 word clocks of the exit request |
| 21 | X4: SWITCH_TIMEOUT raised from 64 to 255 in the first cycles of QUIESCE | QUIESCE lasts at least its 24 cycles; IDLE with no flag |
| 22 | X4: on a dead lane with the calibration bypassed, the integrator loaded with +300 and -300, then two enables with a disable between them, the accumulator left half a carry on before each disable | the first carry after the CDR starts tracking comes after 110 words (half a code over the rate) within one, in both acquisitions and for both signs |
| reset | Icarus: every input driven, reset pulsed | every output at its reset value in reset and after it (pd and the divider reset asserted, mute off, trims at 64, CTLE code 8, code lines at code 0, no word, state OFF), and every register reads its reset value through the port; an X or Z anywhere fails |
