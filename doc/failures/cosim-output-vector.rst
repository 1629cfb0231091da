Logic co-simulation: wide output vector stalls ngspice
======================================================

What failed
  The first wrapper of the logic had one 56-bit output vector. ngspice stalled at the first
  output event, spinning in the Icarus shim of d_cosim. A second version split the outputs in
  two ports but listed them in two XSPICE vectors, which d_cosim took as an output and an inout
  vector and reported as mismatched counts. In that run RAW, K and CORR read back wrong.

Cause
  The shim keeps each port's value in one 32-bit word, so a port wider than 32 bits never
  clears its changed bits. Every stalled trial had the 56-bit port; trials that drove it in
  slices from a submodule, or held one output bit constant, stalled too, but with the port
  still 56 bits wide, so they do not show that either is a cause of its own.

Fix
  rtl/fracsar_cosim.sv gathers the outputs in two ports of 26 and 30 bits, assigned once from
  internal nets, and spice/fracsar_top.spice lists all 56 bits in one XSPICE output vector, MSB
  first. EN follows the run flag, which also leaves the N-side E driver input low in
  power-down. The adc bench now reads back the results that the logic computed.
