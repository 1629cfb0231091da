Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
A second reading of the plan added two cases (R1 and R2). Each serious case has a test or run, and
the status below says what that run shows now. Figures come from the schematic with the kit's
models, in the runs named in the README, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR1
     - Tracking ended on the rising edge that also fired the MSB comparison, so PHI2 closed 3 to 6 ns
       after the comparator had already seen the released top plates (code 900 read as 511).
     - serious
     - Tracking ends at the falling CLK edge in cycle 3, where trial 512 is applied; the comparator
       fires on rising edges, giving the DAC about 28 ns.
     - adc bench: codes near 100 and 900 at every corner, and first_trial_settling (PHI2 to the
       first CKC edge, at least 20 ns).
     - closed
   * - DR2
     - With a switched tail, the PMOS pair's headroom VDD - VCM - Vt swings 0.1 to 0.6 V over the
       corners and spreads sigma 3 to 6 times.
     - serious
     - The integration is bounded by a tail capacitor, keeping the pair in weak or moderate
       inversion at every corner.
     - comp_noise at the five corners, and once at the crossings outside CI.
     - closed
   * - DR3
     - The boosted gate sits 1.66 to 1.83 VDD above a bulk on VSS, and the discharge cascode's
       midpoint floats to VDD - Vt.
     - serious
     - Boosted NMOS in an isolated p-well over deep n-well, the well switched to VIN while tracking
       and to VSS while holding; a PMOS holds the cascode midpoint at VDD while tracking.
     - sampler bench (no_overstress at every corner) and the planted fault with the bulk on VSS.
     - open: stress 1.0005 to 1.0008 VDD
   * - DR4
     - Icarus $dist_normal returns whole numbers, so the model's comparator noise is lost or
       quantised to 1 LSB.
     - serious
     - Draw with an integer deviation of 10^6 and scale as a real.
     - Model unit bench with 10^5 draws per LUT sigma.
     - open: the model is not built
   * - DR5
     - TEST had no route into the analog blocks, and mode changes mid-frame corrupted the fit.
     - serious
     - TEST enters sar_clkgen (PHI1 low, PHI2 high, trial 512 with E at rest). TEST, LUT_SEL and
       PWR_EN are taken once a frame and a frame with a change gives no VALID. The fit drops
       outliers and refuses data that cannot fix sigma.
     - adc bench test_pair at every corner. The logic bench with TEST toggled at cycles 2, 10 and
       25 and the tester's refusal cases are not built yet.
     - partly covered
   * - DR6
     - The first frame after PWR_EN or reset sampled with an empty bootstrap capacitor.
     - serious
     - PWR_EN low holds the sequencer in reset; one whole hold frame with the drivers on and no
       VALID follows PWR_EN or reset.
     - adc bench startup row: PWR_EN rises at cycle 9 and reset is released at cycle 20, from
       discharged nodes.
     - closed
   * - DR7
     - The LUT is chosen at 27 C, but sigma moves with temperature.
     - serious
     - The model bench fits sigma at 27 C and 1.8 V on the corner's process, keeps that LUT and
       converts at the corner's supply and temperature.
     - sndr row at every corner.
     - open: the model is not built
   * - DR8
     - The CI budget left out the extraction of the drawn array.
     - minor
     - The extraction is measured when the array is first drawn and gets its own budget line.
     - CI prints the wall time of each bench.
     - open: the array is not drawn
   * - DR9
     - Twelve plate nets were named for eleven capacitor groups.
     - minor
     - B[9:0] plus BE, and D[9:0] plus DE.
     - Every whole-circuit run (ngspice refuses a node count that differs from the subcircuit).
     - closed
   * - R1
     - A comparator offset of a few mV shifts the full-scale range, which has no spare codes, and
       clips the tone below 59 dB while every row still passes.
     - serious
     - sar_comp gets an offset budget from a mismatch run, and the model's SNDR run takes the
       worst offset.
     - Comparator mismatch samples feeding the model's sndr row.
     - open: the model is not built
   * - R2
     - With E misconnected, RAW stays right and only K and CORR go wrong, and no transistor row
       judged them.
     - serious
     - The adc bench judges K and CORR on transistors.
     - adc bench rows repeat_count (K is 0 at x = +0.25 LSB and 17 at x = -0.25 LSB) and
       corrected_code, at every corner.
     - closed

The statuses rest on the CI run of commit a37fbaf (schematic, five corners):

- DR1: PHI2 to the first comparator clock is 23.95 ns at the worst corner (ss_hot), and codes near
  100 and 900 convert right at every corner.
- DR2: the noise estimate lies between 0.551 and 0.644 LSB over the corners, 1.17 times from
  lowest to highest, and between 0.526 and 0.653 LSB with the two crossings run outside CI.
- DR3: the well switching and the cascode holder are built and the fault is planted, but the
  stress figure is 1.0005 to 1.0008 VDD, so the row and the fault stand open.
- DR6: the first valid result after PWR_EN at cycle 9 and reset at cycle 20 is exact at every
  corner.
- R2: K and CORR are right on transistors at every corner.

Review of the plan changes
--------------------------

The plan changed in six points while the first cut was built: the logic's co-simulation wrapper
has two output ports of at most 32 bits, listed as one XSPICE vector; TEST and LUT_SEL are
taken at the falling edge in cycle 30; RST_N clears the PWR_EN synchroniser and a hold frame
follows release; EN follows the running flag; most logic runs on the falling edge; and the
whole-circuit decks use a 2 ns maximum step. A reviewer who had only the specification and the
changed plan worked the logic in Icarus and the co-simulation mapping in ngspice, and found the
three cases below. The mapping, frame timing, VALID rules, TEST at the clock generator and the
comparator clock gating held.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 14 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - The hold frame after reset ran a whole dummy conversion: CMP_EN rose in cycle 3 and the
       DAC stepped through trials with the top plates never reset.
     - minor
     - CMP_EN, the SAR register, E and the bit-0 flip move only in frames that tracked.
     - adc bench start-up (PWR_EN at cycle 9, reset at cycle 20).
     - fixed
   * - C2
     - A TEST frame dropped for a LUT_SEL change still advanced the toggle, so the first valid
       TEST frame could be toggled.
     - minor
     - The toggle advances only after a frame that gives VALID.
     - adc bench test_pair; the logic bench with mode changes is not built yet.
     - fixed
   * - C3
     - Two DC inputs of the adc bench (100.3 and 900.6) sat 0.2 and 0.1 LSB from a bit
       threshold, closer than the residues that a coarse step had flipped.
     - minor
     - The DC inputs are 100.25, 900.75, 511.75 and 512.25, each 0.25 LSB from every
       threshold of the bit cycles and the repeats.
     - adc bench, and one run at tt with RELTOL 1e-4 outside CI.
     - fixed
