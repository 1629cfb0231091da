sar_sampler: local rail for the holding devices sags at every tracking start
============================================================================

What failed
-----------

The first fix tried for the rail excursions of ``top_gate`` and ``mid`` fed their
holding PMOS (``xtg_p`` and ``xhold_mid``) from a local rail below VDD. The rail came
from a PMOS of 0.42 um by 4 um from VDD and a bleed of two PMOS of 0.42 um by 20 um to
VSS, with 1.7 pF of NMOS gate as its decoupling. A DC run gave drops of 25 mV at ss_cold,
35 mV at tt and 49 mV at ff_hot for 0.25 uA a sampler.

In the sampler bench (drawn array) the rail fell by 90 mV at tt and by 100 mV at ss_cold
each time tracking started, and it took about 200 ns to recover. At ss_cold the top-plate
switch, which has about 0.1 V of overdrive there, then no longer brought the top plates
back to VCM within the tracking: THD was 32.4 dB and the held span only 794 LSB. The
stress ratio stayed at 1.213 at tt and 1.283 at ss_cold, set by other mechanisms (see
the notes on the tracking kick and on the drawn array).

Cause
-----

The rail does not only hold the nodes, it also charges them. ``top_gate`` carries the
32 um switch gate (about 70 fF with its drivers and wire) and ``mid`` the junctions of
the discharge stack, about 150 fC a conversion, which a 1.7 pF decoupling cannot give
without a sag of tens of mV. A decoupling that keeps the sag below 10 mV would need
about 15 pF of gate a sampler.

Fix
---

The rail was taken out. ``top_gate`` and ``mid`` are held from VDD again, and the
excursions that the rail was meant to remove are listed in the note on the tracking kick.
