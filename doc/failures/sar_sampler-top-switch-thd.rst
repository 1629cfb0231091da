sar_sampler: top-plate switch limits THD at ss_cold
==================================================

What failed
-----------

With a standard-Vt top-plate switch of 12 um, the sampler bench gave 104.5 dB THD at tt
and 98.3 dB at ff_hot, but 67.3 dB at ss_cold, below the specification's 68 dB. The
third harmonic stood at -67.4 dBc.

Cause
-----

While tracking, the whole tracking current of the array (5.8 pF times dVIN/dt, 6.8 uA
peak for a full-scale 250 kHz tone) flows through the top-plate switch. Its source sits
on VCM and its body on VSS, so at ss_cold it had about 0.12 V of overdrive and 3.1 kohm.
The top plates stood up to 22 mV away from VCM at the sampling instant, and because the
resistance changes with the sign and size of that offset, the two sides differed by a
third-order term.

Fix
---

The top-plate switch was first made ``nfet_01v8_lvt``, 8 um in two fingers, about 1 kohm at
ss_cold, which gave 98 dB at ss_cold. It is now a standard-Vt device of 32 um in eight fingers,
with the same resistance and far less leakage while a top plate sits near VSS during the
first trials of a full-scale input at the hot corners. THD at ss_cold is 91.8 dB with it.
