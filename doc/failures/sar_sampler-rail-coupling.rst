sar_sampler: rail nodes pushed past the rail for over 1 ns
==========================================================

What failed
-----------

The first complete runs of the sampler bench gave a stress ratio above 1.0 although no
device had a designed voltage above VDD:

- 1.0032 at tt, on the NOR that drove the top-plate switch gate. When tracking started,
  the top plates and VCM moved by up to 0.7 V through the switch channel, and the gate
  rode 5.8 mV above VDD for about 3 ns.
- 1.0011 at ss_cold, on ``xdischarge``. As the well rose by VIN at the start of tracking,
  the source junction of ``xcascode`` lifted ``mid`` 1.8 mV above VDD.
- 1.0012 at ss_cold on ``track``, and 1.001 at ss_hot on ``boost``. The plates that the
  drivers swing at the start of the hold reach ``boost`` through the overlap capacitance
  of the bottom-plate switches, and ``boost`` sat 1 to 5 mV below VSS against the VDD
  nodes around it.

Cause
-----

A node held on a rail through a few kohm rides past it by the coupled current times that
resistance for as long as the aggressor moves. The well, ``boost`` and the plates each
move by 1.5 to 3 V in 1 to 2 ns, so millivolts last longer than the 1 ns that the
stress figure ignores.

Fix
---

- The top-plate switch gate is driven by its own inverter with an 8 um PMOS.
- ``track`` and ``hold`` are driven by gates four times stronger, and ``xhold_mid`` is
  4 um. The ``mid`` side of ``xcascode`` takes the smaller diffusion.
- The discharge stack ``xcascode`` and ``xdischarge`` is 12 um each, which lowers the
  impedance that holds ``boost`` at VSS during the hold.

The remaining excursions are below 0.7 mV, and the bench prints the ratio to 0.00001 VDD,
so they still count. At tt the ratio is 1.00016 and at ss_hot 1.00046, both on ``mid``,
which the PMOS ``xhold_mid`` holds at VDD while the boosted gate leaks into it through
``xcascode``. The no_overstress row is therefore still unmet. A trial with ``xcascode`` in an isolated
p-well of its own, tied to ``mid``, gave 1.00074 at ss_hot and 1.00021 at tt, so the excess
comes from the cascode's leakage against the holding PMOS rather than from the well, and the
trial was dropped. Holding ``mid`` a little below VDD, or a discharge stack whose devices
never see a full rail, is the next step.

Since the top-plate switch became a standard-Vt device of 32 um, its larger channel couples the
top plates into ``top_gate`` as tracking starts, and that gate now leads at every corner: 1.00065
at tt and 1.00083 at ss_cold in the CI run. A stronger last stage on ``top_gate`` is the matching
step there.

In the sampler bench that starts tracking from trial 512 with the comparator on the top
plates and the drawn array, the same family of sub-millivolt excursions remains once the
larger mechanisms are removed (see the notes on the tracking kick and the drawn array).
At tt the ratio is 1.0008, on ``top_enable_n`` dipping 1.5 mV below VSS as tracking
starts, because the gate of ``xtop_p`` now sits on it. Close behind are ``top_gate``
(1.2 mV below VSS in the hold, 1.0 mV above VDD as tracking starts), the well, ``boost``
and ``mid`` (0.3 to 0.7 mV). The well dipped 2.8 mV below VSS when the plates stepped
during the hold, against ``xboot``, ``xclear`` and ``xcascode`` at VDD. With ``xclear``
at 8 um it dips 0.74 mV. A local rail cannot carry the charge of the nodes it holds (see
the note on the local rail), so these stand open.

With the top plates reset from cycle 30 and ``xtop_p`` removed, the excursions were taken
down in steps, each run in the sampler bench at ss_cold and then at the five corners:
``xhold_mid`` from 4 to 24 um (``mid``), ``xtg_p`` from 8 to 32 um (``top_gate`` as the top
plates recover from the tracking kick), the track pull-up stack from 4 to 16 um, and the
PD buffer that holds ``pd_buf`` from 0.42 to 4 um. The ratio fell from 1.0009 to 1.0001 to
1.0002 over the corners. A further step (``xclear`` 16 um, ``xtg_p`` 48 um) moved the
worst pair to ``xlift`` and ``pgate`` at the same level and raised the hold leakage at
ff_hot from 19 to 23 uA, so it was not kept. What is left is 0.2 to 0.4 mV for just over
1 ns, close to the simulator's tolerance (RELTOL 1e-4 is 0.2 mV at 1.8 V), and the row stays
open with that figure.

In the whole circuit (adc bench, transistors) the same mechanism sets the whole_circuit_stress
row, which read 1.00019 to 1.00082 VDD over the corners in the CI run of f14a85e, worst at
ss_hot. The comparator's pair stays at 0.93 VDD or less there. In that run:

- At tt, ss_hot and ss_cold the worst excursion comes 4 to 6.5 ns after PHI1E falls. Trial 512
  swings the top plates (0.68 V at ss_hot) after a DC input near an end of the range, and
  ``top_gate``, held at VSS, follows them about 2 mV below VSS for about 2 ns.
- The ss_hot waveform also shows ``top_gate`` 54 mV above VDD for 0.2 ns as PHI1E falls, too
  short for the 1 ns of the stress figure.
- At ff_hot the worst pair is ``boost`` against ``pgate``, 3.3 ns after PHI1E falls, and at
  ff_cold ``top_gate`` during the bit trials. These two corners were read from the adc bench's
  stress reports only, not from waveforms.

The three attempts on this mechanism are the local rail (see the note on the local rail), the
transmission-gate top switch with resized switches (see the note on the tracking kick) and the
stronger holding devices above. The review of the release candidate (R10) found why none can
reach 1.0: with full-rail logic about 135 device pairs of a sampler sit within 20 uV of VDD at
DC, so any current coupled into a node that a rail holds reads as an excursion past VDD. At
ss_cold ``top_gate`` is pulled 0.9 mV below VSS for 1.4 ns through the overlap of the top switch
when a trial moves the top plate, and RELTOL 1e-5 gives the same (0.36 against 0.40 mV), so the
excursion is physical. Only a logic swing inset from both rails, fed from a low-impedance rail,
would give margin. Both stress rows therefore stand out of reach, no_overstress in the lock and
whole_circuit_stress in the project's configuration, each with these three notes as its records.
