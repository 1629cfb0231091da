sar_comp: weaker start-up left the bias off for a microsecond
=============================================================

What failed
  The start-up pull-up of the bias cell conducts into msu2 for as long as the block is
  powered, 0.28 uA at tt (operating point, schematic), where its comment said 0.1 uA. With
  four 0.42/20 um hvt devices in place of 0.42/8 um it drew 0.11 uA at tt, but in comp_noise
  at ss_cold VBP stayed at VDD until 1.2 us after PD fell, then undershot to 0.73 V, and the
  decisions of the bench came before the bias had settled.

Cause
  At ss_cold the longer pull-up gives 0.05 uA, which needs about a microsecond to lift su,
  with the gate of msu3 and the drain of the 16 um msu2 on it, past the threshold of msu3.

Fix
  The 0.42/8 um pull-up stays, and the comment now gives its current, 0.28 uA at tt and 0.13
  to 0.51 uA over the corners. With it the bias starts about 300 ns after PD falls at
  ss_cold and settles within about 700 ns (comp_noise, schematic), well inside the hold
  frame that precedes the calibration.
