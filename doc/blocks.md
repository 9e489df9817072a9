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
| pi_mixer | ip in qp qn ckc sel0..sel31 outp outn pd nbias | 16 unit cells, code below; lines latched on `ckc` rising |
| c2mos | inp inn out outb pd | CML to CMOS at 8 GHz |
| clkbuf | a y | CMOS buffer; subcircuit parameter `n` (fins of the last stage) sizes it per branch |
| align | d0 e0 d1 e1 cki ckib a0 a1 a2 a3 | a0=D0, a1=E0 by one CKI flop; a2=D1, a3=E1 by a CKIb flop then a CKI flop; each output group is D1, E1, D0, E0 in time |
| div2 | ck ckb q qb rstb | static CMOS divide by 2 on `ck` rising; `rstb`=0 parks q=0 |
| demux12 | d ck q0 q1 | the tree cell: two flops and a latch; q0, q1 change together on `ck` rising |

## The interpolator code (design review R3)
A code c in 0..63 moves every sampling clock by c x 5.625 deg (1/32 UI); a larger code is a later clock.
The mixers take 32 lines: unit cell j (0..15) has sign line `sel[2j]` = x and select line `sel[2j+1]` = y,
Gray-coded: (x, y) = 00 steers the cell's current to +I, 01 to +Q, 11 to -I, 10 to -Q. Cell j has
advanced a_j = ceil((c - j) / 16) quarter turns (a_j mod 4 gives its state), so each step of the code,
the wrap from 63 to 0 included, changes exactly one line. Mixer A takes (I, Q) on (ip/in, qp/qn); mixer B
takes (Q, Ib), so one code moves all four phases together.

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

`mute` = 1 opens the series PMOS switches from the input pins and closes a shunt PMOS across the pair's
gates, which stay at the pins' common mode through 50 kohm.

### sampler
The sampler resets while `clk` is low. The trim code is offset-binary, with `trim0` the LSB and 64 for
no trim.

The trim (design review R7) is a second input pair, a copy of the input pair in type and fins with its
own copy of the tail, on the same integration nodes. Its gates `tp` and `tn` sit near the input common
mode (0.714 vdd) and carry a differential voltage from a resistive DAC, Vtp - Vtn = 2 (trim - 64) vdd
G0/Gt, with G0 the conductance of the LSB leg and Gt the total conductance at each node. At the decision
threshold both pairs are unbalanced by the same amount the other way round, so the threshold is
inp - inn = -(Vtp - Vtn) whatever the pairs' nonlinearity. The LSB is 2 vdd G0/Gt = vdd/350 at unit
pair gain, a resistor ratio times the supply, so it does not depend on `res_scale` or `cap_scale`.
Each pair has its own tail, so a trim common mode away from the input's (input CM 0.45 to 0.55 V)
moves the pair currents little. With one shared tail the lower pair starved and the LSB fell to
1.56 mV at slow_hot (note "sampler: trim LSB fell out of the window"). The sampler bench gives an LSB
of 1.82 to 2.18 mV over the corners and input CM 0.45 to 0.55 V, and a range of at least -116 to
+114 mV.

The DAC legs are driven in antiphase (`t_k` to `tp`, its complement to `tn`), so the total conductance
to the supply, and with it the header drop, does not depend on the code. The switch of leg k has fins
in step with its weight, so switch resistance scales every weight alike. The DAC is slow on purpose
(15 kohm Thevenin on 200 fF a node, kT/C 0.2 mV). A code step of 63 LSB settles to 0.5 LSB in 15 ns at
typical and 19 ns at slow, and the calibration must wait that out.

With `pd` = 1 the internal clock stays low, so the latch is in reset with both latch outputs high and
the SR latch holds `q` and `qb`. The DAC header opens, leaving only leakage (58 nA typical, 0.58 uA
slow_hot). Note that at DC the SR latch can settle at its metastable point (`q` = `qb` at about vdd/2,
about 3 uA through its keepers), so a deck must clock the sampler once before it reads `q` or a supply
current.

The sampler bench gives the pin loads: about 9 to 12 fF on `clk` (tail, resets and pass gate) and 2.1
to 2.9 fF a side on `inp` and `inn`, clocked. `q` and `qb` are driven by 8-fin slvt pull-ups and
pull-downs and see 1 fF in the bench.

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
lane) and holds for a period. Each sample so has 94 to 125 ps less its clk->q of setup, and its clk->q
of hold (at least 20 ps). The first retiming, D0 on CKIb and D1 on CKI, left 62.5 ps less clk->q (21 to
23 ps at the slow corners), under this flop's setup there, and the lane lost 2 to 22 bits at the slow
corners (note "align: setup at the slow corners").

On one CKI edge, a0 and a1 carry D0 and E0 of the 8 GHz cycle before it, and a2 and a3 carry D1 and E1
of the cycle before that one. In time each output group (a2, a3, a0, a1) is D1, E1, D0, E0, so E1 lies
between the D1 and the D0 of its group and E0 follows the group's D0. Logic that pairs an edge with its
data must use this order (design review S2).

The flops are static master-slave flops with transmission gates, positive edge on C. C and CB are the
two clock ports themselves (CKI and CKIb, swapped for the two CKIb flops), so there is no local clock
inverter and the flops rely on CKI and CKIb being complementary, which they are not yet (design review
L2). Every node is driven at DC, because the first cut with TSPC flops held nodes on leakage alone and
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

`rstb` = 0 forces mn = 1, because both master gates are NANDs with `rstb`, and so sb = 0, qbi = 1,
`q` = 0 and `qb` = 1 with the clock running or stopped in either state. On release the master already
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
Technology" (Tobajas et al., Section IV.A, Fig. 7) in static C2MOS, with two flip-flops and a latch.
Both edges of `ck` capture `d`, which carries one bit every half period. `q1` is `d` sampled at ck
rising, through a rising-edge flop (latches la, lb), and is the later bit. `q0` is `d` sampled at the
previous ck falling, through a latch (lc) and a rising-edge flop (ld, le), and is the earlier bit. A
stream ..., b(2k), b(2k+1), ... so leaves as `q0` = b(2k), `q1` = b(2k+1). Both outputs change together,
one C2MOS stage plus one inverter after `ck` rises, because lb and le have the same structure and load.

The pin `ck` sees one local inverter (2 nf fins a side), which makes ckn, and a second inverter makes
ckp from it. In a latch transparent while ck = 1 the forward clocked inverter takes ckp on its nmos and
ckn on its pmos, and the keeper takes them the other way round. The one-inverter skew between ckn and
ckp is an overlap that C2MOS tolerates, because only the pull-downs, or only the pull-ups, of two
cascaded stages conduct during it.

The parameter `nf` sets the fins of every forward device, so one cell serves both stages of the tree,
each sized to its rate (per-stage scaling, the same paper, Section IV.E). The four 4 GHz cells (8 Gb/s
in) take nf = 2 and the eight 2 GHz cells (4 Gb/s in) take nf = 1. The keepers are 1 fin at both sizes.
The cell's own setup need at slow_hot (`benches/blocks/demux_aperture.py`) is well inside the distance
that its handoff gives, and its hold need is negative at both sizes.

| Size | Setup need, rising / falling capture | Distance in the lane's handoff |
|---|---|---|
| nf = 2 | 13 / 16 ps | 76 to 78 ps (align to 4 GHz) |
| nf = 1 | 21 / 28 ps | about 120 ps (4 GHz to 2 GHz) |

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
