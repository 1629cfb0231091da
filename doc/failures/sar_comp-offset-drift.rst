sar_comp: offset drift too large for a 40 C recalibration interval
==================================================================

What failed
  The trim is found at one temperature, so the offset must move by at most 0.5 LSB over
  40 C. A scratch threshold scan of the first cut at tt (24 fixed-seed samples on the array,
  drivers and samplers, thresholds at -40 C, 27 C and 125 C, RELTOL 1e-5, schematic) found a
  worst drift of 0.46 LSB per 40 C and up to 1.75 LSB over the whole range. The limit was
  met only narrowly, and the first estimate of 2.4 LSB had been inflated by the simulator
  (sar_comp-decision-numerics.rst).

Cause
  We gave mismatch to one group of devices at a time and measured the same samples at the
  three temperatures (offsets in LSB at -40 C, 27 C and 125 C):

  ============  ======================  ======================  ======================
  group         sample 1                sample 2                sample 3
  ============  ======================  ======================  ======================
  all           4.87, 4.83, 5.00        1.60, 1.36, 1.19        -5.22, -4.60, -3.89
  pair          -1.41, -1.42, -1.38     -0.16, -0.17, -0.13     -0.49, -0.50, -0.48
  injectors     5.85, 5.65, 5.66        2.19, 2.12, 2.13        -7.92, -7.71, -7.62
  latch PMOS    0.11, 0.15, 0.23        -1.02, -1.20, -1.46     3.24, 3.84, 4.66
  latch NMOS    -0.08, -0.07, -0.03     -0.12, -0.13, -0.06     0.10, 0.11, 0.07
  reset         0.35, 0.44, 0.57        0.14, 0.17, 0.25        -0.24, -0.26, -0.30
  ============  ======================  ======================  ======================

  The injectors make most of the offset, but their share hardly moves, because in weak
  inversion both their mismatch current and the gain of the pair scale with Ut. The
  cross-coupled PMOS (1/0.5 um) make most of the drift. Their mismatch reaches the input
  through the integration gain before the latch, which is small on purpose and falls as the
  temperature rises, so their share grows by about 20 % per 100 C. The reset switches follow
  the same way on a smaller scale. Leakage is not involved, as the earlier trials with longer
  reset devices had shown.

Fix
  Cross-coupled PMOS of 2/1 um, four times the area and half the Vt mismatch. They load the
  integrating drains more, which lowered the noise to 0.51 LSB and lengthened the decision at
  ss_cold to 22 ns, so the injectors went from 26 to 30 um. The same scan then reads a worst
  drift of 0.29 LSB per 40 C and at most 1.02 LSB over the range, and the offset fell from 5.4
  to 4.5 LSB sigma. A 1.4/0.7 um pair gave about 0.34 LSB per 40 C on the worst samples.

  The comp_offset bench (24 fixed-seed samples at tt, thresholds at 27 C and at both ends of
  the range, schematic) confirms it on the project's seeds:

  ======================  ==================  ===================
  figure                  first cut           2/1 um latch PMOS
  ======================  ==================  ===================
  worst drift             0.63 LSB per 40 C   0.33 LSB per 40 C
  offset sigma at 27 C    4.5 LSB             3.4 LSB
  worst residual          0.22 LSB            0.22 LSB
  ======================  ==================  ===================

  On the schematic array the drift therefore stayed within 0.5 LSB over 60 C in every
  sample, where the first cut needed a recalibration every 31 C.

  The CI run of the 2/1 um latch on the drawn array (20 fixed-seed samples at tt,
  comp_offset) read a worst drift of 0.56 LSB per 40 C, on a sample with 11.7 LSB of
  untrimmed offset, and two more samples at 0.48. A
  larger latch PMOS made it worse on the same seeds: 4/1 um gave 1.01 LSB per 40 C (offset
  sigma 5.2 LSB) and 3/2 um 1.45. The larger latch loads the integrating drains, so the
  integration runs longer and the share of the other devices changes with temperature too.
  The offset_drift row therefore stays open at 0.56 LSB per 40 C, with 2/1 um kept. A
  calibration then holds 0.5 LSB over 36 C in the worst sample.
