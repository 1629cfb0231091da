sar_comp: decisions of a few tenths of an LSB depend on the time step
=====================================================================

What failed
  In a scratch threshold search on the array and drivers at tt (one fixed-seed sample,
  RELTOL 1e-4, schematic), the threshold read 2.75, 1.84, 2.08 and 1.93 LSB with maximum
  steps of 5, 1, 0.5 and 0.2 ns. The comp_noise bench on the project's blocks decided both
  +-0.1 LSB checks wrongly at ff_hot, while the same deck at RELTOL 1e-5 decided all ten
  checks right.

Cause
  The comparator is noisy by design, so its integration gain before the latch is below one.
  A differential of a tenth of an LSB at the input leaves some tens of uV between the drains
  of the pair when the latch engages, which is the size of the local truncation error that
  RELTOL 1e-4 allows on nodes near 1 V.

Fix
  The comparator benches set RELTOL 1e-5. The same sample then reads 1.926, 1.921 and
  1.926 LSB with maximum steps of 5, 1 and 0.5 ns, and 1.926 LSB at RELTOL 1e-6. At 3e-5
  and 2e-5 it reads 0.03 to 0.06 LSB high. KLU and device bypass keep the run time within
  the benches' budgets and leave the thresholds unchanged.

  The scan behind the first drift estimate (16 samples, up to 2.4 LSB from -40 C to 125 C)
  ran at RELTOL 1e-4, so part of that drift was this error. At 1e-5 the first cut drifts by
  at most 1.75 LSB over the range in 24 samples (see sar_comp-offset-drift.rst).
