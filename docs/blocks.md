# lahar: block interfaces

The contract that every leaf cell in `cells/` keeps, so that the lane closes on any mix of behavioural
(`cells/behavioural/`) and transistor blocks. Ports follow the architecture plan; buses are bits, LSB
first; every subcircuit ends `vdd vss`.

## Conventions for every cell
- One `.subckt` a file, `cells/NAME.sp`, named as the block. Transistors only in a listed cell: no B, E, G,
  F, H or XSPICE devices. Devices are ASAP7 FinFETs (`nmos_lvt`, `pmos_lvt`, `_rvt`, `_slvt`; `nfin=`).
- Every resistor is `{VALUE*res_scale}`, every capacitor `{VALUE*cap_scale}`.
- Every net inside a cell, and every output port, carries one `C... NET vss {cwire}`.
- `pd` is active high, CMOS levels: 1 powers the block down (idle), 0 runs it.
- A short comment beside each device says why it has its size.
- Mismatch: the CTLE stages and samplers take a subcircuit parameter `mm` (default 0). Each of their
  transistors carries `delvtrand={mm*agauss(0, 0.03/sqrt(NFIN), 1)}` with NFIN its own fin count
  (30 mV/sqrt(nfin) sigma, architecture plan, The bench). With `.option seed=N` every instance draws its
  own, repeatable offsets; `mm=0` is the nominal circuit.

## Levels and timing
| Net | Level | Notes |
|---|---|---|
| pads `inp`, `inn` | 0.4 Vppd at the TX, CM 0.50 V (DC coupled, the TX's CM equals the termination's) | channel, 150 fF pad capacitance inside the channel model |
| `nbias` | gate of an `nmos_lvt` diode carrying 10 uA a fin | from `bias`; every tail mirrors it by fin count (the CTLE mirrors 70 % of its tails and trims the rest with a common-mode loop: a fixed current into resistive loads can't hold 0.45 to 0.55 V over R +-15 % and vdd +-5 %) |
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
| ctle_stage | inp inn outp outn code0 code1 code2 code3 mute pd nbias | source-degenerated stage; code 0 least peaking, 15 most; `mute`=1 removes the data and keeps the common mode, with the live input pair still in the path (second review, case 1); stage 2 ties `mute` to 0 |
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
