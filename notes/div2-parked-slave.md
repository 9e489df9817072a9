# div2: the slave node floated in idle

- What failed: in idle the c2mos parks both outputs low, so the first div2 sees ck = ckb = 0 with
  rstb = 0. An operating point of div2 alone at typical put sb at 0.428 V and drew 4.19 uA through
  its qb inverter, against 1.7 nA with ckb at vdd. Its q and qb both sat near 0, so the next divider
  was parked the same way. The whole lane's idle operating point did not converge at all on these
  cells (idle bench, `--op-only`, 0.6 CPU minutes with KLU and 9.5 without).
- Cause: with ck = ckb = 0 the slave's clocked inverter and its keeper are both off, whatever mn and
  qbi hold, so sb has no path to either rail and settles by leakage.
- Fix: rstb forces sb as it forces mn. An inverter makes rst from rstb and a 1-fin nmos pulls sb to
  0 while rst is high (3 devices and one net more a div2). With sb = 0, qb = 1 and q = 0, so the next
  dividers get complementary parked clocks. The reset pull-down agrees with the slave and the keeper
  in every reset state, so nothing fights. Two cheaper forms, one nmos in series with Ns1n (gate qbi)
  or with Nt1n (gate mn), held sb as well but slowed ck->q by 1.3 ps at typical.
- Not taken: parking the c2mos with out = 0 and outb = 1 by changing only its pd devices. Stage 1's
  two inverters and the replica share one footer, so pulling b1 low connects the replica and the
  a-side through ft to ground. With N1bu turned into an nmos pull-down one c2mos drew 10.6 uA in pd
  (vm 0.40 V, b1 0.059 V) against 4.3 nA now.
- Runs: operating points of div2 alone and c2mos alone at typical; `benches/blocks/div_chain.py` at
  typical and slow_hot before and after (ck->q rise 29.5 to 29.7 ps at typical, 38.0 to 38.2 ps at
  slow_hot; fmax and the rstb setup unchanged); `benches/idle.py --op-only` at all four corners on a
  copy whose sampler also parks q low (no floating node at any corner).
