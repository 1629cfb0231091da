# fracresidue_sar

fracresidue_sar is a 10-bit, 500 kS/s differential SAR ADC for on-die telemetry, in SKY130 at 1.8 V.
After the ten bit cycles it compares the final residue 17 more times, counts the ones (K), and
subtracts the posterior mean of the residue, x_hat(K), from the raw code. The StrongARM comparator can
therefore stay small and noisy: the estimate removes most of its noise and of the quantisation error
(L. Chen et al., "A 10.5-b ENOB 645nW 100kS/s SAR ADC with Statistical Estimation Based Noise
Reduction", sections II and III).

```
 INP --[sar_sampler P]--+-- BP[9:0] BPE --+                    +-----------+
                        |  [sar_dac_drv P]+--[sar_cdac_array]--+ TOPP      |
 INN --[sar_sampler N]--+-- BN[9:0] BNE --+   1024 units/side  + TOPN      +-- COMP --+
                           [sar_dac_drv N]                     | sar_comp  |          |
 CLK --[sar_clkgen]-- PHI1E PHI1 PHI2 CKC ---------------------+-----------+          |
            ^                                                                         |
            +-- SAMPLE CMP_EN TEST PD <-- fracsar_logic --> DP DN EP EN (drivers) <---+
                                          RAW[9:0] K[4:0] CORR[13:0] VALID
```

## Pins

| pin | direction | function |
|---|---|---|
| INP, INN | in | differential input, 3.0 Vpp full scale around VCM (1 LSB = 2.93 mV) |
| VREFP, VREFN, VCM | in | 1.5 V, 0 V and 0.75 V from outside the IP |
| CLK | in | 16 MHz; one conversion every 32 cycles |
| RST_N, PWR_EN | in | reset and power enable; PWR_EN low leaves only leakage |
| TEST, LUT_SEL[1:0] | in | test mode for the sigma fit, and the LUT for sigma 0.4, 0.55, 0.75 or 1.0 LSB |
| RAW[9:0] | out | raw SAR code |
| K[4:0] | out | ones among the 17 repeated comparisons |
| CORR[13:0] | out | 16 RAW - x_hat(K), saturated, 4 fraction bits; in TEST, CORR[0] is the toggle flag |
| VALID | out | high for one cycle with each result |

## Results

The table is spec/table.md of the CI run of commit a37fbaf on a clean clone (`bash .ci/run`,
`signoff run` over the five corners tt, ss_hot, ss_cold, ff_hot and ff_cold). Every figure comes from
the schematic with the kit's models; "transistors" rows simulate the whole converter with every
analog block as transistors and the logic as its RTL. The verdict was SIGNOFF OPEN: every failed item
stands in signoff/pending.

| row | limit | worst | where | range over the runs | status |
|---|---|---|---|---|---|
| comparator noise, estimate from .noise (LSB) | 0.4 to 1.0 | 0.551 | ss_cold | 0.551 to 0.644 | met |
| comparator decisions, 0.3 mV to 1.5 V (wrong decisions) | 0 | 0 | every corner | 0 | met |
| INL, 40 mismatch samples, schematic array (LSB) | at most 0.5 | 0.106 | tt sample 29 | 0.028 to 0.106 | met on the schematic |
| sampler THD (dB) | at least 68 | 88.7 | ff_hot | 88.7 to 96.2 | met |
| sampler stress (x VDD) | at most 1.0 | 1.0008 | ss_cold | 1.0005 to 1.0008 | missed at every corner |
| VDD plus reference current at tt (uA) | at most 45 | 12.52 | tt | | met |
| whole circuit at tt, 32 frames of a sine (LSB) | at most 1 | 0 | tt | | met |
| whole circuit, four DC inputs (LSB) | at most 1 | 0 | every corner | 0 | met |
| first result after power enable and reset (LSB) | at most 1 | 0 | every corner | 0 | met |
| PHI2 to the first comparator clock (ns) | at least 20 | 23.95 | ss_hot | 23.95 to 27.38 | met |
| K on transistors at x = +-0.25 LSB (wrong frames) | 0 | 0 | every corner | 0 | met |
| CORR against the LUT on transistors (wrong frames) | 0 | 0 | every corner | 0 | met |
| TEST pair at +0.9 V (wrong frames) | 0 | 0 | every corner | 0 | met |
| SNDR, SNR gain, sigma recovery, model agreement | | | | | not measured: no model yet |
| logic bench, reset test, flow violations and slack | | | | | not measured: not built yet |

Only the sampler stress row misses, by 0.05 to 0.08 % at every corner (see signoff/pending). The
planted fault with the sampler's bulk on VSS can therefore catch nothing yet, and stands in
signoff/pending too.

![Codes of the adc_typ run at tt](doc/adc_typ_codes.png)

The plot is the adc_typ run at tt on the schematic (32 frames of a slow full-scale sine, RAW and
CORR against the input at the instant the bottom-plate switches open). ngspice's devices are
silent in a transient, so the repeats see a noiseless comparator, K is 0 or 17, and CORR sits
x_hat(0) = 1.42 LSB from RAW (LUT for sigma 0.75). The gain of the estimate needs the comparator's
noise, which only the real-number model will carry.

## Block figures

The comparator figures below come from the comp_noise bench on the schematic (kit models, junction
areas and estimated wire loads), run one corner at a time with `signoff sim`. The clock generator's
gaps come from scratch decks in plain ngspice with the kit's models, with two input inverters and
20 fF of wiring on each phase. The CI run repeats every row at every corner, and its table above is
the record.

| block | figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| sar_comp | noise (LSB, estimate from .noise) | 0.579 | 0.632 | 0.550 | 0.644 | 0.566 |
| sar_comp | decision of 0.05 LSB (ns) | 11.3 | 11.6 | 16.8 | 7.8 | 10.0 |
| sar_comp | current at 27 decisions a frame (uA) | 4.71 | 5.81 | 4.01 | 7.95 | 4.67 |
| sar_clkgen | PHI1E to PHI1 gap (ns) | 2.13 | 3.01 | 3.00 | 1.52 | 1.33 |
| sar_clkgen | PHI1 to PHI2 gap (ns) | 2.12 | 3.03 | 3.00 | 1.55 | 1.35 |

The comparator's offset from mismatch is 16.8 mV sigma (6.0 LSB) from 16 fixed-seed samples at tt.
That is far above the aim of about 1 LSB, and it stands open in signoff/pending because it clips a
full-scale tone once the model's SNDR run takes it.

## Crossings

Outside the corners, the shortest benches of three blocks were run once on the schematic where the
ranges of the specification cross (the comp_noise and sampler benches through `signoff sim` or scratch copies of their decks, the
clock generator in a scratch deck of plain ngspice). The sampler rows predate its standard-Vt top-plate
switch:

| block | case | result |
|---|---|---|
| sar_comp | ff, 125 C, 1.62 V | 0.653 LSB noise, 8.1 ns decision, no wrong decision |
| sar_comp | ss, -40 C, 1.98 V | 0.526 LSB noise, 14.0 ns decision, no wrong decision |
| sar_sampler | ff_hot at 1.62 V | 92.3 dB THD (lvt top-plate switch) |
| sar_sampler | ss_cold at 1.55 V, outside the supply range | 75.8 dB THD (lvt top-plate switch) |
| sar_clkgen | ff_hot at 1.62 V | gaps of 1.72 ns and more |

The DAC driver, the array and the whole converter have not been run at the crossings yet.

## Run times

Wall time of one run of each bench at tt on this machine, with `signoff sim` and RELTOL 1e-4:

| bench | wall time | budget in the plan |
|---|---|---|
| comp_noise | 47 s | 1 min |
| sampler | 2 min 46 s | 4 min |
| dac_inl | 0.6 s a sample, 40 samples | 0.5 min a sample |
| adc | 5 min 28 s | 12 min |
| adc_typ | 24 min 34 s | 15 min, missed |

adc_typ misses its budget. Its 2 ns maximum step and the tighter RELTOL are both needed for right
decisions at small residues (see the design-failure note on the whole-circuit transient). The whole
CI run of commit a37fbaf took 1775 s (29.6 min) on 8 cores, of which the spec check took 1576 s and
the planted fault 190 s.

## Running it

Two commands run the converter and its tests, from the project's root:

- `make adc` simulates the whole converter at the typical corner (every analog block as
  transistors, the logic as its RTL in ngspice through d_cosim) and plots its codes to
  build/adc_typ/codes.png.
- `make check` builds the LUT package and the logic, runs the Python tests, runs `signoff run` on
  every configuration in signoff/, and prints signoff/pending. This is what CI runs (.ci/run).

The project needs these tools on the PATH: `signoff` (the sign-off command of this machine), ngspice 45
with d_cosim and the Icarus shim, Icarus Verilog 13, and the SKY130 PDK under $PDK_ROOT. Python 3.11
needs numpy, scipy, matplotlib and pytest; .ci/run installs them and the package itself
(`pip install -e .`).

Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that every check
that failed stands in signoff/pending, which lists the figures not met yet and the parts not built
yet.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, and fracsar_top.spice, which joins them with the logic |
| rtl/ | the logic, its d_cosim wrapper, and the LUT package generated by python/fracsar/lut.py |
| python/fracsar/ | LUT generator, spectra, INL, stress and frame read-back |
| bench/ | ngspice decks, their post scripts and the adc command bench |
| signoff/ | configuration, the copy of the locked limits, and pending |
| tests/ | pytest, and the planted faults in tests/faults/ |
| doc/ | design review table and design-failure notes |
