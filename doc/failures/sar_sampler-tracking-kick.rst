sar_sampler: top plates and floating plates past the rails as tracking starts
=============================================================================

What failed
-----------

Once the sampler bench started each tracking from trial 512 after full-scale holds of
both signs, with the comparator on the top plates, the committed sampler read 1.164 VDD
at ss_cold (schematic array). The top plate reached 1.878 V for over 1 ns just after
tracking started (``xtop`` drain to bulk), and plate ``bn5`` 1.885 V against ``inn``.
With the drawn array the top plate peaked at 2.08 V (1.283 VDD).

Cause
-----

Trial 512 leaves a top plate at VCM - g (VIN - VCM), up to 0.7 V from VCM, not at VCM.
When tracking starts, PHI2 has already tri-stated the drivers, ``top_gate`` rises, and
the bottom switches close about a nanosecond later. Two things then go wrong:

- If the bottom plates move before the top plate is back at VCM, they kick it by as much
  again, up to VCM + 1.4 V. Above VCM the NMOS switch has about 0.1 V of overdrive at
  ss_cold, and a scratch run took over 20 ns to pull 5.9 pF back under VDD.
- If the top plate is reset first, the floating bottom plates follow it: ``bp9`` went
  from VREFP to 1.96 V at ss_cold.

The kick is therefore bounded by VIN - VCM only if the top plates are reset while the
drivers still hold the bottom plates.

Fix
---

The sequence was changed. sar_clkgen raises PHI1E when CMP_EN falls at the falling edge in
cycle 30, together with the return to trial 512, so the top plates are reset while the
drivers still hold the bottom plates, and tracking then starts with the top-plate switches
closed. In the sampler bench, which now follows that sequence, the top plates stayed
between 0.47 V and 1.59 V at ss_cold, and the stress figure fell from 1.0344 to 1.0009
VDD. A first trial in the bench, which returned to trial 512 one cycle before the reset,
read 1.046 at ss_cold: a top plate that the switch pulls by 0.66 V drags the plates of the
small groups above VREFP through their weak drivers, so the reset has to come with the
return and not after it.

A transmission-gate top switch (``xtop_p``, 32 um of PMOS on ``top_enable_n``) had been
tried first. It returned a high top plate at once, but its n-well on VDD was stressed
whenever a top plate dipped below VSS (1.0366 VDD at ss, -40 C and 1.98 V). With the new
sequence it changed nothing (1.0009 with and without it at ss_cold), and it was removed.
