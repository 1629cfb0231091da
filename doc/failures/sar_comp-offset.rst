sar_comp: offset far above 1 LSB
================================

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
  The offset is accepted and trimmed. The architecture gained six binary groups of trim units
  a side (+-31.5 LSB in 0.5 LSB steps) and a calibration at power-up and reset. The
  comp_offset bench finds each sample's threshold by bisection of single decisions, computes
  the trim that the logic loads, and measures the offset left with that trim through the
  drivers' trim units. With the current block (latch PMOS of 2/1 um, injectors of 30 um) it
  reads at tt, over 24 fixed-seed samples on the schematic:

  ==============================  ===================
  figure                          value
  ==============================  ===================
  untrimmed offset sigma          3.4 LSB (9.3 mV)
  largest untrimmed offset        9.0 LSB
  largest offset left after trim  0.22 LSB
  largest drift                   0.33 LSB per 40 C
  ==============================  ===================
