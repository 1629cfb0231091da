sar_clkgen: PHI1 and PHI2 held each other with SAMPLE low
=========================================================

What failed
-----------

After PHI1E was made to rise with the fall of CMP_EN, the sampler bench failed at ss_hot
and ff_hot: its operating point started with PHI1 high and PHI2 low although SAMPLE was
low, so the first conversion never held and the top-lead measurement found no edge.

Cause
-----

PHI1 needed only PHI1E held high and PHI2 held low, and PHI2, with SAMPLE low, needed
only PHI1 held low. While PHI1E is high with SAMPLE low (the hold frame after reset, and
cycle 30 of every frame) both states of the pair are stable, and the operating point
may pick either.

Fix
---

PHI1 also needs SAMPLE, through a hold cell of its own that keeps it high for one hold
delay after SAMPLE falls, so PHI1 still falls a hold delay after PHI1E and the top plates
still open first. Both corners then converted every sample (sampler bench, schematic).
