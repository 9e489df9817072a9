# align: DC operating point does not converge with TSPC flops

- Failed: the first cut used TSPC flops. align alone, and four samplers plus align, stopped at the
  operating point ("Transient op failed, timestep too small"; gmin and source stepping failed) at
  typical; after adding a weak keeper on each stage-3 node it converged at typical but still failed
  at slow_cold and fast_cold.
- Cause: with the clock static, TSPC nodes (the stage-1 node between the two PMOS when D = 1, the
  stage-2 foot, the stage-3 node) are held by nothing but the leakage of off devices; each drives a
  high-gain stage. At ss 0 C the leakage is a few fA and the Jacobian is near singular. The lane deck,
  which has every block at once, would meet the same.
- Fix: static master-slave flops with transmission gates clocked by the CKI/CKIb pair itself (no
  local inverter). Every node is driven at DC; the operating point converges at every corner, and
  CKI and CKIb now see equal loads (24 gates each).
- Runs: a working deck of align alone at typical, and working decks of four samplers with and
  without align at slow_cold (operating point only). The TSPC cut is not in the repository.
