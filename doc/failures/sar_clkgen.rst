sar_clkgen: hold delay shorted through a node name
=================================================

What failed
-----------

In the first netlist the operating point put PHI1E, PHI1 and PHI2 all at about
0.2 V with SAMPLE high, and the transient then stopped with a timestep error at
the first SAMPLE edge. No phase edge came out at any corner.

Cause
-----

The fall-delay cell named its input port ``A`` and the output of its first
inverter ``a``. ngspice does not tell node names apart by case, so the inverter
drove its own input and every phase fed back into a shorted ring.

Fix
---

The port is now ``IN`` and the inverter output ``drive``. We also checked the
other subcircuits of sar_clkgen and sar_dac_drv for names that differ only in
case, and found none. The scratch check of the phases at tt, ff_cold, ss_cold
and ff_hot then gave non-overlap gaps of 1.3 ns or more in every case.
