# align: an edge sample resolved late once the loop held

- What failed: `lane.handoff_margin_ps` at slow_hot, 13.96 ps against 15 ps, in the first sign-off run
  with the CDR's loop closed through the transistors (`.ci/run` from a clean clone of b247012). The
  least setup was E0 into its CKI flop: one E0 decision came about 62 ps after CKQ where the others
  took 26 to 40 ps, and after align's two hold inverters it reached the flop 14.0 ps before CKI.
- Cause: in lock the edge samplers sample on the data crossings, where their input is near zero and
  a StrongARM's regeneration, and so its clock to output, grows long. The earlier runs started 4 codes
  off and took one CDR step, so the edge samplers never sat on the crossings and this was never
  timed. The hold inverters had been put in front of all four flops for the data samplers' hold at
  fast_cold, but an edge sample changes a quarter period after the clock edge that takes it, so the
  edge flops never needed them.
- Fix: the edge flops take E0 and E1 straight from their samplers; the data flops keep their
  inverters. In the sign-off run of 50847eb the least setup into align at slow_hot is 46.6 ps, the
  edge flops' hold at fast_cold in the align bench 47.9 ps, and the least handoff 21.7 ps (data hold
  at fast_cold, as before). The setup into the edge flops still shrinks with the input at the
  crossing, as any sampler's clock to output does near metastability, and a longer run would find a
  closer crossing than these 148 bits did.
- Runs: the sign-off runs above; `signoff sim signoff/lahar.toml lane --corner slow_hot` and the align
  bench at slow_hot and fast_cold after the change (working runs).
