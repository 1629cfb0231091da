sar_sampler: kit well diodes stall the transient
================================================

What failed
-----------

With the isolated p-well to deep n-well junction modelled by the kit's
``sky130_fd_pr__model__parasitic__diode_pw2dn`` (234 um2, 70 um), the sampler bench
stopped with "Timestep too small" at the first or second PHI1E edge, at every tolerance
we tried and with Gear integration too. Without that diode it ran through.

Cause
-----

The library's diodes take their series resistance as 900e-12 divided by the area, and
the area enters in square micrometres. At 234 um2 the series resistance is about 4 pohm,
so every junction adds an internal node tied to its terminal by some 1e11 S. A DC sweep
of the diode gives 10 kA at 1.2 V forward. A diode of 2 um2 happens to converge, one of
60 um2 does not. The ``ps2dn`` deep n-well diode carries the same figure.

Fix
---

Both well junctions of the sampler stay reverse biased in every phase (the well never
rises above VDD and ``cap_top`` never falls below VSS), so we model them as their
capacitance at mid bias: 80 fF from the p-well to VDD and 11 fF from the n-well under
``xrefresh`` and ``xlift`` to VSS. The deep n-well to substrate junction sits across the
supply and is left out. The sampler bench prints ``junction_forward_v``, the largest
forward bias seen on either junction, so the assumption is checked on every run.

The two junctions, the isolated p-well to its deep n-well at VDD and the n-well under
``xrefresh`` and ``xlift`` to the substrate, are reverse-biased junctions rather than
1.8 V devices. The n-well reaches VIN + 0.92 VDD, up to 3.3 V, which no 1.8 V limit could
judge. The kit gives no breakdown figure for these parasitic junctions. The nearest stated
bound is the 0 to 5.0 V range over which its diode models, well diodes included, are valid
(SKY130 PDK documentation, Device Details, section Diodes). The sampler bench therefore
reports the largest reverse bias of either junction against 5.0 V as a separate figure
(``junction_ratio``), which read 0.595 to 0.657 over the corners (schematic sampler,
extracted array).
