sar_comp: the plain StrongARM was far too quiet
================================================

What failed
  A PMOS-input StrongARM with a current-limited tail (pair 4/0.5 um low-Vt, 2 uA) read
  0.17 LSB at tt in bench/comp_noise.spice (schematic), against a budget of about 0.6 LSB and a
  limit of at least 0.4 LSB.

Cause
  Input-referred noise of an integrating comparator is about 4kT*gamma/(gm*T). The StrongARM
  integrates until its outputs reach the NMOS latch threshold, about 5 fC per side on
  roughly 8 fF. With gm/Id near 20, gm*T is about 100 fF. A noise of 1.7 mV needs gm*T near
  4 fF, which no realistic node capacitance and threshold give in weak inversion.

Fix
  Two current sources inject a common-mode current of 13 times the pair's current into
  the drains of the pair during evaluation. They shorten the integration without adding signal,
  and add their own shot noise. Result: 0.58 to 0.64 LSB over the five corners. The cost is
  offset (see sar_comp-offset.rst).
