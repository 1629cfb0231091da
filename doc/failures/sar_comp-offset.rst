sar_comp: offset far above 1 LSB (open)
=======================================

What failed
  Offset sigma of the final block at tt, from 24 fixed-seed mismatch samples (`signoff sim
  ... --samples 24` on a scratch bench that searches the deciding DC input, 11 steps of
  binary search over +-150 mV): 12.5 mV, about 4.4 LSB at the top plates. The aim was near or
  below 1 LSB.

  With the large-signal guard and the decoupled bias line the injectors keep their full
  current during evaluation, and the offset rose. A ramp testbench at tt (input ramped by
  2.5 mV per decision, 16 fixed-seed mismatch samples, seeds 1 to 16) reads 16.8 mV sigma,
  about 6.0 LSB, against 14.4 mV for the previous design with the same seeds and method. The
  guard itself is idle near balance and adds no offset.

Cause
  The pair alone (16/1 um low-Vt, 10.9 mV um in the kit) gives 3.9 mV (measured: 3.93 mV
  with no injection, 16 samples). The rest comes from the mechanism that makes the comparator
  noisy enough. Any way of reaching 0.6 LSB leaves very little signal charge at the latch:
  gm*T is a few fF. So mismatch in the injected currents, or in the latch devices, turns into
  several mV at the input. Low-Vt injectors of 26/1 um in weak inversion, at 13 times the pair
  current, were measured at 8 to 10 mV on their own.

Fix
  None yet. Options: larger and longer injectors in strong inversion (a first try with
  regular-Vt 0.5/4 um units failed to decide at ss_cold), a smaller injection ratio (the noise
  falls to about 0.49 LSB at a ratio of 8), or accepting the offset and keeping the full-scale
  tone a few LSB inside the range.
