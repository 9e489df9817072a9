# lahar: block interfaces

The contract that every leaf cell in `cells/` keeps, so that the lane closes on any mix of behavioural
(`cells/behavioural/`) and transistor blocks. Buses are bits, LSB first, and every subcircuit ends
`vdd vss`.

## Conventions for every cell
- One `.subckt` a file, `cells/NAME.sp`, named as the block. Transistors only in a listed cell: no B, E, G,
  F, H or XSPICE devices. Devices are ASAP7 FinFETs (`nmos_lvt`, `pmos_lvt`, `_rvt`, `_slvt`; `nfin=`).
- Every resistor is `{VALUE*res_scale}`, every capacitor `{VALUE*cap_scale}`.
- Every net inside a cell, and every output port, carries one `C... NET vss {cwire}`.
- `pd` is active high, CMOS levels: 1 powers the block down (idle), 0 runs it.
- A short comment beside each device says why it has its size.
- A cell file begins with one short line naming the block. Its ports, timing and design reasoning are
  kept in this document (Cell design).
- Mismatch: the CTLE stages and samplers take a subcircuit parameter `mm` (default 0). Each of their
  transistors carries `delvtrand={mm*agauss(0, 0.03/sqrt(NFIN), 1)}` with NFIN its own fin count
  (30 mV/sqrt(nfin) sigma). With `.option seed=N` every instance draws its own, repeatable offsets;
  `mm=0` is the nominal circuit.

## Levels and timing
| Net | Level | Notes |
|---|---|---|
| pads `inp`, `inn` | 0.4 Vppd at the TX, CM 0.50 V (DC coupled, the TX's CM equals the termination's) | channel, 150 fF pad capacitance inside the channel model |
| `nbias` | gate of an `nmos_lvt` diode carrying 10 uA a fin | from `bias`; every tail mirrors it by fin count (the CTLE only 70 % of each tail, see ctle_stage under Cell design) |
| CTLE out | differential, CM 0.45 to 0.55 V at every corner | drives the four samplers |
| bench I/Q clocks | 8 GHz, 0.5 Vppd, CM 0.45 V, 20 ps edges, 50 ohm a side | into both PI mixers |
| PI out | CML differential | into `c2mos` |
| `c2mos` out and all clocks after it | CMOS, 0 to vdd | duty 50 +-1 % |
| sampler `q`, `qb` | CMOS | valid <= 40 ps after clk rises at slow with 10 mV in; held by the SR latch |
| code, trim, sel, mute, pd | static CMOS lines | set by registers (later the logic) |

Sampling phases, of an 8 GHz period (125 ps): D0 on CKI rising (0 deg), E0 on CKQ (90 deg), D1 on CKIb
(180 deg), E1 on CKQb (270 deg). A sampler decides on its `clk` rising edge.

## Cells
| Cell | Ports (before vdd vss) | What it does |
|---|---|---|
| term | inp inn vcm pd | 50 ohm +-15 % a side to the centre tap `vcm`; `vcm` on a capacitor with a >= 25 kohm leg; terminated in idle too |
| bias | iref pd nbias | 20 uA from the bench into a diode; `nbias` as above; idle keeps only the reference diode |
| ctle_stage | inp inn outp outn code0 code1 code2 code3 mute pd nbias | source-degenerated stage; code 0 least peaking, 15 most; `mute`=1 removes the data and keeps the common mode, with the live input pair still in the path (design review S1); stage 2 ties `mute` to 0 |
| sampler | inp inn clk trim0..trim6 q qb pd | StrongARM and SR latch; `q`=1 when inp-inn+Vtrim > 0, Vtrim = (trim-64) x LSB, LSB 1.5 to 2.5 mV, range >= +-100 mV |
| pi_latch | ckc sel0..sel31 l0..l31 lb0..lb31 | the 32 line latches that both mixers share: `l` follows `sel` while `ckc` is low and holds from `ckc` rising; `lb` is its complement |
| pi_mixer | ip in qp qn l0..l31 lb0..lb31 outp outn pd nbias | 16 unit cells on the latched lines, code below |
| c2mos | inp inn out outb pd | CML to CMOS at 8 GHz |
| clkbuf | a y | CMOS buffer; subcircuit parameters `n` (nmos fins of the last stage) and `p` (its pmos fins, `n` when not given) size it per branch |
| clkdummy | c cb | the clock-pin devices of align and the first div2, as a dummy load on CKQ and CKQb |
| align | d0 e0 d1 e1 cki ckib a0 a1 a2 a3 | a0=D0, a1=E0 by one CKI flop; a2=D1, a3=E1 by a CKIb flop then a CKI flop; each output group is D1, E1, D0, E0 in time |
| div2 | ck ckb q qb rstb | static CMOS divide by 2 on `ck` rising; `rstb`=0 parks q=0 |
| demux12 | d ck q0 q1 | the tree cell: two flops and a latch; q0, q1 change together on `ck` rising |

## The interpolator code (design review R3)
A code c in 0..63 moves every sampling clock by c x 5.625 deg (1/32 UI); a larger code is a later clock.
The latch takes 32 lines and both mixers take its outputs. Unit cell j (0..15) has sign line `sel[2j]` =
x and select line `sel[2j+1]` = y, Gray-coded: (x, y) = 00 steers the cell's current to +I, 01 to +Q,
11 to -I, 10 to -Q. Cell j has advanced a_j = ceil((c - j) / 16) quarter turns (a_j mod 4 gives its
state), so each step of the code, the wrap from 63 to 0 included, changes exactly one line. Mixer A
takes (I, Q) on (ip/in, qp/qn); mixer B takes (Q, Ib), so one code moves all four phases together.

## Cell design

### term
The centre tap `vcm` is set near 0.50 V by a 30 kohm leg from vdd to vss when nothing drives it. The
DC-coupled transmitter (CM 0.50 V through 25 ohm) overrides the leg's 6.1 kohm source. `pd` is taken
for the common port list and is not used, so the line stays terminated and the leg stays on in idle.
The leg costs 0.7 V^2 / 30 kohm = 16 uW at typical and 21 uW at fast_cold (design review R6).

### bias
The reference flows into a 2-fin diode at 10 uA a fin, which stays on in idle. An NMOS mirror and a
PMOS mirror copy it six times into the 12-fin `nbias` diode, so a tail of N fins on `nbias` carries
about N x 10 uA. The output resistance is the 1/gm of that diode, about 0.9 kohm, with 0.5 pF of
decoupling. In idle (`pd` = 1) the mirror gate is parted from the reference and grounded, the PMOS gate
is pulled to vdd and `nbias` is grounded, so only the reference diode (20 uA) runs.

### ctle_stage
The fixed resistor Rs between the two sources sets the DC gain gm RL / (1 + gm Rs / 2). The capacitance
from each source to vss, C0 plus the code-switched binary capacitors, sets the zero at
1 / (2 pi Rs Cdiff), where Cdiff is half the capacitance a side. Code 0 puts the zero near 4 GHz and
code 15 near 1 GHz.

A fixed tail current into resistive loads moves the output CM by +-15 % of the load drop with the
resistors and by +-5 % with vdd, which cannot hold 0.45 to 0.55 V (0.665 - 1.15 x 0.2 = 0.435 V at
slow, 0.735 - 0.85 x 0.2 = 0.565 V at fast). We therefore mirror 70 % of each tail from `nbias` by fin
count and trim the other 30 % with a common-mode loop that holds the output CM at 0.714 vdd (0.475 to
0.525 V).

The CM amplifier's input offset adds straight to the output CM, and at the supply's ends the reference
is only about 25 mV from the window's edge. Its pair and mirror are therefore 96 fins each. Both run in
weak inversion, where the mirror's gm is 0.93 of the pair's, so the offset is 5.9 mV sigma and 3 sigma
with the systematic error (-3.1 to +1.0 mV) stays inside the window. The pair and the mirror are rvt.
The rvt mirror puts its diode near the level that `ncm` needs, and the rvt pair keeps its sources low
enough for Na2 to stay saturated at slow_hot. The OTA keeps its 20 uA. With 2-fin devices the offset was
about 41 mV sigma, and the output CM of 3 to 8 of the 32 stages of the 16 named seeds left the window
at each corner (note "ctle_stage: the common-mode loop's offset put the output CM outside its window").
`benches/blocks/ctle_ac.py CORNER DIR --seeds 16` prints the output CM of both stages for each seed.

`mute` = 1 opens the series PMOS switches from the input pins and closes a shunt PMOS across the pair's
gates, which stay at the pins' common mode through 50 kohm.

### sampler
The sampler resets while `clk` is low. The trim code is offset-binary, with `trim0` the LSB and 64 for
no trim.

The trim (design review R7) is a second input pair, a copy of the input pair in type and fins with its
own copy of the tail, on the same integration nodes. Its gates `tp` and `tn` sit near the input common
mode (0.714 vdd) and carry a differential voltage from a resistive DAC, Vtp - Vtn = 2 (trim - 64) vdd
G0/Gt, with G0 the conductance of one LSB and Gt the total conductance at each node. At the decision
threshold both pairs are unbalanced by the same amount the other way round, so the threshold is
inp - inn = -(Vtp - Vtn) whatever the pairs' nonlinearity. The LSB is 2 vdd G0/Gt = vdd/350 at unit pair
gain, a resistor ratio times the supply, so it does not depend on `res_scale` or `cap_scale`. Each pair has
its own tail, so a trim common mode away from the input's (input CM 0.45 to 0.55 V) moves the pair
currents little. With one shared tail the lower pair starved and the LSB fell to 1.56 mV at slow_hot
(note "sampler: trim LSB fell out of the window"). From the thresholds themselves,
`benches/blocks/sampler_bench.py --part trim` at typical and slow_hot gives an LSB of 1.87 to 2.08 mV
over input CM 0.45 to 0.55 V, a range of at least -119.9 to +117.2 mV, and steps of 1.7 to 2.2 mV at the
carries.

Each side of the DAC (design review V4) is an R-2R ladder with R = 82 kohm, driven by the bit
inverters: `u_k` (trim_k) drives the ladder of `tp` and `t_k` (its complement) the ladder of `tn`. A
ladder gives vdd code/128 behind R, so it stands in for the 128 G0 of binary-weighted legs, with
G0 = 1/(128 R). At each of `tp` and `tn` a shunt of 436 G0 to vddt and one of 136 G0 to vss attenuate
it and set the mid code at 0.714 vdd, with Gt = 700 G0 (15 kohm). The ladder of `tp` ends in 2R to vss
and that of `tn` in 2R to vddt, so the `tn` ladder gives vdd (128 - code)/128 and the zero falls at
code 64. The largest resistor is 164 kohm. The first DAC had binary-weighted legs of up to 10.5 Mohm,
which could not be drawn (note "sampler: trim DAC resistors that could not be drawn").

Every leg of a ladder sees 2R, so the bit switches are all alike: a 2-fin pull-down, and an 8-fin
pull-up behind a 4-fin header, about 2.7 kohm either way at typical. The legs are 161 kohm, 2R less
3 kohm, which lies between the switches' 2.7 kohm at typical and 3.9 kohm at slow_hot. What is left of
the switches' spread sets the worst step, at the carry from 63 to 64. Each bit has its own pd header,
because a ladder's supply current moves with the code (21.5 to 33.6 uA at typical). Through one shared
header that current moved the supply of every leg and the bits' steps no longer added. A bit's own
header carries only the current of its high leg and acts as part of that leg. The shunts and the
`tn` termination keep the 16-fin header `vddt`.

ASAP7 has no resistor device, so the cells' resistors are ideal. For the DAC we assume a thin-film
layer of 500 ohm/sq drawn 0.2 um wide, with 0.5 fF/um2 of drawn area to the substrate counting the
fringe of both edges. That is 0.04 fF a kohm, 6.4 fF on a 161 kohm leg. The DAC's resistors come to
about 3.8 Mohm a sampler (7,500 squares). The cell places half of each resistor's capacitance at either
end, which keeps the line's Elmore delay, and sums the halves at each node, so the model adds no node.
In a working run at slow_hot, splitting every resistor into two halves with its capacitance at the
ends and the middle moved the worst settling from 23.74 to 23.66 ns, and three times the capacitance
gave 28.4 ns.

The DAC is slow on purpose (15 kohm on 200 fF a node, kT/C 0.16 mV at 105 C, a time constant of 3 ns at
typical). The block bench `benches/blocks/trim_dac.py` takes one sampler without mismatch, with its
clock stopped. It reads Vtp - Vtn from an operating point at every code, then holds the codes 64, 63,
64, 0, 127 and 0 for 50 ns each and takes the time after each step until Vtp - Vtn stays within half an
LSB of its final value. The carry from 63 to 64 is one LSB but takes 11 to 15 ns, because the ladders'
inner nodes swing by up to vdd and pull Vtp - Vtn about 8 LSB away (typical) before they settle. Every
step settles within the calibration's wait of 16 words (32 ns). The step error is the worst over all
codes of a step less one LSB, and the sum error compares every code with the sum of the bits' own steps,
which the sampler bench's DAC run assumes (within 0.1 LSB). The table is from `trim_dac.py` at each
corner on the DAC of commit 1b4b0e0, which later changes of the sampler leave as it is.

| Corner | LSB (mV) | Range (mV) | Step error (LSB) | Sum error (LSB) | Settling, 0 to 127 (ns) |
|---|---|---|---|---|---|
| typical | 2.002 | -128.1 to +126.1 | +0.077 | 0.0012 | 17.98 |
| slow_hot | 1.898 | -121.4 to +119.6 | -0.077 | 0.0017 | 23.74 |
| slow_cold | 1.901 | -121.7 to +119.8 | +0.046 | 0.0015 | 23.74 |
| fast_cold | 2.104 | -134.6 to +132.6 | +0.129 | 0.0009 | 13.01 |

The resets leave the latch's nodes a little apart at slow_hot, by the last decision: `a` and `b` 6 to
9 mV, `dip` and `din` about 1 mV, in the 42 ps of `clk` low. That memory moved the threshold 4 to 6 mV
with the direction of a slow ramp (note "sampler: the threshold depends on the ramp's direction at
slow_hot"). Two pmos equalizers gated by `clk`, 2 fins from `a` to `b` and 8 fins from `dip` to `din`,
remove it. The block bench's part `memory` ramps one sampler up and down, clocked through the lane's
clock buffer, and requires the two thresholds within 1 mV.

With `pd` = 1 the internal clock stays low, so the latch is in reset with both latch outputs high, and
every driver of the SR latch is off. A 1-fin nmos then parks `q` low and the keeper holds `qb` high.
Without it the lane's idle operating point put `q` = `qb` at 0.347 V, the keepers' metastable point,
drawing 3.39 uA a sampler (typical). The DAC headers open, leaving only leakage (62 nA typical, 0.66 uA
slow_hot, from `benches/blocks/sampler_bench.py --part pd`).

The sampler bench gives the pin loads: about 9 to 12 fF on `clk` (tail, resets and pass gate) and 2.1
to 2.9 fF a side on `inp` and `inn`, clocked. `q` and `qb` are driven by 8-fin slvt pull-ups and
pull-downs and see 1 fF in the bench.

### pi_latch
The 32 line latches of the interpolator sit in one cell that both mixers share, so that one bank of
latches, not one in each mixer, is simulated and built. Each line has a 2 + 2 fin pass gate, open while
`ckc` is low, a 1-fin inverter that gives the complement and a 1-fin rvt keeper that holds the line
while `ckc` is high. The pass gate writes over the keeper at every corner. `l` and `lb` go straight to
the switch gates of both mixers, which draw no static current, so the 1-fin inverters are enough. A
local pair of 2-fin inverters makes the latch clock for the 64 pass-gate fins of each phase. In the
lane `ckc` is the 500 MHz word clock (`ckword`).

| Timing (pi_latch bench, worst corner) | Value |
|---|---|
| `sel` to `l` while `ckc` is low | 9.8 ps (slow_hot) |
| `ckc` falling to `l`, for a `sel` change held while `ckc` was high | 60 ps (slow_hot) |
| a `sel` change 50 ps after `ckc` rises | held; a line moves by at most 54 mV (slow_hot) and its keeper restores it |

The logic should therefore change `sel` while `ckc` is high, from 50 ps after its rising edge, so that
both mixers take the new code together when `ckc` falls.

### pi_mixer
Each mixer has 16 unit cells. A unit cell is a tail of 2 lvt fins mirrored from `nbias` (20 uA) and a
two-level switch tree of 12-fin slvt switches that steers the tail to one of four shared pairs (+I,
+Q, -I, -Q). The sign line x sets level 1 (`lb[2j]` to branch p, `l[2j]` to branch m), and the select
line y sets level 2 (from p, `lb[2j+1]` to +I and `l[2j+1]` to +Q; from m, `l[2j+1]` to -I and
`lb[2j+1]` to -Q), so the Gray code of the lines needs no decode. Two switches in series drop about
20 mV at 20 uA, which leaves the tail its headroom under the pair sources.

The pairs are 16-fin slvt devices, 20 uA a fin when all 16 units steer to one pair. Their gates sit at
the bench's clock CM of 0.45 V, which leaves 0.15 to 0.3 V of source voltage for the switches and the
tail. The loads are 700 ohm: 16 units drop 0.22 V, so the output CM of about 0.57 V keeps the pairs
saturated over the swing. With 40 fF on each output the output time constant is about 34 ps, so the I
and Q edges (20 ps long and 31 ps apart) overlap and their weighted sum interpolates.

Each pair source carries a 1-fin bleed of 10 uA, because a pair that no unit steers to otherwise
floats and follows its gates exponentially, which stalled the solver (note "pi_mixer: floating pair
sources stalled the solver"). The bleeds are equal on +I and -I, +Q and -Q, so they cancel in
`outp` - `outn`. `nb` is decoupled by 50 fF against the tails' drain kick at 16 GHz. With `pd` = 1 the
tail gates are parked at vss, and the lines hold their state in the latch.

### c2mos
Each input is AC-coupled onto a stage-1 inverter whose input is biased, through a large resistor, at
the trip point of a replica inverter with its input tied to its output. The signal is thus centred on
the threshold of stage 1, and of the identical stage 2, at every corner and for any input CM. No
signal reaches the bias, because the replica sets it rather than the stage's own output. Two such
chains, cross-coupled by weak inverters after stages 2 and 3, make `out` and `outb` complementary and
take both crossings from the differential signal. `out` follows inp - inn > 0.

With `pd` = 1 the stage-1 footer is off, the stage-1 outputs are pulled to vdd and the fighting halves
of the cross-couples are cut by 4-fin switches (twice the fins that they carry), so there is no static
current and `out` = `outb` = 0.

### clkbuf
clkbuf is two inverters, so `y` follows `a`. The first stage has n/2 fins of each type, so that both
stages work at a similar fan-out and their rise and fall asymmetries, which move the duty in opposite
senses, cancel (note "clkbuf: a small first stage moved the duty at slow"). The last stage has `n`
nmos fins and `p` pmos fins (`p` = `n` when it is not given).

| Branch in rx_afe | n | p | Load |
|---|---|---|---|
| CKI, CKIb, CKQ, CKQb (8 GHz) | 16 | 22 | a sampler clock pin, and align and the first div2 or their dummy |
| 4 GHz and 2 GHz tree clocks | 4 | n | four or eight demux12 clock pins |

The 8 GHz branches take 16 fins, which bring the sampler pins within 3 % of vdd of both rails at every
corner, where 4 fins left them up to 24 % short at slow_hot (note "clkbuf: the 8 GHz buffers were too
weak for the sampler pins"). Their pull-up is stronger than their pull-down, because the sampler's
pin loads its rising edge more than its falling edge (note "clkbuf: equal fins left the duty low at
the sampler pins").

### clkdummy
A dummy load for CKQ and CKQb, so that the four 8 GHz branches carry equal loads. CKI and CKIb each
drive align and the first div2 besides their sampler. Each align flop puts 3 nmos and 3 pmos fins of
transmission gate on each of its two clocks, and the div2 puts 3 + 3 fins of clocked C2MOS devices on
each, so each of CKI and CKIb carries 21 nmos and 21 pmos fins of gate. clkdummy puts the same fins on
`c` and on `cb`. Because the flops' data leave a real device's channel at vss or at vdd about half the
time each, the dummy ties the channels of 11 fins of each type to the rail where that device conducts
(nmos at vss, pmos at vdd) and of the other 10 fins to the opposite rail. Devices with the same
terminals are merged into one, which is the same circuit at a fraction of the simulation cost.

### align
The table gives the edges of each sample through align (design review R1), with t = 0 at a CKI rise
and a 125 ps period.

| Sample | Sampled at (ps) | Captured at (ps) | Handed to CKI at (ps) | Output |
|---|---|---|---|---|
| D0 | 0 (CKI) | 125 (CKI) | | a0 |
| E0 | 31.25 (CKQ) | 125 (CKI) | | a1 |
| D1 | 62.5 (CKIb) | 187.5 (CKIb) | 250 | a2 |
| E1 | 93.75 (CKQb) | 187.5 (CKIb) | 250 | a3 |

Each sampler output changes one clk->q after its edge (20 ps at fast_cold to 41 ps at slow_hot in the
lane) and holds for a period. A data sample so has 125 ps less its clk->q of setup and its clk->q of
hold, and an edge sample 94 ps less its clk->q of setup and 31 ps more than its clk->q of hold. Once
the 8 GHz buffers drove the pins rail to rail, the samplers' clk->q at fast_cold left only 15 ps of
hold on the data flops, so two minimum inverters now sit in front of each data flop and add about 7 ps
there (note "align: hold from the samplers at its limit at fast_cold"). The edge flops take their
samplers' outputs directly. In lock the edge samplers decide on the data crossings, where a small input
makes their clk->q long, and one E0 decision of about 62 ps at slow_hot left 14.0 ps of setup through
the inverters (46.6 ps without them, lane bench with the loop closed). The benches read this handoff at
the flops' inputs. The first retiming, D0 on CKIb and D1 on CKI, left 62.5 ps less clk->q (21 to
23 ps at the slow corners), under this flop's setup there, and the lane lost 2 to 22 bits at the slow
corners (note "align: setup at the slow corners").

On one CKI edge, a0 and a1 carry D0 and E0 of the 8 GHz cycle before it, and a2 and a3 carry D1 and E1
of the cycle before that one. In time each output group (a2, a3, a0, a1) is D1, E1, D0, E0, so E1 lies
between the D1 and the D0 of its group and E0 follows the group's D0. Logic that pairs an edge with its
data must use this order (design review S2).

The flops are static master-slave flops with transmission gates, positive edge on C. C and CB are the
two clock ports themselves (CKI and CKIb, swapped for the two CKIb flops), so there is no local clock
inverter and the flops rely on CKI and CKIb being complementary, which the clock repair of design
review L2 made them (CKI rises within 0.63 ps of CKIb's fall at every corner). Every node is driven at DC, because the first cut with TSPC flops held nodes on leakage alone and
did not find its operating point (note "align: DC operating point does not converge with TSPC flops").
Each flop puts 4 gates on C and 4 on CB, so CKI and CKIb carry equal loads (24 gates each).

### div2
div2 is a master-slave toggle flop of C2MOS latches on the complementary pair `ck`, `ckb`. C2MOS
clocked gates are race-free under the ck/ckb overlap of a one-gate skew, because only the pull-downs
or only the pull-ups of master and slave conduct together, so the next stage can take this stage's
`q` and `qb` directly as its `ck` and `ckb`. In the chain, stage 1 takes ck = CKIb and ckb = CKI, and
stage n+1 takes `q` and `qb` of stage n. `q` and `qb` toggle about two gate delays after `ck` rises,
`qb` about one inverter ahead of `q`.

The loop has three inversions. qbi goes through the master's clocked NAND (open while ck = 0) to mn,
through the slave's clocked inverter (open while ck = 1) to sb, and through a NAND with `rstb` back to
qbi. Keepers make both latches static.

`rstb` = 0 forces mn = 1, because both master gates are NANDs with `rstb`, and qbi = 1. A 1-fin nmos on
an inverted copy of `rstb` also pulls sb to 0, so `q` = 0 and `qb` = 1 with the clock running, stopped in
either state, or parked with ck = ckb = 0. The last is the idle state of stage 1, because the c2mos parks
both CKI and CKIb low, and there the slave and its keeper both let go of sb (note "div2: the slave node
floated in idle"). The reset device puts one junction on sb and moves ck->q by 0.2 ps. On release the master already
holds "next q = 1", so `q` rises on the first `ck` rising edge that follows a ck-low phase after the
release. All four chained stages rise together on that edge of stage 1's clock, so the divided clocks
restart in a known phase. At slow_hot and slow_cold `rstb` must rise at least 30 ps before a `ck`
rising edge for that edge to give the first `q` rise (at 20 ps the next edge gives it).

The forward path (clocked NAND, slave clocked inverter, NAND) has 2 lvt fins a device. At slow_hot
ck->q is 29 to 38 ps and ck->qb 20 to 23 ps, and stage 1 still divides 16 GHz, twice the 8 GHz it sees.
More fins would only add CKI and CKIb load and power. The output inverters drive the next stage's
clock pins (4 gates, about 0.25 fF) and a clock buffer's input.

### demux12
demux12 is the 1:2 demultiplexer of "A Low Power 2.5 Gbps 1:32 Deserializer in SiGe BiCMOS
Technology" (Tobajas et al., Section IV.A, Fig. 7) in static transmission-gate latches, with two
flip-flops and a latch. Both edges of `ck` capture `d`, which carries one bit every half period. `q1`
is `d` sampled at ck rising, through a rising-edge flop (latches la, lb), and is the later bit. `q0` is
`d` sampled at the previous ck falling, through a latch (lc) and a rising-edge flop (ld, le), and is the
earlier bit. A stream ..., b(2k), b(2k+1), ... so leaves as `q0` = b(2k), `q1` = b(2k+1). Both outputs
change together, one pass gate plus one inverter after `ck` rises, because lb and le have the same
structure and load.

Each latch is a pass gate into its storage node, an inverter, and a clocked inverter from the inverter's
output back to the storage node, which is on only while the pass gate is off. That is 8 devices a latch
against 10 for a C2MOS latch, and the cell has 44 devices, so the tree has 528. Such a latch inverts,
so path 1 (two latches) keeps the polarity of `d` and path 0 (three latches) would not. ld therefore
has two inverters in series and closes its loop with a pass gate from the second one. It is the latch
with half a period to settle (it takes lc's held bit while ck = 0), so the extra inverter costs no
timing. Every storage node is driven, through its pass gate or its keeper, with `ck` stopped at either
level.

A weak unclocked keeper, as in pi_latch (6 devices a latch), cannot be used. A 1-fin rvt keeper holds
the storage node at 0.29 to 0.31 vdd against a 1-fin inverter writing a 1 through a 1-fin pass gate,
and at 0.56 to 0.58 vdd with 2 fins, at every corner. So the nf = 1 cells would not write at all and
the nf = 2 cells would write slowly (note "demux12: a weak keeper does not write at one fin").

The pin `ck` sees one local inverter (2 nf fins a side), which makes ckn, and a second inverter makes
ckp from it. In a latch transparent while ck = 1 the pass gate takes ckp on its nmos and ckn on its
pmos, and the keeper takes them the other way round. Each phase carries 5 nf + 5 fins of gate, as in the
C2MOS cell, and the pin sees the same inverter. During the one-inverter skew between ckn and ckp both
pass gates of a master and its slave conduct through one device each. A bit that races through must also
cross the master's inverter within that skew, which it does not at any corner
(`benches/blocks/demux_tree.py` checks every bit, and the hold need is at most 2.4 ps at every corner).

The parameter `nf` sets the fins of every forward device (the pass gates, the storage and output
inverters, and ld's second inverter), so one cell serves both stages of the tree, each sized to its
rate (per-stage scaling, the same paper, Section IV.E). The four 4 GHz cells (8 Gb/s in) take nf = 2
and the eight 2 GHz cells (4 Gb/s in) take nf = 1. The keepers, ld's first inverter and its feedback
gate are 1 fin at both sizes. The cell's own setup and hold needs at slow_hot
(`benches/blocks/demux_aperture.py`) are well inside the distances that the tree gives them
(`benches/blocks/demux_tree.py` at slow_hot).

| Size | Setup need, rising / falling capture | Hold need, rising / falling capture | Distance, setup / hold |
|---|---|---|---|
| nf = 2 | 3.6 / 4.4 ps | 2.4 / 1.6 ps | 78.2 / 42.6 ps (align to 4 GHz) |
| nf = 1 | 5.8 / 6.6 ps | 0.2 / -0.6 ps | 125.3 / 109.0 ps (4 GHz to 2 GHz) |

In the tree, the first stage A(k) is a demux12 with nf = 2 on align's stream a(k) (k = 0 to 3, 8 Gb/s),
clocked by the 4 GHz clock (qb of the first div2, buffered). The second stage B(k, p) has nf = 1 and
takes A(k).q(p), clocked by the 2 GHz clock (qb of the second div2, buffered). A(k).q0 carries a(k)[2m]
and A(k).q1 carries a(k)[2m+1]. In each 2 GHz cycle j the four outputs of stream k, read in the order
of the table, are four consecutive bits of a(k), earliest first.

| Output | Bit |
|---|---|
| B(k,0).q0 | a(k)[4j] |
| B(k,1).q0 | a(k)[4j+1] |
| B(k,0).q1 | a(k)[4j+2] |
| B(k,1).q1 | a(k)[4j+3] |

Because a2 runs one CKI cycle behind a0 (see align), the data word of the cycle in 16 Gb/s order is
a2[4j], a0[4j], a2[4j+1], a0[4j+1], ..., a0[4j+3]. The cycle boundary (which CKI cycle is 4j) is set by
the dividers' restart phase after `rstb`. `benches/blocks/demux_tree.py` checks the order bit for bit
at every corner.

### rx_afe
rx_afe joins the leaf cells into the lane's analog front end and 1:8 demultiplexer. It is included by
the decks and is never listed as a cell. Each block group has its own supply port, so that the
benches can meter it on its own.

| Ports | What they carry |
|---|---|
| inp inn | the pads |
| ckip ckin ckqp ckqn | the bench's 8 GHz I and Q clocks |
| iref | the 20 uA reference |
| c0..c3, mute, pd, rstb | CTLE code (both stages), mute, power-down, divider reset |
| td0_0..6, te0_0..6, td1_0..6, te1_0..6 | the trims of the samplers D0, E0, D1 and E1 |
| sel0..sel31 | the interpolator's lines, latched on `ckword` rising |
| d0..d7, e0..e7 | the 1:8 outputs at 2 Gb/s |
| ck1g, ckword | the 1 GHz and 500 MHz clocks |
| vdd_term, vdd_bias, vdd_ctle, vdd_samp, vdd_pi, vdd_c2mos, vdd_clk, vdd_align, vdd_div, vdd_demux | one supply a block group |

The 1:8 outputs follow align's order, so each output group is D1, E1, D0, E0 in time. `d[2i]` is D1 of
CKI cycle i-1 and `d[2i+1]` is D0 of cycle i, `e[2i]` is E1 of cycle i-1 and `e[2i+1]` is E0 of cycle
i, so `e[j]` is the edge just after data bit `d[j]`.

One pi_latch on `ckword` feeds both mixers. Each c2mos output drives one 8 GHz clkbuf branch (n = 16,
p = 22) to one sampler. The four fastest branches see equal loads, as in the tree deserialiser: CKI
and CKIb also drive align and the first divider, so CKQ and CKQb carry a clkdummy. align and the
first divider take CKI and CKIb as their complementary pair. The two come from one c2mos's
complementary outputs through equal branches, so CKI rises within 0.7 ps of CKIb's fall at every
corner (clock-tree bench). The first divider runs on CKIb, so its edges fall mid-window of align's
CKI-launched streams. Each 1:2 stage is clocked by the complement (`qb`) of its divider, so it
launches on the edge opposite to the next divider's toggle and every divided edge falls mid-window of
the stream that it captures (design review R1, R2).

The clock-tree bench (`benches/blocks/clock_tree.py`) takes the clock section of rx_afe with its
real loads and measures the 8 GHz phases at the sampler pins at codes 0, 21 and 42. Verification
requires, at every corner, each spacing (CKI to CKQ, CKQ to CKIb, CKIb to CKQb, CKQb to CKI, rising
crossings of vdd/2) within 1 ps of 31.25 ps, both levels within 5 % of vdd of the rails and the duty
at vdd/2 within 50 +-1 %.

| Corner | Spacings (ps) | Levels (V) | Duty (%) | Clock buffers, all branches (mW) |
|---|---|---|---|---|
| typical | 31.20 to 31.29 | -0.015 to 0.718 | 50.08 to 50.24 | 0.249 |
| slow_hot | 31.20 to 31.29 | -0.004 to 0.678 | 49.99 to 50.05 | 0.193 |
| slow_cold | 31.23 to 31.28 | -0.013 to 0.683 | 50.09 to 50.22 | 0.189 |
| fast_cold | 31.18 to 31.31 | -0.019 to 0.757 | 50.17 to 50.35 | 0.328 |

Note that the hold from the data samplers into align equals the samplers' clk->q, which the sharp
clock edges shorten. At fast_cold it is 15.4 ps in the clock-tree bench and 15.0 ps in the lane
(18.1 and 18.0 ps with the former 4-fin buffers), right at the 15 ps that the lane requires.
