Calibration: the offset left after calibration spreads more than the noise budget
==================================================================================

What failed
  The budget gives the calibration's own noise 0.5 LSB (three sigma). The model bench converts
  200 power-ups at the corner's sigma from a start offset of 5.3 LSB and reads the offset that the
  trim leaves each time. At tt (sigma 0.558 LSB) three standard deviations came to 0.77 LSB and
  the worst power-up to 0.71 LSB (`signoff sim` of the model bench, schematic comparator and
  extracted array). The calibration_noise row misses at every corner.

  The CI run of f14a85e read 0.77 to 0.97 LSB over the five corners, worst at ff_hot. The worst
  single power-up at ff_hot left 0.80 LSB, within the 1 LSB offset that the SNDR run assumes.

Cause
  The trim moves in steps of 0.5 LSB. Wherever the offset lies near a rounding boundary, any noise
  makes the trim take one of two neighbouring values, so the offset left is two-valued, half an
  LSB apart, and its standard deviation approaches 0.25 LSB. Three sigma then reaches 0.75 LSB
  however good the estimate is. Away from a boundary the noise of the four vote frames adds to
  this. Each vote frame starts from RAW, which the noisy bit decisions move by about sigma, and
  the majority of the repeats can correct it by only a quarter LSB.

Attempts
  Each was run in a numerical model of the calibration (the logic's equations in Python, 400
  power-ups at each of six start offsets, two of them on a rounding boundary, sigma 0.4 to
  1.0 LSB). The worst three sigma over the offsets at sigma 0.55 and 0.75 LSB:

  ==========================================================  ===========  ===========
  vote estimate of each frame                                 sigma 0.55   sigma 0.75
  ==========================================================  ===========  ===========
  majority of the repeats, a quarter LSB (the logic now)       0.78         0.91
  1. fraction of ones, K/17, in place of the majority          0.81         0.96
  2. linear in K, clipped at 0.5, 0.75 or 1 LSB                0.75         0.76 to 0.83
  3. posterior mean of the residue given K (sigma 0.6)         0.75         0.75
  ==========================================================  ===========  ===========

  Attempts 2 and 3 reach the floor of the two-valued trim, but with a silent comparator they
  leave up to 0.75 to 1.25 LSB, where the logic now leaves 0.25 LSB, so the transistor runs
  (whose comparator is silent) would lose their calibration.

Fix
  None yet, so the row stays in signoff/pending with its figure. The floor falls only with a finer
  trim step. One way is to keep the dither unit (a quarter LSB) applied after calibration as
  the trim's lowest step, which halves the floor to 0.375 LSB. That changes the drivers'
  dither control and the calibration, and has not been tried.
