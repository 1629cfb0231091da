fracresidue_sar datasheet
=========================

fracresidue_sar is a 10-bit, 500 kS/s differential SAR ADC for on-die telemetry, in SKY130 at
1.8 V. After the ten bit cycles it compares the final residue 17 more times and counts the ones
(K). The logic subtracts the posterior mean of the residue, x_hat(K), from the raw code, so the
StrongARM comparator can stay small and noisy: the estimate removes most of its noise and of the
quantisation error (L. Chen et al., "A 10.5-b ENOB 645nW 100kS/s SAR ADC with Statistical
Estimation Based Noise Reduction", sections II and III).

The converter samples on the bottom plates of a binary-weighted array of cap_mim_m3_1 units
(1024 a side, drawn in common centroid and extracted) through bootstrapped NMOS switches, and
switches the array conventionally between VREFP and VREFN. The comparator's offset is trimmed at
every power-up by 63 trim units a side, in steps of 0.5 LSB.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 60

   * - Pin
     - Direction
     - Type
     - Function
   * - VDD, VSS
     - supply
     - power
     - 1.62 to 1.98 V and ground
   * - INP, INN
     - in
     - analog
     - differential input, 3.0 Vpp full scale around VCM (1 LSB = 2.93 mV)
   * - VREFP, VREFN, VCM
     - in
     - analog
     - 1.5 V, 0 V and 0.75 V, supplied from outside the IP
   * - CLK
     - in
     - digital
     - 16 MHz, one conversion every 32 cycles
   * - RST_N, PWR_EN
     - in
     - digital
     - reset (active low) and power enable
   * - TEST
     - in
     - digital
     - test mode for the production sigma fit
   * - LUT_SEL[1:0]
     - in
     - digital
     - estimate table for sigma 0.4, 0.55, 0.75 or 1.0 LSB
   * - RAW[9:0]
     - out
     - digital
     - raw SAR code
   * - K[4:0]
     - out
     - digital
     - ones among the 17 repeated comparisons
   * - CORR[13:0]
     - out
     - digital
     - 16 RAW - x_hat(K), saturated to 0..16383 (4 fraction bits); in TEST, CORR[0] is the toggle flag
   * - VALID
     - out
     - digital
     - high for one CLK cycle with each result

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDD
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - CLK
     - 16 MHz (500 kS/s)
   * - VREFP, VREFN, VCM
     - 1.5 V, 0 V, 0.75 V
   * - Input
     - 3.0 Vpp differential around VCM; a 100 ohm source was simulated

Operation
---------

A frame is 32 CLK cycles. The bottom plates track the inputs for four cycles while the top
plates sit on VCM. The top-plate switches open first, the bottom plates a hold delay later, and
trial 512 is applied. Ten bit cycles follow, then 17 comparisons at the final code with the
extra unit E raised by half an LSB, so that the count K carries the residue x = RAW - v. RAW, K
and CORR are registered with VALID in cycle 31.

Results
-------

The figures are from the CI run of commit 0f21e10 on a clean clone (`bash .ci/run` with an empty
HOME, `signoff run` over the corners tt, ss_hot, ss_cold, ff_hot and ff_cold). "Model" rows come
from the real-number model with its parameters from block runs at the same corner; "schematic"
rows simulate the comparator, sampler, drivers and clock generator from their netlists with the
kit's models; the capacitor array is the extracted layout in every run that holds it. The run
ended in SIGNOFF OPEN, with every failed item in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 14 20

   * - Row
     - Limit
     - Worst
     - Where
     - Source
   * - SNDR after estimation, full-scale tone near Nyquist, 2^14 points
     - at least 59 dB
     - 60.8 dB
     - ff_cold
     - model
   * - SNR gain of CORR over RAW
     - at least 4 dB
     - 5.3 dB
     - ff_cold
     - model
   * - Injected sigma recovered from 256 TEST conversions
     - at most 15 %
     - 4.2 %
     - ff_hot
     - model
   * - Comparator input-referred noise (estimate from .noise over the time from the release of
       reset until the StrongARM outputs of a 0.05 LSB decision are 10 mV apart; that window runs
       into the latch's regeneration, so the figure is a low estimate)
     - 0.4 to 1.0 LSB
     - 0.547 to 0.708 LSB
     - ss_cold, ff_hot
     - schematic
   * - Comparator noise at the corner over its 27 C value on the same process
     - 0.92 to 1.08
     - 1.245 (missed)
     - ff_hot
     - model
   * - INL from capacitor mismatch, 40 fixed-seed samples
     - at most 0.5 LSB
     - 0.095 LSB
     - tt sample 24
     - extracted array
   * - Sampler THD, full-scale input near Nyquist
     - at least 68 dB
     - 91.5 dB
     - ss_cold
     - schematic
   * - Largest voltage across two terminals of a sampler device, 1 ns or more
     - at most 1.0 VDD
     - 1.00024 VDD (missed)
     - ss_cold
     - schematic
   * - VDD plus reference current at 500 kS/s, logic excluded
     - at most 45 uA
     - 34.5 uA
     - tt
     - transistors
   * - Logic power at 16 MHz, reported separately
     - none
     - 227 uW
     - typical Liberty
     - routed logic, vectorless
   * - Model with noise off against the transistors, four DC inputs
     - at most 1 LSB
     - 0 LSB
     - every corner
     - model and transistors
   * - Raw-code error on DC inputs, whole circuit
     - at most 1 LSB
     - 0 LSB
     - every corner
     - transistors
   * - Raw-code error over 12 frames of a full-scale sine, whole circuit
     - at most 1 LSB
     - 1 LSB
     - tt
     - transistors
   * - Top plates' change over the 17 repeats of a DC frame
     - at most 0.007 LSB
     - 0.0023 LSB
     - ff_hot
     - transistors
   * - Comparator offset after the trim, 20 samples
     - at most 0.5 LSB
     - 0.219 LSB
     - tt samples 6, 7, 14
     - schematic
   * - Comparator offset drift, 20 samples
     - at most 0.5 LSB per 40 C
     - 0.560 LSB (missed)
     - tt samples 3, 9
     - schematic
   * - Offset left by calibration, three sigma over 200 power-ups
     - at most 0.5 LSB
     - 0.98 LSB (missed)
     - ff_hot
     - model
   * - Logic bench failures, frames checked, unknown outputs after reset
     - 0, at least 256, 0
     - 0, 567, 0
     - Icarus
     - RTL
   * - Routing violations, setup and hold slack at the slow and fast corners (5 % derate)
     - 0, at least 0 ns
     - 0; 0.18 and 0.34 ns slow; 2.20 and 0.15 ns fast
     - stock flow
     - routed logic
   * - Stretch: SNDR
     - at least 62 dB
     - 60.8 dB (missed)
     - ff_cold
     - model
   * - Stretch: Bayes over the best linear map of K
     - at least 1 dB
     - -1.8 dB (missed)
     - ff_cold
     - model

The SNDR run calibrates and then leaves the comparator exactly 1 LSB from zero toward code 0,
the whole offset budget, where CORR saturates while the tone still reaches -0.5. The tester's
LUT choice at 27 C is kept at every corner. At ff_cold it takes the 0.75 LSB table for a true
sigma of 0.550 LSB, because the same die reaches 0.71 LSB at ff_hot, and the SNDR there is the
lowest of the corners. The missed stress rows, of the sampler alone (schematic) and of the whole
circuit (transistors), exceed VDD by 0.02 to 0.08 %, on excursions of internal sampler nodes past
their rails for just over 1 ns.

Modes
-----

Power-up and calibration
  PWR_EN low holds the sequencer in reset and leaves only leakage. After PWR_EN rises or RST_N is
  released, one hold frame charges the bootstrap capacitors and five frames calibrate the
  comparator's offset on the TEST path (one coarse frame from RAW, four vote frames against a
  quarter-LSB dither). No VALID is given before the end of the seventh frame. The offset drifts
  with temperature, at most 0.56 LSB per 40 C over 20 mismatch samples (comp_offset, schematic),
  so a reset must recalibrate after a temperature change of 36 C, which keeps the drift within
  0.5 LSB.

TEST
  TEST holds the input at exactly mid-scale on the TEST path and inverts the LSB capacitor for the
  repeats of every other valid frame, so K is taken at two residues 1 LSB apart. RAW and K stream
  out, with the toggle flag in CORR[0]. TEST, LUT_SEL and PWR_EN are taken once a frame, and a
  frame during which one of them changed gives no VALID. TEST raised during calibration waits for
  its end.

Sigma fit and LUT choice
  The production tester converts 256 TEST frames at 27 C and 1.8 V and fits sigma by probit
  maximum likelihood (``python3 -m fracsar.tester RECORD``). Frames more than 3 codes from the
  median RAW are dropped, and a record with fewer than 20 frames of 0 < K < 17, or a fit that
  does not converge, is refused. Sigma at one process moves with temperature, so the tester
  picks the LUT with the smallest worst-case error over 0.9 to 1.25 times the fitted sigma.
  The spread is that of the comparator's noise estimate from 27 C to both ends of the temperature
  range at one process: 0.99 to 1.10 times on ss and 0.97 to 1.25 times on ff (model bench,
  schematic comparator, CI run of 0f21e10), which 0.9 to 1.25 only just covers on ff. A fitted sigma below 0.417 LSB
  then selects LUT 0, up to 0.573 LSB LUT 1, up to 0.767 LSB LUT 2, and LUT 3 above.

Power-down
  PWR_EN low powers down the comparator's bias and holds the logic in reset.

Curves
------

The plots are written by bench/plot_datasheet.py from the run folders of the same CI run.

.. figure:: model_spectrum.png

   Spectrum of CORR at the worst corner for SNDR (model, 2^14 points, offset at -1 LSB).

.. figure:: sndr_sigma.png

   SNDR against the comparator's sigma for the four LUTs (model at tt, 2048 points each, offset
   at -1 LSB). Each LUT holds 59 dB over a band of sigma, and the bands overlap.

.. figure:: array_linearity.png

   INL and DNL of the extracted array for the worst of the 40 mismatch samples.

.. figure:: comparator.png

   Comparator noise over the corners (estimate from .noise, a low estimate, see Results,
   schematic), and its offset before and after the trim in the 20 mismatch samples at tt
   (schematic).

.. figure:: cdac_array_layout.png

   Layout of the capacitor array, drawn by layout/cdac_array.py.
