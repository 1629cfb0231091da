sar_cdac_array: INL bench still on the array's old ports
========================================================

What failed
-----------

The first ``signoff run signoff/sar_cdac_array.toml`` passed DRC, LVS, extraction
and the planted fault, but the inl row gave no value in any of its 40 runs.
ngspice stopped each one with "Too few parameters for subcircuit type
sar_cdac_array".

Cause
-----

The array gained six trim groups and a dither unit a side, so it now has 39
ports. bench/dac_inl.spice still instantiates it with the 25 ports from before
that change. The sampler bench has the same old instance.

Fix
---

The bench drives the 14 new bottom-plate ports, each on its own source held at AC
ground like the others, so that the trim and dither units count in the top-plate
totals.
