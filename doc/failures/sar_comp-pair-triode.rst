sar_comp: input pair in triode at ff_hot
========================================

What failed
  With the injected current, bench/comp_noise.spice read 1.56 LSB at ff_hot against 0.31 LSB
  at ss_cold (5 times); with a wider pair it read 2.9 against 0.25.

Cause
  The cross-coupled PMOS (0.42/1 um) had to pass the pair's and the injected current, and
  needed about 0.8 V of source-gate voltage. That lifted the pair's drains to within 20 mV of
  its source (1.15 V against 1.14 V at ff_hot), so the pair worked in triode with almost no gm.

Fix
  Cross-coupled PMOS of 1/0.5 um, low-Vt. The drains now sit a few hundred mV below the
  source, and the spread across corners fell to 1.11 times.
