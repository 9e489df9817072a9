# ctle_stage: the common-mode loop's offset put the output CM outside its window

- What failed: with mismatch on (`benches/blocks/ctle_ac.py CORNER DIR --seeds 16 --codes 7`, the sampler
  bench's 16 named seeds, both stages with mm=1), the output CM of the old cell left 0.45 to 0.55 V at
  every corner. 3 of the 32 stage draws were outside at typical, 3 at slow_hot, 7 at slow_cold and 8 at
  fast_cold, from 0.416 V (seed 163, stage 1, slow_cold) to 0.596 V (seed 83, stage 1, fast_cold). The
  offsets from the reference had a spread of 25 to 35 mV rms and a mean of +5 to +14 mV.
- Cause: the CM amplifier was built of 2-fin devices, about 41 mV sigma of input offset from the pair
  and the mirror together, and that offset adds straight to the output CM. The amplifier's gain of 7 to
  11 also left a systematic error of +8 to +15 mV, because the mirror's diode sat 66 to 111 mV below
  the level that ncm needs. The reference lost a further 5 to 7 mV in the 4-fin divider header Nvh,
  whose comment gave 1 mV. At 0.665 V the reference is only about 25 mV above the window's floor.
- First fix, not enough: a pair and a mirror of 36 lvt fins each, 9.4 mV sigma. Seed 163's stage 1 was
  still at 0.440 V at slow_hot and 0.443 V at slow_cold. That seed's pair differs by 2.8 sigma, and
  10 mV sigma leaves only about 2 sigma at the slow corners.
- Fix: a pair of nmos_rvt and a mirror of pmos_rvt, 96 fins each (5.9 mV sigma), so that 3 sigma with
  the systematic error stays inside the window. The rvt mirror brings xa near ncm and the rvt pair keeps
  its sources low enough for Na2 at slow_hot. The systematic error is now -3.1 to +1.0 mV. Nvh is 24
  fins (about 1 mV). The tail stays at 2 fins and 20 uA. The lowest CM over the 16 seeds is now 0.4543 V
  (seed 163, stage 1, slow_hot) and the highest 0.5321 V (seed 83, stage 1, fast_cold).
- The larger drains add about 20 fF at ncm. With Ccm left at 10 fF the CTLE's wake on the block deck
  (pd and the bias's pd falling together, both stages' CM within 1 %) was 0.09 ns slower at fast_cold
  (1.90 against 1.81 ns), so Ccm is now 5 fF: 1.84 ns at fast_cold and faster than the old cell at the
  other corners. The CM loop has 17 to 22 dB of gain and a phase margin of 76 to 82 degrees at 0.68 to
  1.41 GHz, against 6 to 15 dB and 83 to 113 degrees before.
- Runs: `benches/blocks/ctle_ac.py` with `--seeds 16 --codes 7` at typical, slow_hot, slow_cold and
  fast_cold on the old cell and on the new one, and nominal at the same corners; working decks of the
  CM loop broken at the trim tails' gates (.ac) and of the wake (.tran) at the same corners;
  `signoff sim signoff/lahar.toml idle --corner typical` on both cells.
