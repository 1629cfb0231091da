sar_sampler: small plates of the drawn array lag the boosted gate
=================================================================

What failed
-----------

With the drawn array in the sampler bench, the stress ratio rose to 1.213 at tt, and to
1.262 at ss_cold in a short run of eight conversions, on the switches of groups 3 to 0
and E from drain to gate: ``bp1`` was still near VSS while ``boost`` reached VIN + 0.92
VDD, for over 1 ns after tracking started.

Cause
-----

The bottom-plate switches were sized at W/L 0.2 per unit, so that every group settled
in the same 0.165 ns on the schematic array. The extraction of the drawn array adds
routing to every plate: about 1.5 times the units' capacitance on groups 9 to 5, and
2.5, 3.8, 6.5, 11.7 and 9.4 times on groups 4 to 0 and E (``bp1`` holds 11 fF of units
and 115 fF of routing, most of it to other plates). The small groups then settled 5 to
12 times slower than the large ones.

Fix
---

The switches are sized at W/L 0.2 per unit of extracted plate capacitance, from 22.8 um
for group 9 down to 0.42 um at L 0.15 for group 0 and E. No drain-to-gate pair of a
bottom-plate switch is among the five worst pairs at any corner since (sampler bench,
drawn array).

The same routing slows the drivers' small slices. At ss_cold the trial that PHI2 applies
pulls ``bn4`` to -0.29 V through the array as the top plate falls, and the 0.5 um slice
takes about 15 ns to bring it back, while ``inn`` sits near 1.4 V. ``xs4`` then sees
1.676 V from drain to source (1.0344 VDD), the worst figure of the sampler at ss_cold.
The same plate also rises to about 1.9 V for a moment when it floats as tracking starts
(see the note on the tracking kick). That is open with the driver and the array.
