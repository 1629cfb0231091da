sar_comp: wrong decisions at large inputs
=========================================

What failed
  At ff_hot the converter returned 1023 for DC inputs near code 100 and 0 near code 900.
  The comparator alone, with its inputs at 0.75 V +- d/2 through 1 kOhm and 5.8 pF, decided
  wrongly for d = +-1.2 V and +-1.5 V, while +-1 mV to +-0.4 V were right. The first trial of
  the search puts up to +-1.2 V on the top plates, so the comparator must be right from 0.2 mV
  to 1.5 V of differential input, with either sign, at every corner.

Cause
  With one input near 0.1 V, the common source s of the pair sits only about 0.1 V above it
  at ff_hot (0.19 V for an input at 0 V). The drains X must rise to about 1 V before the
  cross-coupled PMOS conduct, so both X pass s early in the evaluation. The pair device with
  the low gate then conducts from its drain back to s and ties that drain to s and to its own
  channel (about 140 fF to the gate). The winning drain charges that capacitance, while the
  losing drain, fed only by its injector on a few fF, runs ahead and takes the latch.

  A clamp that keeps every X below s does not help, because the winning X is then held at s
  as well and the outputs rise only at the tail current (no full swing within the evaluation).
  We also found that the injector switch kicked VBP up by about 25 mV at every evaluation at
  tt, so the tail and injectors ran at about half their current while deciding.

Fix
  A large-signal guard that is idle near balance. A small pair (4/1 um low-Vt, tail of twice
  the bias current) compares the inputs, and each of its drains has an NMOS sink of 0.75 of
  that tail. Near balance both drains stay near VSS. When one input is more than roughly 0.1 to
  0.2 V below the other (ff_hot, from a DC sweep), its drain rises and turns on an NMOS (4/0.15 um) that pulls the losing X to
  VSS, so only the winning side integrates. The guard settles during reset and carries no
  signal near balance, so it leaves the noise unchanged. The bias line now carries about
  0.85 pF of gate to VDD, which removes the kick and keeps the guard sinks strong enough.

  The comparator testbench now checks ten DC inputs (+-1.5 V, +-1.2 V, +-0.4 V, +-10 mV and
  +-0.3 mV) on a second comparator, each after a full reset, and reports decision_errors.

  ========  =========  ===========  =========  ===============
  corner    noise_lsb  decision_ns  supply_ua  decision_errors
  ========  =========  ===========  =========  ===============
  tt        0.579      11.3         4.71       0
  ss_hot    0.632      11.6         5.81       0
  ss_cold   0.550      16.8         4.01       0
  ff_hot    0.644      7.8          7.95       0
  ff_cold   0.566      10.0         4.67       0
  ========  =========  ===========  =========  ===============

  The crossings also decide without error: ff at 125 C and 1.62 V reads 0.653 LSB, and ss at
  -40 C and 1.98 V reads 0.526 LSB. The guard tail and the steadier bias add about 1 uA at
  tt, which leaves 0.3 uA of the 5 uA budget.

  The check now runs on the comparator of comp_noise itself, whose inputs come from the
  drivers and the array (+-512, +-256, +-128, +-4 and +-0.1 LSB, each after a reset of the
  top plates), with both top plates moving apart around VCM as differential switching moves
  them. A trial in which only the P side switched, so that one top plate stayed at VCM and
  the other fell by 0.67 V, was decided wrongly at ff_hot by the first cut and at tt and
  ff_hot with 2/1 um latch PMOS (schematic). The converter never moves one plate alone while
  its input common mode equals VCM, but an input common mode far from VCM would.
