# demux12: a weak keeper does not write at one fin

- What failed: the C2MOS cell had 54 devices (five latches of 10 and a 4-device clock), 648 of the
  lane's 1746. The first cut was pi_latch's latch in every stage (pass gate, inverter, weak 1-fin rvt
  keeper), with a second inverter in ld so that q0 keeps the polarity of d: 36 devices. In a working
  deck (one cell of each size, ck at 4 GHz, then parked high and low for 10 ns each) the nf = 2 cell
  was right, but the nf = 1 cell never wrote. Its q0 and q1 stayed high, and sd sat at 0.30 vdd
  (typical) and 0.29 vdd (slow_cold) with ck parked low.
- Cause: a 1-fin keeper is not weak against a 1-fin writer. In a DC deck, an inverter writing through a
  pass gate of the same fins against a 1-fin rvt keeper brings the node to 0.29 to 0.31 vdd (1 fin)
  and 0.56 to 0.58 vdd (2 fins) when it writes a 1, at every corner. The best pairing of the kit
  (slvt writer, sram keeper) still reaches only 0.48 to 0.54 vdd at 1 fin. A ratioed keeper would need
  writers of about 3 fins in the 2 GHz cells, with the clock load and power that come with them.
- Fix: each latch keeps the pass gate and its inverter, and closes its loop with the clocked 1-fin
  keeper of the C2MOS cell, which is off while the pass gate is on, so nothing is ratioed. ld has two
  inverters and closes its loop with a 1-fin pass gate from the second. 8 devices a latch, 44 a cell,
  528 in the tree, so the lane has 1626. Each clock phase carries 5 nf + 5 fins of gate, as before, and
  the pin sees the same inverter. Sharing a keeper's clock devices between latches of one phase
  (40 devices) was not built: the shared node joins storage nodes of different latches through two
  keeper devices while they are written.
- Idle: in the same working deck every storage node and output of the 44-device cell is within 10 %
  of a rail after 10 ns with ck parked at either level, at typical, slow_hot and fast_cold. The
  keeper stacks are the slowest nodes: at fast_cold lbpk, lcpk and lepk reach 0.09 vdd and lank 0.92
  vdd. The C2MOS cell's stacks are no better (lcni at 0.89 vdd, lapk at 0.09 vdd with ck parked high).

Figures, old cell (54 devices) at typical, then the 44-device cell. Handoffs are setup / hold in ps
(`benches/blocks/demux_tree.py`), power is the 12 cells in mW, every run has 256 bits checked and no
error.

| Run | align to 4G | 4G to 2G | 2G to 1G | Power | CPU s |
|---|---|---|---|---|---|
| 54, typical | 70.9 / 51.6 | 120.7 / 115.4 | 225.8 / 263.5 | 0.0648 | 499.3 |
| 44, typical | 70.9 / 51.6 | 123.8 / 112.9 | 231.3 / 259.2 | 0.0509 | 374.2 |
| 44, slow_hot | 78.2 / 42.6 | 125.3 / 109.0 | 227.3 / 261.7 | 0.0440 | 319.7 |
| 44, slow_cold | 76.0 / 45.7 | 124.3 / 110.8 | 228.3 / 260.9 | 0.0415 | 468.0 |
| 44, fast_cold | 66.5 / 56.7 | 123.5 / 114.8 | 234.0 / 257.7 | 0.0624 | 415.8 |
| 44, slow_hot, cwire 0.3 fF | 86.2 / 32.8 | 127.9 / 104.3 | 222.5 / 265.3 | 0.0586 | 368.2 |
| 44, slow_cold, cwire 0.3 fF | 83.5 / 36.8 | 126.3 / 106.8 | 223.4 / 264.5 | 0.0556 | 441.7 |

The cell's own needs (`benches/blocks/demux_aperture.py`), setup / hold in ps. The new cell samples
later against the pin, so its setup need is smaller and its hold need is up to 2.4 ps where the C2MOS
cell's was negative, both far inside the distances above.

| Run | nf = 2 rising | nf = 2 falling | nf = 1 rising | nf = 1 falling | CPU s |
|---|---|---|---|---|---|
| 54, typical | 10.4 / -7.4 | 14.1 / -2.1 | 15.8 / -12.8 | 19.5 / -7.5 | 656.7 |
| 44, typical | 4.4 / 1.6 | 5.1 / 0.9 | 6.8 / -0.8 | 4.5 / -1.5 | 509.5 |
| 44, slow_hot | 3.6 / 2.4 | 4.4 / 1.6 | 5.8 / 0.2 | 6.6 / -0.6 | 517.4 |
| 44, slow_cold | 6.2 / -0.2 | 3.9 / 2.1 | 5.5 / 0.5 | 6.2 / -0.2 | 520.8 |
| 44, fast_cold | 2.9 / 0.1 | 3.5 / -0.5 | 5.3 / 0.7 | 6.0 / 0.0 | 506.2 |

- Runs: the block benches above at each corner, one folder a run under `build/demux/`, one ngspice
  thread each, up to three at once on a machine that other simulations shared, so CPU seconds vary
  from run to run. The doubled wire load is the same bench with the corner header
  written at cwire = 0.3 fF (a wrapper that sets `--cwire`; the bench was not changed). The lane bench
  and sign-off were not run with the new cell. To compare CPU on equal terms, the deck that the
  tree bench wrote at typical was also run twice side by side, once with each cell and otherwise the
  same: 498.9 CPU s with the C2MOS cell and 349.7 with the 44-device cell (-30 %).
