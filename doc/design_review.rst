Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
A second reading of the plan added two cases (R1 and R2), the review of the first whole circuit
added R3 to R8, and the review of the offset trim T1 to T5. The review of the release candidate
added R9 to R17, a later reading of the noise bench R18, and the review of the margins, drawn
blocks and 12-bit variant V1 to V5. Each serious case has a test or run, and the status below says
what that run shows now. Figures come from the schematic with the kit's models, in the runs named
in the README, unless a row says otherwise.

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
     - The tail is current-limited, fed from a bias cell with its own start-up, and injectors
       shorten the integration, so the pair stays in weak or moderate inversion at every corner.
     - comp_noise at the five corners, and once at the crossings outside CI.
     - closed
   * - DR3
     - The boosted gate sits 1.66 to 1.83 VDD above a bulk on VSS, and the discharge cascode's
       midpoint floats to VDD - Vt.
     - serious
     - Boosted NMOS in an isolated p-well over deep n-well, the well switched to VIN while tracking
       and to VSS while holding; a PMOS holds the cascode midpoint at VDD while tracking.
     - sampler bench (no_overstress at every corner) and the planted fault with the bulk on VSS.
     - open: stress 1.0001 to 1.0002 VDD
   * - DR4
     - Icarus $dist_normal returns whole numbers, so the model's comparator noise is lost or
       quantised to 1 LSB.
     - serious
     - Draw with an integer deviation of 10^6 and scale as a real.
     - Unit bench model/noise_tb.sv in pytest: 10^5 draws at each LUT sigma, deviation within 2 %
       and fewer than 1 % whole numbers.
     - closed: deviations 0.4008, 0.5485, 0.7495 and 0.9988 LSB, no whole number in 4 x 10^5 draws
   * - DR5
     - TEST had no route into the analog blocks, and mode changes mid-frame corrupted the fit.
     - serious
     - TEST enters sar_clkgen (PHI1 low, PHI2 high, trial 512 with E at rest). TEST, LUT_SEL and
       PWR_EN are taken once a frame and a frame with a change gives no VALID. The fit drops
       outliers and refuses data that cannot fix sigma.
     - adc bench test_pair at every corner; the logic bench with TEST toggled at cycles 2, 10 and 25,
       LUT_SEL changed mid-frame and PWR_EN and reset dropped during calibration and conversion;
       the tester's cases (outlier frame, all K = 0, all K = 17, sigma 2.0, garbled records).
     - closed: logic bench 0 failures in 567 checked frames; every tester case passes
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
     - sndr row at every corner, with the LUT from the model's own TEST record at 27 C fitted by
       the tester, which widens the fitted sigma to 0.9 to 1.25 times for the temperature range.
     - closed: SNDR 60.7 to 62.8 dB over the corners (model); ff keeps the 0.75 LSB table, and
       ff_cold is the worst corner at 60.7 dB
   * - DR8
     - The CI budget left out the extraction of the drawn array.
     - minor
     - The extraction is measured when the array is first drawn and gets its own budget line.
     - CI prints the wall time of each bench, and the README gives the extraction its own line.
     - closed: the extraction takes 1.6 s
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
     - comp_offset (20 fixed-seed samples at tt) for the offset after the trim; the model's sndr
       row for the worst offset.
     - closed: comparator_offset 0.469 LSB at worst, and the sndr row at 60.7 dB or more with the
       comparator left 1 LSB from zero (model)
   * - R2
     - With E misconnected, RAW stays right and only K and CORR go wrong, and no transistor row
       judged them.
     - serious
     - The adc bench judges K and CORR on transistors.
     - adc bench rows repeat_count (K is 0 at x = +0.25 LSB and 17 at x = -0.25 LSB) and
       corrected_code, at every corner.
     - closed

   * - R3
     - The DAC kept the last code until tracking, so after a large step the plates kicked the top
       plates through the top-plate switch (1.88 V at ss_cold, 2.08 V with the drawn array).
     - serious
     - The logic returns the DAC to trial 512 with E at rest at the falling edge in cycle 30, and
       sar_clkgen raises PHI1E at that edge, so the top plates are reset while the drivers still
       hold the bottom plates.
     - sampler bench (each tracking from trial 512 after full-scale holds of both signs, sar_comp
       on the top plates), and the adc bench's whole_circuit_stress row and top-plate reach.
     - fixed in the sequence; the stress rows stay open (R4)
   * - R4
     - no_overstress missed by 0.05 to 0.08 %: top_gate and mid rode past their rails.
     - serious
     - Stronger holding devices on top_gate, mid, track and pd_buf. A local rail was tried and
       dropped (it sagged 90 to 100 mV at every tracking start).
     - sampler bench at every corner, THD included.
     - open: 1.0001 to 1.0002 VDD, at the level of the simulator's tolerance
   * - R5
     - The stress measurement read only subcircuit instances and skipped other elements silently.
     - serious
     - It reads every element (MOS, MIM, resistors, capacitors, diodes) and fails on a line that
       it cannot read. The capacitors that stand for well junctions are judged against 5.0 V.
     - tests of python/fracsar/stress.py, and the sampler bench.
     - closed
   * - R6
     - comp_noise reset the top plates with ideal switches and drove ideal bottom plates; the
       sampler bench left the comparator off the top plates.
     - serious
     - Both benches use the project's samplers, drivers, array, comparator and clock generator,
       with every signal through a source impedance with real edges.
     - comp_noise and sampler at every corner.
     - closed
   * - R7
     - Untested post script, one-order worst picks, THD blind to H4 and H5, an ungated CORR check,
       ngspice errors on stderr unread, a Makefile that rewrote the committed LUT package, and a
       supply figure that a signed current could lower.
     - serious
     - Tests with known answers, both orders and garbled inputs; the corrected_code_typ row; stderr
       scanned; only `make lut` writes the package; the supply figure adds magnitudes.
     - pytest.
     - closed
   * - R8
     - Comments of sar_comp disagreed with the netlist (injector ratio, guard offset, VBP
       decoupling, start-up current, guard sinks).
     - minor
     - Each comment corrected against an operating-point run.
     - Reading, and the runs named in the comments.
     - closed
   * - T1
     - A noiseless comparator gives K = 0 or 17, so a trim from x_hat(K) leaves up to 1 LSB, and
       every trim element moves the threshold by a multiple of 0.5 LSB.
     - serious
     - Coarse trim from RAW alone, then four vote frames whose repeats test a quarter LSB above or
       below mid-scale through the dither unit, as the MSB decided.
     - tests/test_calibration.py (RTL against python/fracsar/calibration.py), comp_offset, and the
       adc bench's calibration at every corner.
     - closed
   * - T2
     - A model that calibrates its own offset converts at about zero and hides the clipping.
     - serious
     - The model calibrates, then moves its offset by the whole budget toward code 0.
     - sndr row at every corner.
     - closed: the model bench leaves the comparator exactly -1 LSB from zero after calibration;
       SNDR 60.7 to 62.8 dB
   * - T3
     - Calibration noise leaves 0.34 LSB rms from one conversion, and the offset drifts with
       temperature by up to 2.4 LSB.
     - serious
     - Calibration averages four vote frames. The drift came from the latch PMOS, which were made 2/1 um,
       and comp_offset holds 0.5 LSB of drift per 40 C.
     - comp_offset (drift per 40 C) and the model over many power-ups (calibration noise).
     - open: offset_drift 0.56 LSB per 40 C at worst (20 samples); calibration_noise 0.77 to
       0.97 LSB three sigma over 200 power-ups (model), against 0.5, see P1
   * - T4
     - The logic's outputs outgrew the 32-bit port of the co-simulation shim.
     - serious
     - One input port and three output ports (drive, trim, results) of 26, 14 and 30 bits.
     - Every whole-circuit run.
     - closed
   * - T5
     - The CPU budget overran with twelve transistor frames in adc and calibration in comp_offset.
     - serious
     - Whole-circuit decks with KLU and device bypass; comp_offset finds thresholds by bisection
       of single decisions; mismatch runs at tt.
     - CI prints every bench's wall time, and the README keeps the sum of CPU minutes.
     - closed for CI; comp_offset takes about 17 s a sample against 15 s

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
     - adc bench test_pair, and the logic bench, whose planted fault
       (logic_toggle_on_dropped_frame) brings this case back and fails it.
     - fixed
   * - C3
     - Two DC inputs of the adc bench (100.3 and 900.6) sat 0.2 and 0.1 LSB from a bit
       threshold, closer than the residues that a coarse step had flipped.
     - minor
     - The DC inputs are 100.25, 900.75, 511.75 and 512.25, each 0.25 LSB from every
       threshold of the bit cycles and the repeats.
     - adc bench, and one run at tt with RELTOL 1e-4 outside CI.
     - fixed

Review of the changed plan
--------------------------

The plan changed in five points during this work: PHI1E rises at the falling edge in cycle 30
with CMP_EN falling, the sampling instant is the fall of PHI1E, the calibration algorithm is
written out (one coarse and four vote frames), the whole-circuit decks run with KLU and device
bypass, and the supply figure adds the magnitudes of every source's current. One reviewer with
only the specification and the changed plan worked the frame's edges, start-up, mode changes
and the calibration in numpy, and found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 14 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - P1
     - With comparator noise the calibration leaves a residual whose 99.87th percentile is 0.80
       to 1.20 LSB at sigma 0.55 to 1.0 (200,000 power-ups in numpy), more than the 0.5 LSB that
       the budget keeps for calibration noise, and at sigma 1.0 the SNDR falls below 59 dB.
     - serious
     - Use the count K rather than its majority, and more comparisons at the tested points.
       Within the limit of six calibration frames the bit cycles of the vote frames could also
       serve as votes. To be decided with the model, which measures it.
     - The model's calibration over many power-ups at the corner's sigma (calibration_noise), and
       the sndr row.
     - open: three sigma is 0.77 to 0.97 LSB and the worst power-up leaves 0.80 LSB (model, 200
       power-ups a corner). The 0.5 LSB trim step alone sets a floor of 0.75 LSB near a rounding
       boundary. Three vote estimates that use K were tried in a numerical model of the
       calibration and none went below that floor (design-failure note on the calibration noise).
       The sndr row, with the comparator 1 LSB from zero, is met
   * - P2
     - PHI1E falls only when SAMPLE has fallen and CMP_EN has risen, so a late CMP_EN could shorten
       the lead of the top plates.
     - minor
     - None needed: PHI1 falls one hold delay after PHI1E falls, because its gate takes PHI1E
       through a hold cell, and both logic outputs come from flip-flops on the same edge.
     - sampler bench (top_lead_ns at every corner).
     - closed
   * - P3
     - Adding magnitudes about doubles the reference share of the supply budget (VREFP sources
       what VREFN sinks).
     - minor
     - The budget line for the references is raised to about 27 uA; the total stays within 45 uA.
     - adc_typ supply_ua, with each source printed.
     - closed: 33.8 uA at tt
   * - P4
     - At RELTOL 1e-4 a comparator threshold can move by up to 0.4 LSB, which the whole-circuit
       decisions at 0.25 LSB residues and the 1 LSB model agreement leave little room for.
     - minor
     - Keep the DC inputs 0.25 LSB from every threshold, judge TEST frames by RAW and the toggle
       flag only, and rerun adc once at RELTOL 1e-5 when the model agreement row is built.
     - adc bench at every corner.
     - closed: the adc bench at tt with RELTOL 1e-5 (outside CI, `signoff sim` on a scratch copy of
       the configuration) gave the same RAW, K and CORR on every DC and TEST frame as at 1e-4, and
       the model agreed on every DC input (model_error_lsb 0)
   * - P5
     - The CPU time of adc and comp_offset was not shown to fit.
     - minor
     - Measure the assembled runs on one thread and recount.
     - CI wall times and CPU minutes in the README.
     - closed

Review of the release candidate
-------------------------------

The release candidate was read as netlists, benches, notes and waveforms, a clean clone was run
through CI on a second machine of the same kind whose cores are three to five times slower, and
the sampler, the comparator, the tester and the model were rerun where a case needed it. R9 to
R17 below came out of that review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 14 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R9
     - On the slower machine CI ended at the time-outs of adc, adc_typ, sampler and flow, and a
       machine of two cores would have needed about 70 min.
     - serious
     - Halve the cost of the whole-circuit transient (at most 8 s of CPU a simulated
       microsecond), keep CI at or below 90 CPU minutes, and give every bench a time-out of at
       least five times its run.
     - `make speed`, and the CI run's own times in the README (Run times).
     - open: adc_typ's deck takes 10.6 s of CPU a simulated microsecond alone (`make speed`,
       a62a58a) against 17.4 s before and 8 s needed. The adc and sampler benches were cut to
       fewer frames, and the CI run of 0f21e10 took 181.1 CPU minutes and 35.6 min against 90
       and 30, on an afternoon when the reference run took 1.45 times as long as on the day of
       the CI run of 984d452 (132.0 CPU minutes). Its two-core estimate is 105 min, within 120,
       and every time-out is at least five times its run
   * - R10
     - no_overstress cannot be met with full-rail logic, so the planted bulk fault catches
       nothing.
     - serious
     - no_overstress stands out of reach with its analysis and three attempts, and so does the
       project's whole_circuit_stress row. The bulk fault stays listed, and a second circuit
       fault (comp_guard_kill_swapped, the gates of the guard's kill devices swapped) is aimed at
       comparator_large_signal, a met row of comp_noise.
     - The faults in CI.
     - closed for the faults: comp_guard_kill_swapped caught by comparator_large_signal at
       every corner in the CI run of 984d452 (2 to 4 wrong decisions); both stress rows stand
       out of reach and the bulk fault stands in signoff/pending
   * - R11
     - On one ff die sigma rises 1.21 times from 27 C to 125 C, so the tester widens its fit and
       ff lands on the 0.75 LSB table (60.7 dB at ff_cold).
     - serious
     - An injector bias with about half the temperature slope, and a narrower widening.
     - A row on sigma at the corner over sigma at 27 C (model bench).
     - open: sigma_over_temperature is printed and stands in signoff/pending. An injector bias
       of its own held sigma within 4 % of its 27 C value but did not settle before comp_noise's
       decisions at four corners and was not taken (design-failure note 'sar_comp: noise rises
       with temperature (open)')
   * - R12
     - At ff with high passives the winning StrongARM output stays below the NOR threshold of the
       latch when CK falls, so the -512 LSB check fails.
     - serious
     - A lower NOR threshold or a bias that does not fall with the resistor, and every
       large-signal check starts from the opposite latch state.
     - comp_noise at every corner, and the crossings rerun.
     - closed: each StrongARM output drives a precharged sense that switches at 0.72 V at ff
       with high passives, and comp_noise starts every check from the opposite latch state. The
       comparator of 3f6238b fails that bench twice at ff_hot_highp, the mended one decides
       every check at the six crossings and the five corners (README, Crossings)
   * - R13
     - The 0.5 LSB trim step makes the trim two-valued near a rounding boundary, a floor of
       0.75 LSB for calibration_noise.
     - serious
     - The dither unit stays applied after calibration as the quarter-LSB step.
     - calibration_noise at every corner.
     - open: calibration_noise is still missed
   * - R14
     - No circuit fault moved a figure of the model in CI.
     - serious
     - A second entry of comp_injector_width (comp_injector_width_sndr) aimed at the sndr row.
     - The fault in CI.
     - closed: comp_injector_width_sndr caught by the sndr row at every corner in the CI run
       of 984d452 (50.5 to 58.2 dB, model)
   * - R15
     - A decision's kick on the floating top plates could move the residue through the repeats,
       which the Binomial likelihood behind the LUT does not allow.
     - serious
     - The adc bench prints the change of the top-plate difference over the repeats of a frame.
     - A row at every corner on transistors.
     - closed: repeats_memory (at most 0.007 LSB, the variant's 0.05 LSB over 113 repeats
       scaled to 16 decisions). At tt the adc bench read 0.0025 LSB at RELTOL 1e-4 and 0.0004
       LSB at 1e-5 on the same frames (scratch runs on 753e5cd), so the transient resolves the
       limit and the real drift is about 0.0004 LSB a frame
   * - R16
     - Plots and figures named runs that did not make them, the datasheet said four DC inputs,
       tone_figures passed with its SNR gain doubled or a sign swapped, the model kept an ideal
       default for a missing parameter, the adc bench dropped a short model list, and the tester
       refused a CSV record.
     - minor
     - Plots redrawn from the CI run that the README names, the bench's DC inputs in the datasheet,
       tests with known answers and garbled inputs for tone_figures, linear_map, array_weights
       and sampled_noise_lsb, a model that stops on a missing, repeated or unknown parameter,
       an adc bench that fails on a short model record, and a tester that reads 'raw,k,toggle'.
     - pytest (tests/test_model.py, tests/test_adc_bench.py, tests/test_tester.py with the
       cases in tests/cases/tester/), and the CI run.
     - closed: 389 tests pass in that CI run, the plots of the README and the datasheet are
       redrawn from it, the datasheet gives the bench's DC inputs (six then, four since the adc
       bench was cut to fit the CI budget), and the schematic array's capacitance,
       the crossings and the run-alone times have named runs
   * - R17
     - The flow's vectorless power gives the logic 227 uW, seven times the analog part.
     - minor
     - Power from the logic bench's switching activity, and clock gating of the registers that
       load once a frame.
     - The flow bench prints the power from activity.
     - open: the figure is still vectorless
   * - R18
     - The .noise window ends at a 10 mV split of the StrongARM outputs, in regeneration, so the
       noise figures read low.
     - minor
     - The README and the datasheet call it a low estimate.
     - comp_noise at every corner.
     - closed: documents only; figures unchanged

Review of the margins, drawn blocks and 12-bit variant
------------------------------------------------------

The plan gained margins for the comparator, the drawn comparator and sampler, the 12-bit variant and
a CI budget. One reviewer with only the specification and the changed plan worked cases through it
in numpy and simulated no circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 14 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - V1
     - With 113 repeats the variant's 0.55 LSB table holds 70 dB only from sigma 0.51 to 0.59 LSB,
       so the 70 dB row fails at the worst corner.
     - serious
     - Variant tables at 0.45, 0.55, 0.65 and 0.8 LSB, flat sigma over temperature, the row at
       67 dB on CORR with mismatch and 70 dB as its stretch.
     - The variant's sndr row at every corner.
     - open: the variant is not built
   * - V2
     - The quarter-LSB step leaves calibration_noise at 0.68 to 0.83 LSB, because each vote
       frame's RAW comes from an MSB decision at zero input.
     - serious
     - A soft vote (K against the dither, majority kept for K = 0 or 17), proven in the numerical
       calibration model first, and odd counts applied in comp_offset.
     - calibration_noise at every corner, and comp_offset.
     - open
   * - V3
     - An injector bias with half the temperature slope still lets sigma rise 1.12 to 1.14 times
       at 125 C.
     - serious
     - A slope near zero.
     - The sigma-ratio row of the model bench.
     - open: see R11
   * - V4
     - The runs' own budgets summed to 170 CPU minutes against 90, and the new parts add 40 to 50.
     - serious
     - A budget table with its counts, a shorter variant run, and the speed measured with the
       extracted blocks before the target is relied on.
     - The CI run's CPU minutes in the README.
     - open: the budget table stands in the plan, and the CI run of 0f21e10 took 181.1 CPU
       minutes against 90 on a slower afternoon (README, Run times). The variant's run and the
       speed with the extracted blocks wait for those parts
   * - V5
     - A 12-bit code made by rounding CORR / 4 wraps 4095.75 to 0 and drops the TEST flag.
     - minor
     - The port stays the 14-bit CORR, and the 12-bit code is formed outside with saturation.
     - The variant's logic bench at RAW 1023 and K = 113.
     - open: the variant is not built
