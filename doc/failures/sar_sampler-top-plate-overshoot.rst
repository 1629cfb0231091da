sar_sampler: top plate above VDD when trial 512 lands at ss_hot
===============================================================

What failed
-----------

With the project's ``sar_dac_drv`` as the next stage, the sampler bench gives a stress
ratio of 1.021 at ss_hot, on ``xtop`` from drain (the top plate) to gate and bulk. With a
stand-in driver of balanced strength the same sampler reads 1.000 there, and the other
four corners read 1.000 with the project's driver.

Cause
-----

When PHI2 applies trial 512 after a full-scale sample, the 511 units of one side move up
to VREFP through their PMOS while the 512 group of that side must fall to VREFN through
its NMOS (2.4 um). The PMOS side wins at ss_hot, the top plate carries the 512 plate up
with it to 0.74 V, and the top plate itself reaches 1.69 V, 70 mV above VDD, for about
3 ns before it settles at 1.49 V. The switch that resets the top plate has its gate and
bulk on VSS in the hold, so it sees the whole top-plate voltage.

Fix
---

The driver NMOS of groups 9 to 6 is now 0.375 of its PMOS width (``wn`` 6, 3, 1.5 and
0.75 um), so both plate directions move at a similar pace. The sampler bench at ss_hot then
reads 1.00046 on the ``mid`` node of the discharge stack, which is the rail-coupling case
below, and the top plate no longer passes VDD.
