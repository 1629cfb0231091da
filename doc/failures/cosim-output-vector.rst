Logic co-simulation: wide output vector stalls ngspice
======================================================

What failed
  The first wrapper of the logic had one 56-bit output vector. ngspice stalled at the first
  output event, spinning in the Icarus shim of d_cosim. A second version split the outputs in
  two ports but listed them in two XSPICE vectors, which d_cosim took as an output and an inout
  vector and reported as mismatched counts. In that run RAW, K and CORR read back wrong.

Cause
  The shim keeps each port's value in one 32-bit word, so a port wider than 32 bits never
  clears its changed bits. The shim also stalled when the output port was driven in slices
  from the ports of a submodule, and when an output was a constant.

Fix
  rtl/fracsar_cosim.sv gathers the outputs in two ports of 26 and 30 bits, assigned once from
  internal nets, and spice/fracsar_top.spice lists all 56 bits in one XSPICE output vector, MSB
  first. EN is driven from the run flag instead of a constant. The adc bench now reads back the
  results that the logic computed.
