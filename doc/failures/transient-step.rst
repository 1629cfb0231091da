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

Fix
  The adc and adc_typ decks run with a 2 ns maximum step. Every DC input of the adc bench keeps
  at least 0.25 LSB from a decision threshold.
