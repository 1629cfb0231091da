sar_comp: no decision at -512 LSB with fast devices and high passives
=====================================================================

What failed
  comp_noise outside the corners, with the passives at the opposite extreme of the
  transistors (ff with high resistors and capacitors, schematic), reads one wrong
  large-signal decision at 125 C and at -40 C. The check at -512 LSB, with TOPN near 0.04 V
  and TOPP near 1.44 V, keeps the previous output. The first cut fails the same way at
  125 C, and the five corners and the other crossings decide all ten checks right.

  A rerun at the crossings on commit a62a58a (comp_noise, schematic) made the wrong decision
  at 125 C and decided right at -40 C, with noise of 0.669 and 0.553 LSB.

  The +512 check was just as slow and passed only because the check before it had left the
  latch at its answer. The bench now orders the checks so that each starts from the latch
  state opposite to its answer, and counts a check as wrong when it did not. With that bench
  the comparator of 3f6238b reads two wrong decisions at ff_hot_highp (-512 and +512) and
  none at the other crossings and corners.

Cause
  The high bias resistor lowers the bias current, so the guard's drain rises only to about
  0.52 V, close to its own source, which sits one source-gate voltage above the low input.
  The kill device does not hold the losing drain X2, and the winning drain is tied to the
  pair's common source by the conducting input device. The winning output then follows the
  common source, which the injected current charges at about 22 mV/ns. At ff_hot_highp it
  reached 0.83 V when CK fell, while the NOR gates of the SR latch switch at 0.85 V on that
  input (slow ramp, schematic), so the latch never flipped. The loser had already fallen
  back below 0.12 V, so the decision itself was right. At ss_cold_hv the same checks
  switched the latch only 5.5 ns before CK fell.

Attempts
  A NOR with a 2.52/0.15 um NMOS on SP and SN switches at 0.69 V at ff_hot_highp and caught
  the -512 check 25 ns after CK rose. The first 0.05 LSB decision of comp_noise at
  ff_hot_highp then came out wrong (scratch deck, schematic). The gate capacitance of that
  NMOS depends on whether the latch holds its drain high or low, so the latch state loads SP
  and SN unequally and favours a flip. The 0.42 um NMOS had the same effect, only smaller.

  A static inverter on each output with a low threshold (low-Vt 0.42/0.15 um NMOS, a
  0.42/1 um pull-up in series with the input PMOS) into a NAND latch decided all ten checks
  at ff_hot_highp and ff_hot_lv. The winning output sits about 0.5 V below VDD, so the input
  PMOS stays on, and the inverter drew up to 32 uA in a DC sweep. The supply rose from 6.79
  to 8.95 uA at ff_hot_highp and from 6.66 to 7.58 uA at ff_hot_lv (comp_noise, schematic).

  A precharged sense with a 0.42/2 um keeper switches at 0.65 V at ff_hot_highp and 0.60 V
  at ff_hot_lv. It decided every check at the six crossings, but at ff_hot_lv the losing
  output of the 0.05 LSB decisions peaks at 0.60 to 0.61 V and tripped its sense in two of
  six decisions. Both inputs of the latch were then set until reset, and the supply read
  9.01 uA.

Fix
  Each StrongARM output drives a precharged sense, sar_comp_sense, whose buffered output
  drives the unchanged NOR latch. EV, the inverse of EVB, precharges the sense node in reset,
  a low-Vt 0.42/0.15 um NMOS on SP or SN discharges it, and a 0.42/1 um keeper, which the
  buffered output turns off, sets the threshold. The sense switches at 0.72 V at
  ff_hot_highp, 0.66 V at ff_hot_lv and 0.91 V at ss_cold_hv (slow ramp, schematic). SP and
  SN see the same precharged node at every decision, so the previous decision does not load
  them, and each now carries one minimum NMOS gate in place of the NMOS and PMOS of a NOR.

  At ff_hot_highp the winning output of the -512 and +512 checks still reaches only 0.84 V
  when CK falls, but its sense switches 25 ns after CK rises and the latch has flipped 5 ns
  before CK falls. The losing output of a small input peaks at 0.58 V and its sense node
  stays above 1.82 V. At ff_hot_lv the losing output peaks at 0.61 V and its sense node
  falls only to 1.35 V of 1.62 V, so the losing sense never trips (comp_noise, scratch copy
  with saved waveforms, schematic).

  The table gives decision_errors, noise_lsb, decision_ns and supply_ua of comp_noise with
  the new bench, before and after the fix (schematic). The first six rows are the crossings
  of build/crossings.toml, the last five the corners of the configuration.

  =============  =======  =======  =======  =======  =======  =======  =======  =======
  corner         errors   errors   noise    noise    dec_ns   dec_ns   supply   supply
                 before   after    before   after    before   after    before   after
  =============  =======  =======  =======  =======  =======  =======  =======  =======
  ff_hot_highp   2        0        0.669    0.673    12.6     12.0     6.79     7.28
  ss_cold_hv     0        0        0.533    0.537    17.6     17.3     3.91     4.36
  ff_hot_lv      0        0        0.658    0.660    11.1     10.5     6.66     7.28
  ss_hot_lowp    0        0        0.594    0.592    13.2     13.0     5.98     6.45
  ss_cold_lowp   0        0        0.533    0.538    17.4     17.1     3.69     4.02
  ff_cold_highp  0        0        0.553    0.559    16.0     15.5     3.95     4.41
  tt             0        0        0.558    0.559    14.8     14.4     4.64     5.12
  ss_hot         0        0        0.613    0.610    15.5     15.3     5.04     5.48
  ss_cold        0        0        0.540    0.547    21.4     21.0     3.09     3.41
  ff_hot         0        0        0.691    0.708    10.8     10.3     8.06     8.67
  ff_cold        0        0        0.545    0.550    13.1     12.7     4.79     5.28
  =============  =======  =======  =======  =======  =======  =======  =======  =======

  The whole converter at ff_hot_highp (adc, schematic) read no code, start-up, model,
  repeat, correction or test-pair error, with 5 calibration frames and 25.18 ns of first
  trial settling. Its stress ratio of 1.0002 comes from the samplers, as before.

  The sense costs 0.3 to 0.6 uA of supply, mostly charge drawn while the keeper opposes the
  NMOS, and tt now reads 5.12 uA against the budget of 5 uA. The low-Vt NMOS leaks about
  0.2 uA more in power-down at 125 C. At ff_cold_highp the operating point needed true gmin
  stepping and left the sense nodes halfway, so pd_ua there reads 1.38 uA of settling
  current rather than a power-down current. The margin at ff_hot_highp rests on the slew of
  the common source, so a change to the bias or the injectors should rerun the crossings.
