Whole-circuit transient: cost per simulated microsecond
=======================================================

What failed
-----------

On a machine of our kind whose cores are three to five times slower, CI stopped at the time-outs
of adc, adc_typ, sampler and flow. The whole converter simulated at 17 to 19 s of CPU a simulated
microsecond (scratch runs of the CI run of f14a85e), against the 8 s that the plan needs for the
12-bit variant's longer frames.

Where the time goes
-------------------

We profiled the first 3 us of adc_typ's deck at tt (ngspice ``rusage all``, one thread, this
tree's netlist with the extracted array):

- 4173 equations, about 727 MOSFETs and 2380 unit MIM capacitors.
- 24201 Newton iterations for 5785 accepted and 1341 rejected time points.
- 36.1 s of analysis, of which matrix load (device evaluation) took 24.7 s, KLU factoring
  5.4 s and solving 1.4 s. The rest (truncation error, the XSPICE events and the d_cosim
  exchange with Icarus) took 4.6 s. We did not time the d_cosim exchange on its own.
- Reading and expanding the netlist took about 12 s more.

The time points crowd the clock edges: about 36 points in the 2.5 ns after each rising CLK edge
(the comparator decides) and about 55 in the 5 ns after each falling edge (the logic and the DAC
drivers switch). Between edges the 2 ns maximum step sets the rate.

Trials
------

Each trial changed one option of the 3 us deck at tt unless stated, and counted iterations.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Trial
     - Result
   * - TRTOL 1 and 25
     - 24201 iterations in both, the same as TRTOL 7. No effect.
   * - ITL4 40
     - Same iteration count. No time point was rejected for want of convergence.
   * - ABSTOL 1e-10 and VNTOL 1e-5
     - 7 % fewer iterations. Not taken, because VNTOL is then 1.5 % of the smallest residue.
   * - Bridge edges of 300 ps and 1 ps delays
     - 0.2 % more iterations. Not taken.
   * - Default sparse solver in place of KLU
     - Same iterations, factor and solve 2.4 times slower.
   * - Unit MIMs replaced by plain capacitors of the same value
     - 4173 equations and 24121 iterations. The kit's MIM subcircuit costs nothing measurable.
   * - Saved vectors: the adc deck's 75 against 2
     - 14.6 s against 14.2 s of analysis. Not worth a change.
   * - Maximum step of 10 ns
     - 10 % fewer iterations, but with a looser CHGTOL a 0.2 ns clock ramp was stepped over and
       Icarus reported a time reversal. Not taken.
   * - Maximum step of 4 ns and 1 ns, with CHGTOL 1e-13 (first 8 us of adc_typ)
     - 3 % fewer iterations and 3 % more time at 4 ns, 8 % more iterations at 1 ns. Not taken.
   * - CHGTOL 1e-12
     - 55 % fewer iterations. The codes moved: adc_typ read 3 LSB of code error, the adc bench
       5 LSB at ff_hot with three wrong K frames, and the sampler bench's THD fell from 97.2 to
       87.0 dB at tt with a stress of 1.0146. Rejected.
   * - CHGTOL 1e-13
     - Taken. adc_typ's whole deck at tt took 497 s of CPU against 812 s (13.6 against 22.2 s a
       simulated microsecond, both runs side by side on a loaded machine), with 335015 against
       549630 iterations.
   * - CHGTOL 1e-13 in the sampler deck (sampler bench at tt and ss_cold)
     - THD 96.44 against 97.18 dB at tt, and the stress figure doubled (1.00036 against 1.00018
       at tt, 1.0004 against 1.00024 at ss_cold). Not taken.
   * - Sampler record of 19 conversions over two tone cycles in place of 28 over three (240.6
       against 244.9 kHz), with device bypass
     - 9.9 us of simulated time against 14.0 us. THD 99.05 against 97.22 dB at tt and 91.53
       against 91.7 dB at ss_cold, the same stress. Not taken, because the THD figure moves with
       the record.
   * - Device bypass in the sampler deck
     - The model's short sampler deck ran in 65 s of analysis against 99 s, and the model's
       figures stayed the same at every corner. In the sampler bench THD stayed within 0.1 dB,
       but the stress figure at ff_cold rose to 1.00086 against 1.00024 at worst without it (CI
       run of e422a38). Taken for the model's deck only.

Figures before and after
------------------------

The adc bench at the five corners and adc_typ at tt ran on this tree with CHGTOL 1e-13 and on
7f38798 with the default, each by `signoff sim` on the same machine. Every row kept its figure
within its printed resolution but two:

- first_trial_settling read 24.00 against 24.03 ns at ss_hot and 24.06 against 24.08 ns at
  ss_cold. The crossing times of PHI2 and CKC are interpolated between time points, which lie
  further apart now.
- whole_circuit_stress read 1.00083 against 1.00082 at ss_hot.

The supply figure of adc_typ read 34.08 against 34.10 uA. In one frame of the sine the input
(70.916 LSB, RAW 71) left a residue of -0.08 LSB, and the noiseless repeats gave K = 17, where
the default CHGTOL gave K = 8. CORR followed the LUT in both, so corrected_code_typ stayed at 0.

Cause
-----

ngspice bounds each capacitor's truncation error by RELTOL times the larger of its charge and
CHGTOL. We run at RELTOL 1e-4 because decisions at 0.25 LSB residues flip at 1e-3 (see the note
on the coarse time step), and with the default CHGTOL of 1e-14 C that makes the floor for every
femtofarad node ten times finer than in a default run. CHGTOL 1e-13 restores the usual floor.
A floor ten times coarser still lets the unit capacitors of the array and the switch channels
lose enough charge to move a code.

Fix
---

The whole-circuit decks run with CHGTOL 1e-13, and the model's short sampler deck with device
bypass as the whole-circuit decks already did. ``make speed`` measured 10.6 s of CPU a simulated
microsecond for adc_typ alone at tt on commit a62a58a, against about 17.4 s before. The three
attempts on the 8 s target were CHGTOL 1e-12 (codes moved), CHGTOL 1e-13 (taken) and a maximum
step of 4 ns on top of it (no gain), so the target is not reached and stands in signoff/pending.
The CI run's CPU minutes are in the README (Run times).

CI budget
---------

After the fix above the CI run of 984d452 took 132.0 CPU minutes and 32.9 min of wall time on
eight cores, against 90 and 30. Its faults phase alone lasted 18.7 min, most of it three
sampler runs of the bulk fault in a row (each 440 s, against 255 s for the clean sampler,
because the faulty wells forward-bias). So the benches that run the whole circuit or the
sampler were cut instead:

- The adc bench converts four DC inputs in place of six (100.25, 900.75, 2.25 and 1020.75),
  which keeps both ends of the range, the step over the whole range and residues of both signs.
  Its run is 27.6 us in place of 31.6 us. At tt every figure stayed the same (scratch run of
  this tree against the CI run of 984d452). Mid-scale, 0.3 LSB from the MSB's threshold, is
  decided by adc_typ at tt and by the TEST pair at every corner.
- The sampler bench takes 19 conversions over two tone cycles (240.6 kHz) in place of 28 over
  three (244.9 kHz), 10.0 us in place of 13.8 us. Without bypass it read 99.04 against 97.18 dB
  of THD at tt and 91.55 against 91.72 dB at ss_cold, with the same stress at tt and 1.00023
  against 1.00024 at ss_cold (scratch runs against the CI run of 984d452). The THD figure moves
  with the record by about 2 dB, far inside its 68 dB limit.
- adc_typ keeps its 12 judged frames, the fewest that reach both ends of the range and its middle.

Every ngspice run also spends 5 to 8 s expanding the kit's FET subcircuits before its analysis
(``rusage all``: 6.4 s for the model's short sampler deck, 4.7 s for the adc deck). The cost grows
faster than the device count: without the two drivers the sampler deck expanded in 0.9 s.
It matters for the short decks only (the model bench runs four of them at every corner).

The CI run of 0f21e10, with these cuts and the comparator's new output sense, took 181.1 CPU
minutes and 35.6 min of wall time. The machine was slower that afternoon: the first 6 us of the
adc deck at tt with the old comparator, a fixed amount of work (35086 Newton iterations), took
58.5 s of analysis against 39.2 s that morning. Every run took 1.3 to 1.6 times its time in the
CI run of 984d452. The output sense adds 9 % of Newton iterations to the whole circuit (38379
against 35086 for that deck). `make speed` on 0f21e10 that afternoon gave 67.9 s of CPU for
comp_noise (46.8 s on a62a58a) and 19.45 s of CPU a simulated microsecond for adc_typ (10.6 s),
which scale to about 13.4 s on the earlier machine. The budget is missed and stands in
signoff/pending.

