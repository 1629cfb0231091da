# fracresidue_sar

fracresidue_sar is a 10-bit, 500 kS/s differential SAR ADC for on-die telemetry, in SKY130 at 1.8 V.
After the ten bit cycles it compares the final residue 17 more times, counts the ones (K), and
subtracts the posterior mean of the residue, x_hat(K), from the raw code. The StrongARM comparator can
therefore stay small and noisy, because the estimate removes most of its noise and of the quantisation
error (L. Chen et al., "A 10.5-b ENOB 645nW 100kS/s SAR ADC with Statistical Estimation Based Noise
Reduction", sections II and III). The inputs are sampled on the bottom plates of a common-centroid
array of 1024 MIM units a side through bootstrapped switches, and the comparator's offset is trimmed
at every power-up.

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

## Results

The tables are spec/table.md and spec/values.csv of the CI run of commit 0f21e10 on a clean clone
(`bash .ci/run` with an empty HOME, `signoff run` over the five corners tt, ss_hot, ss_cold, ff_hot
and ff_cold). Each row names its source. "Schematic" rows simulate the comparator, sampler, drivers
and clock generator from their schematics with the kit's models, and the capacitor array is the
extracted layout in every bench that holds it. "Transistors" rows simulate the whole converter with
every analog block as transistors (schematic blocks, extracted array) and the logic as its RTL.
"Model" rows come from the real-number model, whose parameters the model bench takes from block runs
at the same corner (see Model). That run ended in SIGNOFF OPEN for fracresidue_sar (28 of 33 spec
items passed, every failed item standing in signoff/pending) and in SIGNOFF PASS for sar_cdac_array.
The datasheet gives the same figures with its curves.

| row | limit | worst | where | range over the runs | status |
|---|---|---|---|---|---|
| SNDR after estimation, full-scale tone near Nyquist, 2^14 points (dB, model) | at least 59 | 60.75 | ff_cold | 60.75 to 62.84 | met |
| SNR gain of CORR over RAW (dB, model) | at least 4 | 5.28 | ff_cold | 5.28 to 7.55 | met |
| sigma recovered from 256 TEST conversions (% error, model) | at most 15 | 4.23 | ff_hot | 2.56 to 4.23 | met |
| comparator noise, estimate from .noise, a low estimate (LSB, schematic, method below the table) | 0.4 to 1.0 | 0.708 | ff_hot | 0.547 to 0.708 | met |
| comparator noise at the corner over 27 C, same process (model) | 0.92 to 1.08 | 1.245 | ff_hot | 0.968 to 1.245 | missed at ss_hot and ff_hot |
| INL, 40 mismatch samples, extracted array (LSB) | at most 0.5 | 0.095 | tt sample 24 | 0.027 to 0.095 | met |
| sampler THD (dB, schematic) | at least 68 | 91.5 | ss_cold | 91.5 to 101.1 | met |
| sampler stress (x VDD, schematic) | at most 1.0 | 1.00024 | ss_cold | 1.00014 to 1.00024 | missed at every corner |
| VDD plus reference current at tt (uA, transistors) | at most 45 | 34.5 | tt | | met |
| model, noise off, against the transistors on four DC inputs (LSB) | at most 1 | 0 | every corner | 0 | met |
| whole circuit at tt, 12 frames of a full-scale sine (LSB, transistors) | at most 1 | 1 | tt | | met |
| CORR of the sine frames against the LUT (wrong frames, transistors) | 0 | 0 | tt | | met |
| whole circuit, four DC inputs (LSB, transistors) | at most 1 | 0 | every corner | 0 | met |
| first result after power enable and reset (LSB, transistors) | at most 1 | 0 | every corner | 0 | met |
| calibration frames (transistors) | at most 6 | 5 | every corner | 5 | met |
| PHI2 to the first comparator clock (ns, transistors) | at least 20 | 24.00 | ss_hot | 24.00 to 27.41 | met |
| K on transistors at x = +-0.25 LSB (wrong frames) | 0 | 0 | every corner | 0 | met |
| CORR against the LUT on transistors (wrong frames) | 0 | 0 | every corner | 0 | met |
| TEST pair at +0.9 V (wrong frames, transistors) | 0 | 0 | every corner | 0 | met |
| stress of the samplers and the comparator's pair in the whole circuit (x VDD, transistors) | at most 1.0 | 1.00083 | ss_hot | 1.00019 to 1.00083 | missed at every corner |
| top plates' change over the 17 repeats of a DC frame (LSB, transistors) | at most 0.007 | 0.0023 | ff_hot | 0.0006 to 0.0023 | met |
| comparator decisions, 0.3 mV to 1.5 V (wrong decisions, schematic) | 0 | 0 | every corner | 0 | met |
| comparator offset after the trim, 20 samples at tt (LSB, schematic) | at most 0.5 | 0.219 | tt samples 6, 7 and 14 | 0.031 to 0.219 | met |
| comparator offset drift, 20 samples at tt (LSB per 40 C, schematic) | at most 0.5 | 0.560 | tt samples 3 and 9 | 0.037 to 0.560 | missed in two samples |
| offset left by calibration, three sigma over 200 power-ups (LSB, model) | at most 0.5 | 0.98 | ff_hot | 0.78 to 0.98 | missed at every corner |
| logic bench: failures, frames checked (RTL) | 0, at least 256 | 0, 567 | Icarus | | met |
| unknown output bits after reset (RTL) | 0 | 0 | Icarus | | met |
| routing and antenna violations (routed logic) | 0 | 0 | stock flow | | met |
| setup and hold slack, slow corner, 5 % derate (ns, routed logic) | at least 0 | 0.183, 0.337 | ss_100C_1v60 | | met |
| setup and hold slack, fast corner, 5 % derate (ns, routed logic) | at least 0 | 2.202, 0.148 | ff_n40C_1v95 | | met |
| logic power at 16 MHz (uW, routed logic, reported) | none | 227 | tt_025C_1v80 | | reported |
| stretch: SNDR (dB, model) | at least 62 | 60.75 | ff_cold | 60.75 to 62.84 | missed at ff_hot and ff_cold |
| stretch: Bayes over the best linear map of K (dB, model) | at least 1 | -1.85 | ff_cold | -1.85 to 0.42 | missed at every corner |

The five missed rows, and the planted fault that depends on one of them, stand in signoff/pending
with their figures:

- The two stress rows miss by 0.02 % (sampler bench) and 0.08 % (whole circuit), on excursions of
  the sampler's internal nodes past their rails for just over 1 ns. Both stand out of reach. The
  design-failure note "sar_sampler: rail nodes pushed past the rail for over 1 ns" gives them, with
  the attempts on them and the analysis.
- The planted fault with the sampler's bulk on VSS cannot be caught while the sampler's stress row is
  unmet.
- The drift row misses in two of the 20 samples, one of them with an untrimmed offset of 11.8 LSB
  (design-failure note "sar_comp: offset drift too large for a 40 C recalibration interval").
- The comparator's noise rises 1.10 times on ss and 1.25 times on ff from 27 C to 125 C, because
  the injectors' current rises with temperature (design-failure note "sar_comp: noise rises with
  temperature (open)").
- The calibration row misses because the trim's step of 0.5 LSB alone puts three sigma at 0.75 LSB
  (design-failure note "Calibration: the offset left after calibration spreads more than the noise
  budget").

The comparator noise row is an estimate from .noise over the time from the release of reset until
the StrongARM outputs of a 0.05 LSB decision are 10 mV apart (comp_noise); that window runs into the
latch's regeneration, so the figure is a low estimate. The Block figures and the Model's sigma are
the same figures.

The sampler's well junctions are not 1.8 V devices, and the sampler bench reports them against 5.0 V
as a separate figure (0.595 to 0.657 of it over the corners, schematic). The design-failure note
"sar_sampler: kit well diodes stall the transient" gives the reason for that bound.

The supply figure adds the magnitudes of each source's average current over twelve whole frames of
adc_typ (transistors): VDD 7.34 uA, VREFP 13.59 uA, VREFN 13.55 uA (sunk) and VCM 0.0001 uA. VREFN
sinks about what VREFP sources, because conventional switching charges the plates from one reference
and discharges them into the other. Logic power is not in it. The flow bench reports it separately
(227 uW at 16 MHz on the typical Liberty corner, a vectorless estimate with an activity of 0.1 on
every net).

![Codes of the adc_typ run at tt](doc/adc_typ_codes.png)

The plot is drawn by bench/plot_codes.py, the script of `make adc`, from the adc_typ run of the
same CI run at tt (12 frames of a full-scale sine after the hold
and calibration frames, RAW and CORR against the input at the fall of PHI1E, when the top plates
open and fix the charge). ngspice's devices are silent in a transient, so the repeats see a
noiseless comparator, K is 0 or 17, and CORR sits x_hat(0) = 23/16 = 1.44 LSB from RAW (the LUT for
sigma 0.75). The gain of the estimate needs the comparator's noise, which only the real-number model
carries (see Model). The RAW error of 1 LSB is a sample 0.03 LSB from a threshold on the steepest
part of the sine.

## Pins

| pin | direction | type | function |
|---|---|---|---|
| VDD, VSS | supply | power | 1.62 to 1.98 V and ground |
| INP, INN | in | analog | differential input, 3.0 Vpp full scale around VCM (1 LSB = 2.93 mV) |
| VREFP, VREFN, VCM | in | analog | 1.5 V, 0 V and 0.75 V from outside the IP |
| CLK | in | digital | 16 MHz, one conversion every 32 cycles |
| RST_N, PWR_EN | in | digital | reset and power enable; PWR_EN low leaves only leakage |
| TEST, LUT_SEL[1:0] | in | digital | test mode for the sigma fit, and the LUT for sigma 0.4, 0.55, 0.75 or 1.0 LSB |
| RAW[9:0] | out | digital | raw SAR code |
| K[4:0] | out | digital | ones among the 17 repeated comparisons |
| CORR[13:0] | out | digital | 16 RAW - x_hat(K), saturated, 4 fraction bits; in TEST, CORR[0] is the toggle flag |
| VALID | out | digital | high for one cycle with each result |

## Operation

A frame is 32 CLK cycles. The bottom plates track the inputs for four cycles while the top plates sit
on VCM, the top-plate switches open first (PHI1E), the bottom-plate switches a hold delay later
(PHI1), and trial 512 is applied (PHI2). Ten bit cycles and 17 repeats at the final code follow. At
the falling edge in cycle 30 the DAC returns to trial 512 with E at rest and PHI1E rises, so the top
plates are reset to VCM while the drivers still hold the bottom plates, and the next tracking kicks
them by no more than VIN - VCM.

After PWR_EN rises or reset is released, one hold frame charges the bootstrap capacitors and five
TEST-path frames calibrate the comparator's offset. The first frame sets the trim from RAW alone
(2 RAW - 1023 units of 0.5 LSB, on the side that the sign picks). In the four vote frames the dither
unit moves the repeats a quarter LSB above or below mid-scale, as the MSB decided, and the mean of
their estimates (2 RAW - 1023 plus the repeats' majority minus the MSB) corrects the trim once. The
trim is loaded at the falling edge in cycle 31, a cycle after the frame is taken, so that the vote
arithmetic does not follow the last comparison within half a cycle. With a silent comparator the
trim leaves at most 0.25 LSB. The first VALID comes at the end of the seventh
frame after the run flag rises. The offset drifts with temperature, so a reset must recalibrate after
a temperature change of 36 C (the worst of the 20 mismatch samples of comp_offset, schematic, see
Results).

## Block figures

Each figure below is from the CI run of the Results (schematic, extracted array).

| block | figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| sar_comp | noise (LSB, estimate from .noise, a low estimate, see Results) | 0.559 | 0.610 | 0.547 | 0.708 | 0.550 |
| sar_comp | decision of 0.05 LSB (ns) | 14.4 | 15.2 | 21.0 | 10.3 | 12.7 |
| sar_comp | current at 27 decisions a frame (uA) | 5.12 | 5.48 | 3.41 | 8.67 | 5.28 |
| sar_sampler | THD (dB) | 99.0 | 101.1 | 91.5 | 96.8 | 96.9 |
| sar_sampler | top plates open before the bottom plates (ns) | 1.99 | 3.01 | 2.99 | 1.56 | 1.36 |
| sar_sampler | current of both samplers (uA) | 0.73 | 0.91 | 0.60 | 19.0 | 0.79 |
| whole circuit | highest top plate (V) | 1.41 | 1.42 | 1.52 | 1.40 | 1.39 |
| whole circuit | lowest top plate (V) | -0.023 | 0.000 | -0.066 | 0.000 | -0.152 |
| whole circuit | comparator pair stress (x VDD) | 0.78 | 0.87 | 0.93 | 0.70 | 0.72 |
| whole circuit | LSB at the top plates (mV) | 2.55 | 2.60 | 2.60 | 2.62 | 2.52 |

The comparator's untrimmed offset is 5.1 LSB sigma, at most 11.8 LSB at 27 C and 12.8 LSB over
the temperature range, over the 20 samples of comp_offset, well inside the trim range of +-31.5 LSB. The samplers' current at ff_hot is leakage of
the holding devices in the hold. The extracted array's top plates carry 6.42 pF (TOPP) and 6.41 pF (TOPN), of which 0.908 and
0.910 is in the sampled groups, against 5.92 pF and 0.941 for the schematic array (dac_inl at tt
without mismatch, `signoff sim signoff/sar_cdac_array.toml dac_inl --corner tt --samples 0`, with
and without `--schematic`, commit a62a58a). The wiring to the plates makes the difference.

## Model

model/fracsar_analog.sv holds the sampler, the capacitor DAC with its trim and dither, and the
comparator as real numbers, and the logic runs around it as the same RTL in Icarus. The comparator
decides on the held input plus its offset, less the DAC's level, plus a draw of Gaussian noise.
Icarus returns whole numbers from $dist_normal, so the draw is made at an integer deviation of 10^6
and scaled as a real (model/noise_tb.sv checks 10^5 draws at each LUT sigma in pytest).

The model bench (bench/model.py) takes every parameter from simulations that it runs itself at the
corner, with no cache:

| parameter | block run |
|---|---|
| comparator sigma at the corner, and at 27 C and 1.8 V on the corner's process | the deck of comp_noise without its large-signal checks (.noise estimate) |
| bit, E, trim and dither weights of each side | AC run of the extracted array |
| sampler cubic | the sampler bench with one tone cycle over eight conversions |
| kT/C noise of the top plates | the array's top-plate capacitance at the corner's temperature |

It then converts a TEST record of 256 frames at the 27 C sigma, fits sigma with the tester
(python/fracsar/tester.py) and keeps the LUT that the tester picks, converts a TEST record at the
corner's sigma for the recovery figure, calibrates from a 5.3 LSB offset, places the comparator 1 LSB
from zero toward code 0 (the whole offset budget), and converts a coherent full-scale tone of 2^14
points in bin 8191. The calibration figure comes from 200 power-ups at the corner's sigma. At tt it
also sweeps sigma against the four LUTs for the datasheet. The adc bench runs the same model with the
noise off and the array's weights at the corner on its own DC inputs, and prints the largest RAW
difference from the transistors (model_error_lsb). The sampler's cubic is left out there, because it
moves a DC level by less than 0.01 LSB. The model bench of the CI run of the Results gave:

| corner | sigma (LSB, low estimate, see Results) | sigma at 27 C | fitted | LUT | SNDR (dB) | raw SNDR (dB) | calibration, 3 sigma (LSB) |
|---|---|---|---|---|---|---|---|
| tt | 0.559 | 0.559 | 0.571 | 1 | 62.84 | 55.53 | 0.81 |
| ss_hot | 0.610 | 0.553 | 0.564 | 1 | 62.38 | 55.06 | 0.84 |
| ss_cold | 0.547 | 0.553 | 0.564 | 1 | 62.78 | 55.61 | 0.78 |
| ff_hot | 0.708 | 0.569 | 0.584 | 2 | 61.51 | 54.19 | 0.98 |
| ff_cold | 0.550 | 0.569 | 0.583 | 2 | 60.75 | 55.61 | 0.79 |

The tester widens the fitted sigma to 0.9 to 1.25 times before it picks the table with the least
worst-case error, because one die's sigma moves from 27 C to the ends of the range (0.99 to 1.10
times on ss and 0.97 to 1.25 times on ff in these runs, so the widening now only just covers ff).
On ff this picks the 0.75 LSB table, which costs about 2 dB at ff_cold's sigma against the 0.55 LSB
table (the sweep at tt in the datasheet, section Curves) and keeps ff_hot above 61 dB. The Bayes
correction beats the best odd linear map of K by 0.19 to 0.42 dB, and at ff_cold, with the wider
table, it loses 1.8 dB to it. The stretch row of 1 dB is not met.

## Logic and flow

The logic bench (bench/logic.py, model/logic_tb.sv) runs the logic around the model for 567 frames
and recomputes every drive output, RAW, K, CORR, VALID and the trim from the comparator's decisions
and the equations of the frame, the calibration and TEST, with the noise on in most frames. It
toggles TEST at cycles 2, 10 and 25 of a frame, changes LUT_SEL mid-frame, and drops PWR_EN and
reset during calibration and during a conversion. A stimulus case that never occurs counts as a
failure. The reset test (model/reset_tb.sv) starts with every register unknown and counts the output
bits that are ever X or Z after reset, through the hold frame, calibration, two conversions and a
TEST pair.

flow/run.sh takes the logic through the stock OpenROAD flow on sky130_fd_sc_hd (CORNERS slow and
fast, a 5 % derate in flow/constraint.sdc) and stops before `make lvs`, which fails as installed.
The comparator's decision arrives 25 ns after the rising edge and is taken on the falling edge. The
first run missed setup at the slow corner by 7.2 ns on the calibration arithmetic, and the trim is
now loaded a cycle later (design-failure note "fracsar_logic: calibration arithmetic missed setup at
the slow corner"). The routed logic holds 1207 cells.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, and each
reruns its row at every corner. The results are those of the CI run of the Results.

| fault | patch | must fail | result in the CI run |
|---|---|---|---|
| cdac_track_repeated | two met2 tracks of the array laid on each other | lvs of sar_cdac_array | caught |
| comp_injector_width | both injectors of sar_comp 300 um wide in place of 30 um | comparator_noise | caught, 1.20 to 2.32 LSB |
| comp_injector_width_sndr | the same patch | sndr | caught, 50.0 to 58.3 dB (model) |
| comp_guard_kill_swapped | the gates of the guard's two kill devices swapped | comparator_large_signal | caught, 3 to 5 wrong decisions |
| logic_toggle_on_dropped_frame | the TEST toggle advances on a frame with no VALID | logic_bench | caught, 557 failed checks |
| sampler_bulk_on_vss | the boosted switches' bulk on VSS | no_overstress | cannot catch while no_overstress is unmet (1.65 to 1.84 VDD with the fault), listed in signoff/pending |

The injector fault reaches the model through the comparator's sigma, which the model bench takes
from the patched comparator. The swapped kill devices pull down the winning drain once the inputs
are far apart and stay idle near balance, so the noise is unchanged and only the large-signal
checks fail. Both comparator faults are aimed at comp_noise, the shortest bench that catches them.

## Crossings

Outside the corners, the shortest bench of each block and the adc bench were run once where the
ranges of the specification cross, with `signoff sim` on a scratch configuration that includes
signoff/fracresidue_sar.toml and adds each crossing as a corner. The sampler runs are of commit
a62a58a. The comp_noise and adc runs are of the comparator with the output sense: the adc runs of
commit 0f21e10, except the one at ff, 125 C with high passives, which ran on a copy with the same
comparator before the adc bench printed the repeats memory, and the comp_noise runs of the
comparator and bench of 0f21e10 (schematic blocks, extracted array, whole circuit on transistors
for adc). The comp_noise bench starts every large-signal check from the opposite latch state, and
its LSB figures are the noise estimate of Results, a low estimate.

| case | bench | result |
|---|---|---|
| ss, -40 C, 1.98 V | comp_noise | 0.537 LSB, decision 17.3 ns, no wrong decision |
| ff, 125 C, 1.62 V | comp_noise | 0.660 LSB, decision 10.5 ns, no wrong decision |
| ss, 125 C and -40 C, 1.62 V, low passives | comp_noise | 0.592 and 0.538 LSB, no wrong decision |
| ff, 125 C and -40 C, 1.98 V, high passives | comp_noise | 0.673 and 0.559 LSB, no wrong decision |
| ss, -40 C, 1.98 V | sampler | THD 102.4 dB, stress 1.0002 VDD |
| ff, 125 C, 1.62 V | sampler | THD 96.4 dB, stress 1.0002 VDD |
| ss, -40 C, 1.98 V | adc | every DC, K, CORR, TEST and start-up row right, trim 0 in 5 frames, stress 1.0005 VDD, lowest top plate -0.30 V, repeats memory 0.0007 LSB |
| ff, 125 C, 1.62 V | adc | every row right, stress 1.0004 VDD, repeats memory 0.0042 LSB |
| ss, 125 C, 1.62 V, low passives | adc | every row right, stress 1.0009 VDD, repeats memory 0.0013 LSB |
| ss, -40 C, 1.62 V, low passives | adc | every row right, stress 1.0007 VDD, repeats memory 0.0029 LSB |
| ff, 125 C, 1.98 V, high passives | adc | every row right, 5 calibration frames, stress 1.0002 VDD |
| ff, -40 C, 1.98 V, high passives | adc | every row right, stress 1.0003 VDD, lowest top plate -0.17 V, repeats memory 0.0011 LSB |

The adc runs exercise the drivers, the array and the clock generator with the rest of the converter,
and their PHI2-to-comparator-clock time is 25.2 to 26.6 ns. The highest repeats memory, 0.0042 LSB at
ff, 125 C and 1.62 V, is within the row's 0.007 LSB. The array was not run alone at the
crossings, because its units scale together with the capacitor corner, which the five corners
already span. At ff with high passives the comparator of a62a58a missed the check at -512 LSB: the
winning StrongARM output follows the pair's common source and stayed below the threshold of the
latch's NOR gate when CK fell. Each output now drives a precharged sense that switches at 0.72 V
there, and the design-failure note "sar_comp: no decision at -512 LSB with fast devices and high
passives" gives the attempts and the margins.

## Run times

Wall time of each run in the CI run of the Results (0f21e10), read from the times of the files in
each run folder. Every ngspice run is on one thread, and signoff runs the rows first and the planted
faults after them, all of a phase at once on the eight cores.

| bench | runs | wall time a run | sum of the runs (min) | time-out a run (min) | plan (CPU min) |
|---|---|---|---|---|---|
| comp_noise | 5 corners | 96 to 112 s | 8.5 | 30 | 5 |
| comp_offset | 20 samples | 37 to 65 s | 15.3 | 30 | 8 |
| sampler | 5 corners | 299 to 348 s | 26.9 | 50 | 10 |
| dac_inl, both configurations | 80 samples | 1 s or less | 1.0 | 30 | 2.5 |
| adc | 5 corners | 629 to 652 s | 53.3 | 60 | 25 |
| adc_typ | tt | 838 s | 14.0 | 80 | 6 |
| model | 5 corners | 170 to 227 s | 15.6 | 35 | 8 |
| logic | 1 | 1 s | 0.0 | 2 | |
| flow | 1, on two threads | 235 s | 3.9 | 25 | 6.6 |
| fault comp_injector_width (comp_noise) | 5 corners | 86 to 189 s | 13.1 | 30 | |
| fault comp_injector_width_sndr (model) | 5 corners | 204 to 365 s | 21.7 | 35 | |
| fault comp_guard_kill_swapped (comp_noise) | 5 corners | 70 to 188 s | 12.4 | 30 | |
| fault sampler_bulk_on_vss (sampler) | 5 corners | 282 to 485 s | 30.9 | 50 | |
| faults logic_toggle_on_dropped_frame and cdac_track_repeated | 2 | 1 s each | 0.0 | | |
| all faults | | | 78.1 | | 19 |

The whole CI run took 2137 s (35.6 min) of wall time and 181.1 CPU minutes (178.8 of user and 2.3
of system time, as `times` printed them at its end), against the plan's 30 min and 90 CPU minutes,
so both are missed. On a machine of two cores it would need about 181.1 / 2 + 14.0 = 105 min (the
CPU minutes over two plus the longest run, adc_typ), within the 120 min that CI must fit there. The
time-outs of adc_typ and model were raised to 80 and 35 min after this run, so that every time-out
is at least five times its longest run above (the injector fault's model run at ss_hot took 365 s).

The machine was slower on the day of this run than on the day of the CI run of 984d452 (132.0 CPU
minutes, 32.9 min). The first 6 us of the adc deck at tt with the comparator of 3f6238b, a run of
fixed work (35086 Newton iterations both times), took 58.5 s of analysis on the afternoon of this
run against 39.2 s in the morning, 1.49 times as long. Every run of this CI run took 1.3 to 1.6
times its time in the run of 984d452, although the adc bench now simulates 27.6 us in place of
31.6 us and the sampler bench 10.0 us in place of 13.8 us (see the design-failure note
"Whole-circuit transient: cost per simulated microsecond", section CI budget). The comparator's
output sense adds 9 % of Newton iterations to the same adc deck (38379 against 35086).

`make speed` measures the cost of the whole circuit on any machine. It runs comp_noise and then
adc_typ at tt, each alone on one core, and prints their times and the CPU seconds of adc_typ per
simulated microsecond (netlist reading and the post script included).

| run | commit, machine state | wall | CPU |
|---|---|---|---|
| comp_noise at tt (reference) | a62a58a, the day of the CI run of 984d452 | 46.1 s | 46.8 s |
| adc_typ at tt, 36.6 us simulated | a62a58a, the same | 389.1 s | 387.6 s, 10.6 s a simulated us |
| comp_noise at tt (reference) | 0f21e10, the afternoon of its CI run | 67.3 s | 67.9 s |
| adc_typ at tt, 36.6 us simulated | 0f21e10, the same | 718.8 s | 711.9 s, 19.45 s a simulated us |

The reference run took 1.45 times as long on the afternoon of the CI run of 0f21e10, so the two
adc_typ figures compare as 13.4 against 10.6 s a simulated us. About 9 % of that is the comparator's
output sense, which adds Newton iterations at every decision, and the rest is not explained by a
count of work.

Before the whole-circuit decks took CHGTOL 1e-13, adc_typ ran alone in 10 min 36 s (about 17.4 s a
simulated us, CI run of f14a85e), and run side by side the two settings took 812 s and 497 s of
CPU for the same deck. The plan needs 8 s, which three recorded attempts did not reach
(design-failure note "Whole-circuit transient: cost per simulated microsecond"). The frames of the
adc and sampler benches were then cut, adc_typ keeps the 12 frames that the plan asks, and the
budget is still missed. The item stands in signoff/pending.

## Running it

These commands run from the project's root:

- `make adc` simulates the whole converter at the typical corner (every analog block as
  transistors, the logic as its RTL in ngspice through d_cosim) and plots its codes to
  build/adc_typ/codes.png.
- `make check` installs the Python packages, builds the logic and the array's layout, runs the
  Python tests, runs `signoff run` on every configuration in signoff/, and prints signoff/pending. This is what CI runs (.ci/run).
- `make speed` runs comp_noise and adc_typ at tt, each alone on one core, and prints their times
  and the CPU seconds of adc_typ per simulated microsecond (see Run times). It is a benchmark, not a
  test.
- `make lut` rewrites the committed LUT package from python/fracsar/lut.py; nothing else writes it,
  and a test compares the two.
- `make datasheet` redraws the datasheet's plots (doc/model_spectrum.png, doc/sndr_sigma.png,
  doc/array_linearity.png, doc/comparator.png) with bench/plot_datasheet.py from the run folders
  of the last `make signoff`. The committed plots are generated files of that script.
- `python3 -m fracsar.tester RECORD` (with PYTHONPATH=python) fits sigma from a TEST record of 256
  frames (lines of RAW, K and the toggle flag under the header `raw k toggle`) and prints sigma,
  mu and the LUT select, or refuses with a reason. It also reads a comma-separated record under
  the header `raw,k,toggle`, and the header sets the form of every line after it.

The project needs these tools on the PATH: `signoff` (the sign-off command of this machine), ngspice 45
with d_cosim and the Icarus shim, Icarus Verilog 13, OpenROAD with the OpenROAD-flow-scripts in
$FLOW_HOME and Yosys, and the SKY130 PDK under $PDK_ROOT. Python 3.11 needs numpy, scipy,
matplotlib and pytest, which `make setup` installs with pip, and every make target above calls it
first. The benches and tests always import the package of their own tree (python/), never an
installed copy. The layout is drawn by $PYTHON_EXE, a Python with the klayout module.

Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that every check
that failed stands in signoff/pending, which lists the figures not met yet and the parts not built
yet.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, and fracsar_top.spice, which joins them with the logic |
| rtl/ | the logic, its d_cosim wrapper, and the LUT package generated by python/fracsar/lut.py |
| model/ | the real-number model of the analog blocks, its testbench for the model bench, the logic bench, the reset test and the unit bench of the noise draws |
| python/fracsar/ | LUT generator, tester fit and LUT choice, model parameters and figures, calibration, spectra, INL, offset search, stress and frame read-back |
| bench/ | ngspice decks, their post scripts, the command benches (adc, comp_offset, sampler, model, logic) and the plot scripts |
| flow/ | the stock OpenROAD flow's configuration, constraints and run script for the logic |
| layout/ | the array's layout script |
| signoff/ | the models configuration, the array's analog configuration, the copy of the locked limits, and pending |
| tests/ | pytest, the logic's calibration testbench, the tester's cases in tests/cases/ with their generator, and the planted faults in tests/faults/ |
| doc/ | design review table, design-failure notes, plots |
