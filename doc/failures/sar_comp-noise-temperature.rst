sar_comp: noise rises with temperature (open)
=============================================

What failed
  On one die the comparator's noise rises from 27 C to 125 C by 1.115 times on ss and 1.215
  times on ff (model bench, CI run of 984d452, schematic comparator), against the 0.92 to
  1.08 that sigma_over_temperature asks, so the tester widens its fit and ff lands on the
  0.75 LSB table.

Cause
  About 80 % of sigma is the injectors' shot noise, whose term goes as kT gm_inj over
  gm_pair^2 T_int. The injectors copy VBP of the weak-inversion beta multiplier, whose current
  rises with temperature, while the pair's gm/Id falls.

Attempts
  A copy of the beta multiplier with the p-well resistor (res_iso_pw, 2.65/154 um) in place of
  high_po, whose model has a temperature coefficient near 1/T. In a scratch operating point
  at tt it ran at 0.92 uA where 0.32 uA was intended and rose from 0.77 to 1.20 uA between
  -40 C and 125 C. The kit writes the resistor as a behavioural source, and the current in it
  differed 19 times from the current of the source that fed it, so the model cannot be used
  in ngspice.

  An injector bias of its own (not taken): the Vgs of a low-Vt NMOS over 1.9 MOhm of high_po
  (falling with temperature) and a small copy of mn1 (rising) summed into a PMOS diode that
  drives 60/2 um injectors, four times their area at the same W/L, with a 3.2/3.2 um MIM from
  the injector gate to EVB to cancel the switch's kick. comp_noise at the five corners and at
  -40, 27 and 125 C on each process (schematic, scratch runs on a copy of 3f6238b) gave:

  =========  ===============  ===============  ================  ================
  process    -40 C, 1.8 V     125 C, 1.8 V     -40 C, corner     125 C, corner
  =========  ===============  ===============  ================  ================
  tt         0.981 to 0.999   1.133 to 1.018
  ss         0.977 to 0.986   1.112 to 1.016   0.983 to 0.976    1.115 to 0.991
  ff         0.971 to 0.997   1.179 to 1.020   0.958 to 1.015    1.215 to 1.037
  =========  ===============  ===============  ================  ================

  Sigma over its 27 C value stayed within 4 %, the noise spanned 0.500 to 0.588 LSB, every
  large-signal check decided right and the 0.05 LSB decision took 23.8 ns at ss_cold. But the
  injector current was still 5.9 % (tt), 23 % (ss_hot), 79 % (ss_cold) and 11 % (ff_hot) from
  its settled value at 795 ns after PD fell, when comp_noise starts its decisions, because
  only the diode's 0.16 to 0.38 uA moves the gate of both large injectors. The integration
  window that the noise estimate takes from the transient was therefore measured on a bias
  that had not settled, and the flat ratios above cannot be trusted. The comparator also
  drew 6.69 uA at tt against 4.64 uA (5 uA budget), 0.54 uA for the new cell and 1.5 uA of
  charge per decision through the cancel capacitor and the injectors. comp_offset at tt on
  it (20 samples) gave a worst residual of 0.344 LSB and a worst drift of 0.560 LSB per 40 C,
  no better than the present design.

Next
  A start-up that releases the injector gate near its final voltage, or a larger diode
  current with a smaller injector ratio, and a comp_noise that lets the bias settle before it
  measures. The row stands in signoff/pending until then.
