sar_sampler bench: held samples read at trial 512 carry the comparator's distortion
====================================================================================

What failed
-----------

The first run of the sampler bench with sar_comp on the top plates gave 61.4 dB THD at
tt, against 88.7 to 96.2 dB over the corners for the committed bench without the
comparator. The held samples had settled to 0.1 mV when they were read, 1 ns before the
first comparator clock at trial 512.

Cause
-----

At trial 512 a top plate sits up to 0.7 V from VCM, and the gate capacitance of the
comparator's PMOS pairs changes over that range, so the top-plate voltage is not a linear
function of the held charge. The converter never reads that voltage. It only takes the
sign of each trial, and its last trials leave the top plates within an LSB of VCM, where
the charge held while tracking is read back linearly.

Fix
---

Each conversion of the bench applies the final code of the held input as its first
trial and reads the top plates 1 ns before the comparator clock, then returns to trial
512 for a cycle before tracking starts, as the converter does. The held input is
D - 0.5 - dV / (g LSB), where dV is the top-plate difference at code D and the gain g is
fitted from the step of the top plates between D and trial 512. With that read the same
run gave 119.6 dB at tt (schematic array).

An early version of the bench also moved its full-scale input levels by 1.5 V in 1 ns
at the very edge where tracking ended, which dragged the bottom plates and gave a top
plate of 1.98 V. The input now moves in 30 ns within the hold, still 40 times the slope
of a full-scale tone at 250 kHz.
