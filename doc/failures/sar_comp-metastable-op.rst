sar_comp: SR latch left metastable by the operating point
=========================================================

What failed
  The first bench read the supply current several uA too high. Device currents showed the
  NOR gates and output inverters conducting 4 to 8 uA while idle.

Cause
  With both set and reset low, the DC operating point puts the SR latch on its symmetric
  metastable point, and a noiseless transient can stay there until the first decision.

Fix
  The bench holds PD high for its first 20 ns, which forces the latch to a defined state and
  also exercises the bias cell's own start-up. The current is averaged over one frame from
  250 ns, after start-up.
