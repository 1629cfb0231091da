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
   * - Device bypass in the sampler deck
     - Taken. The model's short sampler deck ran in 65 s of analysis against 99 s, and the
       sampler bench at tt gave 97.22 dB of THD against 97.18 dB and the same stress.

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

The whole-circuit decks run with CHGTOL 1e-13, and the sampler deck with device bypass as the
whole-circuit decks already did. The 8 s target is not reached. The best figure and the CI run's
CPU minutes are in the README (Run times), and ``make speed`` measures the cost on any machine.
