sar_comp: no decision at -512 LSB with fast devices and high passives (open)
=============================================================================

What failed
  comp_noise outside the corners, with the passives at the opposite extreme of the
  transistors (ff with high resistors and capacitors, schematic), reads one wrong
  large-signal decision at 125 C and at -40 C. The check at -512 LSB, with TOPN near 0.04 V
  and TOPP near 1.44 V, keeps the previous output. The first cut fails the same way at
  125 C, and the five corners and the other crossings decide all ten checks right.

Cause
  The high bias resistor lowers the bias current, so the guard's drain rises only to about
  0.52 V, close to its own source, which sits one source-gate voltage above the low input.
  The kill device does not hold the losing drain X2, the winning drain X1 is tied to the
  pair's common source by the conducting input device, and the StrongARM outputs part too
  slowly: SN has reached only about 0.7 V shortly before CK falls, and the SR latch never
  flips.

Fix
  None yet. Neither a kill device of 8/0.15 um nor guard sinks of 4/1 um decide the check
  in time. Candidates are a guard that does not reference its drain swing to the low input,
  or a bias current that does not fall with the resistor.

  A rerun at the crossings on commit a62a58a (comp_noise, schematic) made the wrong decision
  at 125 C and decided right at -40 C, with noise of 0.669 and 0.553 LSB.
