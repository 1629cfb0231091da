sar_sampler: well dragged below VSS as tracking starts
======================================================

What failed
-----------

Two attempts to slow the start of tracking raised the stress ratio at the slow corners:

- With ``xlift`` at 0.42 um by 0.3 um, so that ``boost`` rose in about 4 ns, the ratio
  was 1.18 at ss_cold and 1.05 at ss_hot. The well sat 0.3 V below VSS while a plate
  still held VREFP, so the drain-to-bulk voltage of ``xs9`` reached 1.9 V.
- Holding the well on VSS for 1 ns longer through a delayed release of ``xclear`` gave
  1.11 and 1.15. With the bulk on VSS the bottom-plate switches stayed off at high VIN,
  the plates floated while the top plates returned to VCM, and were kicked to 1.8 V.

With ``xlift`` at 1 um the well still dipped 8 mV below VSS for over 1 ns at ss_hot
(ratio 1.005).

Cause
-----

The well is the bottom plate of the bootstrap capacitor. Between ``hold`` falling and
``xfollow`` turning on it floats, and the charge that ``cap_top`` gives to ``boost`` and
the switch gates pulls it down by the same amount.

Fix
---

``xprime``, an NMOS of 2 um with its gate on ``track``, ties the well to VIN from the
first moment of tracking, and ``xfollow`` takes over once ``boost`` is up. ``xlift`` stays
at 2 um so that the switches close within about 0.5 ns and the plates float only briefly.
