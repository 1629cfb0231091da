Whole-circuit transient: coarse time step flips small decisions
===============================================================

What failed
  The adc bench at tt first ran with a 10 ns maximum time step. Two of four DC inputs came out
  with a wrong last bit and a wrong K, although the comparator alone decides 0.2 mV correctly.
  The same deck with a 2 ns maximum step converted every input right, and took no longer,
  because the clock edges set the step anyway.

Cause
  The residues of the test inputs are 0.25 to 0.75 LSB, below 1 mV at the top plates. With long
  steps across the quiet half of each cycle, the integration error on the floating top plates
  and in the regenerating latch reached that size.

  At ff_hot the same deck still made one wrong decision at a 3.4 mV residue with the default
  RELTOL of 1e-3, and decided it right with RELTOL 1e-4.

Fix
  The adc and adc_typ decks run with a 2 ns maximum step, and every bench of the project runs
  with RELTOL 1e-4 (the options of the sign-off configuration). Every DC input of the adc bench
  keeps 0.25 LSB from each decision threshold. A rerun of the adc bench at tt with RELTOL 1e-4
  gave the same RAW and K in every frame as the run with the default tolerance.
