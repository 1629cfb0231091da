sar_comp: bias start-up never released
======================================

What failed
  The beta-multiplier bias cell ran at about 4 times its design current, and the comparator
  drew 6.9 uA at tt (budget 5 uA).

Cause
  The start-up pull-up (two 0.42/8 um PMOS in series, about 0.7 uA) was stronger than the
  device that should pull its node low once the cell runs (1/0.5 um NMOS on the bias gate,
  about 0.3 uA). The start-up device stayed on and kept pulling VBP down.

Fix
  A pull-up of four 0.42/8 um hvt PMOS in series, and a sense device that is a 4 : 1 copy of
  the cell's own NMOS, so it sinks several times the pull-up current once the cell runs.
