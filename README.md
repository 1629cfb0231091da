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
a temperature change of 36 C (the worst of 20 mismatch samples, see Results).

## Results

The tables are spec/table.md and spec/values.csv of the CI run of commit f14a85e on a clean clone
(`bash .ci/run` with an empty HOME, `signoff run` over the five corners tt, ss_hot, ss_cold, ff_hot
and ff_cold). The comparator, sampler, drivers and clock generator are simulated from their
schematics with the kit's models; the capacitor array is the extracted layout in every bench that
holds it. "Transistors" rows simulate the whole converter with every analog block as transistors and
the logic as its RTL. "Model" rows come from the real-number model, whose parameters the model bench
takes from block runs at the same corner (see Model). That run ended in SIGNOFF OPEN for
fracresidue_sar (27 of 31 spec items passed, every failed item standing in signoff/pending) and in
SIGNOFF PASS for sar_cdac_array. The datasheet (doc/datasheet.rst) gives the same figures with its
curves.

| row | limit | worst | where | range over the runs | status |
|---|---|---|---|---|---|
| SNDR after estimation, full-scale tone near Nyquist, 2^14 points (dB, model) | at least 59 | 60.69 | ff_cold | 60.69 to 62.84 | met |
| SNR gain of CORR over RAW (dB, model) | at least 4 | 5.17 | ff_cold | 5.17 to 7.55 | met |
| sigma recovered from 256 TEST conversions (% error, model) | at most 15 | 4.85 | ff_hot | 2.90 to 4.85 | met |
| comparator noise, estimate from .noise (LSB) | 0.4 to 1.0 | 0.540 | ss_cold | 0.540 to 0.691 | met |
| INL, 40 mismatch samples, extracted array (LSB) | at most 0.5 | 0.095 | tt sample 24 | 0.027 to 0.095 | met |
| sampler THD (dB) | at least 68 | 91.7 | ss_cold | 91.7 to 101.6 | met |
| sampler stress (x VDD) | at most 1.0 | 1.00024 | ss_cold | 1.00013 to 1.00024 | missed at every corner |
| VDD plus reference current at tt (uA) | at most 45 | 34.1 | tt | | met |
| model, noise off, against the transistors on six DC inputs (LSB) | at most 1 | 0 | every corner | 0 | met |
| whole circuit at tt, 12 frames of a full-scale sine (LSB) | at most 1 | 1 | tt | | met |
| CORR of the sine frames against the LUT (wrong frames) | 0 | 0 | tt | | met |
| whole circuit, six DC inputs (LSB) | at most 1 | 0 | every corner | 0 | met |
| first result after power enable and reset (LSB) | at most 1 | 0 | every corner | 0 | met |
| calibration frames | at most 6 | 5 | every corner | 5 | met |
| PHI2 to the first comparator clock (ns) | at least 20 | 24.03 | ss_hot | 24.03 to 27.41 | met |
| K on transistors at x = +-0.25 LSB (wrong frames) | 0 | 0 | every corner | 0 | met |
| CORR against the LUT on transistors (wrong frames) | 0 | 0 | every corner | 0 | met |
| TEST pair at +0.9 V (wrong frames) | 0 | 0 | every corner | 0 | met |
| stress of the samplers and the comparator's pair in the whole circuit (x VDD) | at most 1.0 | 1.00082 | ss_hot | 1.00019 to 1.00082 | missed at every corner |
| comparator decisions, 0.3 mV to 1.5 V (wrong decisions) | 0 | 0 | every corner | 0 | met |
| comparator offset after the trim, 20 samples at tt (LSB) | at most 0.5 | 0.469 | tt sample 3 | 0.031 to 0.469 | met |
| comparator offset drift, 20 samples at tt (LSB per 40 C) | at most 0.5 | 0.560 | tt sample 3 | 0.037 to 0.560 | missed in one sample |
| offset left by calibration, three sigma over 200 power-ups (LSB, model) | at most 0.5 | 0.97 | ff_hot | 0.77 to 0.97 | missed at every corner |
| logic bench: failures, frames checked (RTL) | 0, at least 256 | 0, 567 | Icarus | | met |
| unknown output bits after reset (RTL) | 0 | 0 | Icarus | | met |
| routing and antenna violations (routed logic) | 0 | 0 | stock flow | | met |
| setup and hold slack, slow corner, 5 % derate (ns) | at least 0 | 0.183, 0.337 | ss_100C_1v60 | | met |
| setup and hold slack, fast corner, 5 % derate (ns) | at least 0 | 2.202, 0.148 | ff_n40C_1v95 | | met |
| logic power at 16 MHz (uW, reported) | none | 227 | tt_025C_1v80 | | reported |
| stretch: SNDR (dB, model) | at least 62 | 60.69 | ff_cold | 60.69 to 62.84 | missed at ff_hot and ff_cold |
| stretch: Bayes over the best linear map of K (dB, model) | at least 1 | -1.94 | ff_cold | -1.94 to 0.42 | missed at every corner |

The four missed rows stand in signoff/pending with their figures. The two stress rows miss by 0.02 %
(sampler bench) and 0.08 % (whole circuit): internal nodes of the sampler (top_gate, the well, pgate,
mid, track) ride 0.2 to 1.5 mV past their rails for just over 1 ns. At that level the figure is near
the simulator's own tolerance (RELTOL 1e-4 is 0.2 mV at 1.8 V). In the whole circuit of the same CI
run (transistors), the worst excursion at tt, ss_hot and ss_cold comes 4 to 6.5 ns after PHI1E falls:
trial 512 swings the top plates (0.68 V at ss_hot) after a DC input near an end of the range, and
top_gate, held at VSS, follows them about 2 mV below VSS for about 2 ns; at ss_hot, looked at as a
waveform, it also overshoots VDD by 54 mV for 0.2 ns as PHI1E falls, too short for the row's 1 ns. At
ff_hot the worst pair is boost against pgate 3.3 ns after PHI1E falls, and at ff_cold top_gate during
the bit trials (stress reports of the adc bench only). The attempts are in the design-failure notes
on the sampler. The planted fault with the sampler's bulk on VSS can therefore
catch nothing yet, and stands in signoff/pending too. The drift row misses in one of 20 samples, whose
untrimmed offset is 11.7 LSB, and the attempts are in the note on the offset drift. The calibration
row misses because the trim moves in steps of 0.5 LSB: near a rounding boundary any noise makes the
trim two-valued, which alone puts three sigma at 0.75 LSB. The worst single power-up left 0.80 LSB
(ff_hot), within the 1 LSB that the SNDR run assumes. The attempts and a possible fix are in the note
on the calibration noise.

The sampler's well junctions, the isolated p-well to its deep n-well at VDD and the n-well under
xrefresh and xlift to the substrate, are reverse-biased junctions rather than 1.8 V devices, so the
sampler bench reports them against 5.0 V as a separate figure (0.595 to 0.657 of it over the
corners). The kit gives no breakdown figure for these parasitic junctions; the nearest stated bound
is the 0 to 5.0 V range over which its diode models, well diodes included, are valid (SKY130 PDK
documentation, Device Details, section Diodes). The n-well reaches VIN + 0.92 VDD, up to 3.3 V, which
no 1.8 V limit could judge.

The supply figure adds the magnitudes of each source's average current over twelve whole frames:
VDD 6.96 uA, VREFP 13.59 uA, VREFN 13.55 uA (sunk) and VCM 0.0004 uA. VREFN sinks about what VREFP
sources, because conventional switching charges the plates from one reference and discharges them into
the other. Logic power is not in it. The flow bench reports it separately (227 uW at 16 MHz on the
typical Liberty corner, a vectorless estimate with an activity of 0.1 on every net).

![Codes of the adc_typ run at tt](doc/adc_typ_codes.png)

The plot is the adc_typ run of the same CI run at tt (12 frames of a full-scale sine after the hold
and calibration frames, RAW and CORR against the input at the fall of PHI1E, when the top plates
open and fix the charge). ngspice's devices are silent in a transient, so the repeats see a
noiseless comparator, K is 0 or 17, and CORR sits x_hat(0) = 23/16 = 1.44 LSB from RAW (the LUT for
sigma 0.75). The gain of the estimate needs the comparator's noise, which only the real-number model
carries (see Model). The RAW error of 1 LSB is a sample 0.03 LSB from a threshold on the steepest part of the
sine.

## Block figures

Each figure below is from the same CI run (schematic, extracted array).

| block | figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| sar_comp | noise (LSB, estimate from .noise) | 0.558 | 0.613 | 0.540 | 0.691 | 0.545 |
| sar_comp | decision of 0.05 LSB (ns) | 14.8 | 15.5 | 21.4 | 10.8 | 13.1 |
| sar_comp | current at 27 decisions a frame (uA) | 4.64 | 5.04 | 3.09 | 8.06 | 4.79 |
| sar_sampler | THD (dB) | 97.2 | 101.6 | 91.7 | 95.7 | 95.2 |
| sar_sampler | top plates open before the bottom plates (ns) | 1.99 | 3.01 | 2.97 | 1.56 | 1.36 |
| sar_sampler | current of both samplers (uA) | 0.73 | 0.91 | 0.60 | 19.0 | 0.78 |
| whole circuit | highest top plate (V) | 1.41 | 1.42 | 1.52 | 1.40 | 1.39 |
| whole circuit | lowest top plate (V) | -0.023 | 0.000 | -0.066 | 0.000 | -0.153 |
| whole circuit | comparator pair stress (x VDD) | 0.78 | 0.87 | 0.93 | 0.70 | 0.72 |

The comparator's untrimmed offset is 5.2 LSB sigma, at most 11.7 LSB, over the 20 samples of
comp_offset, well inside the trim range of +-31.5 LSB. The samplers' current at ff_hot is leakage of
the holding devices in the hold. The extracted array's top plates carry 6.42 pF (TOPP) and 6.41 pF
(TOPN) against 6.12 pF in the schematic, of which 0.908 and 0.910 is in the sampled groups (dac_inl at
tt without mismatch, extracted against schematic).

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
moves a DC level by less than 0.01 LSB.

| corner | sigma (LSB) | sigma at 27 C | fitted | LUT | SNDR (dB) | raw SNDR (dB) | calibration, 3 sigma (LSB) |
|---|---|---|---|---|---|---|---|
| tt | 0.558 | 0.558 | 0.570 | 1 | 62.84 | 55.54 | 0.80 |
| ss_hot | 0.613 | 0.550 | 0.561 | 1 | 62.35 | 55.04 | 0.85 |
| ss_cold | 0.540 | 0.550 | 0.565 | 1 | 62.81 | 55.69 | 0.77 |
| ff_hot | 0.691 | 0.569 | 0.584 | 2 | 61.54 | 54.33 | 0.97 |
| ff_cold | 0.545 | 0.569 | 0.583 | 2 | 60.69 | 55.66 | 0.77 |

The tester widens the fitted sigma to 0.9 to 1.25 times before it picks the table with the least
worst-case error, because one die's sigma moves from 27 C to the ends of the range (0.98 to 1.12
times on ss and 0.96 to 1.21 times on ff in these runs). On ff this picks the 0.75 LSB table, which
costs about 2 dB at ff_cold's sigma against the 0.55 LSB table (the sweep at tt in doc/sndr_sigma.png)
and keeps ff_hot above 61 dB. The Bayes
correction beats the best odd linear map of K by 0.08 to 0.42 dB, and at ff_cold, with the wider
table, it loses 1.9 dB to it. The stretch row of 1 dB is not met.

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
now loaded a cycle later (note on the calibration timing). The routed logic holds 1207 cells.

## Planted faults

| fault | patch | must fail | result in the CI run |
|---|---|---|---|
| cdac_track_repeated | two met2 tracks of the array laid on each other | lvs of sar_cdac_array | caught |
| comp_injector_width | both injectors of sar_comp 300 um wide in place of 30 um | comparator_noise | caught |
| logic_toggle_on_dropped_frame | the TEST toggle advances on a frame with no VALID | logic_bench | caught |
| sampler_bulk_on_vss | the boosted switches' bulk on VSS | no_overstress | cannot catch while no_overstress is unmet, listed in signoff/pending |

comp_injector_width moves the comparator's noise at tt from 0.558 to 1.29 LSB (comp_noise), and the
model's SNDR at tt from 62.84 to 57.47 dB, below the 59 dB of the sndr row (model bench on a patched
copy at tt, outside CI, run before the trim's load moved to cycle 31, a change that left the clean
model's SNDR at tt unchanged; the tester then picks LUT 3). It is aimed at comp_noise, the shortest bench
that catches it.

## Crossings

Outside the corners, the shortest bench of each block and the adc bench were run once where the
ranges of the specification cross, each with `signoff sim` on a scratch copy of the configuration
that adds the crossing as a corner. The comp_noise rows come from the runs made while the comparator
was designed, on its final netlist; the sampler and adc rows are from the final netlists with the
extracted array.

| case | bench | result |
|---|---|---|
| ss, -40 C, 1.98 V | comp_noise | 0.510 LSB, decision 17.7 ns, no wrong decision |
| ff, 125 C, 1.62 V | comp_noise | 0.617 LSB, decision 11.1 ns, no wrong decision |
| ss, 125 C and -40 C, low passives | comp_noise | 0.559 and 0.500 LSB, no wrong decision |
| ff, 125 C and -40 C, high passives | comp_noise | 0.641 and 0.534 LSB, one wrong decision each (the check at -512 LSB) |
| ss, -40 C, 1.98 V | sampler | THD 102.4 dB, stress 1.0002 VDD |
| ff, 125 C, 1.62 V | sampler | THD 96.4 dB, stress 1.0002 VDD |
| ss, -40 C, 1.98 V | adc | every DC, K, CORR, TEST and start-up row right, trim 0 in 5 frames, stress 1.0005 VDD, lowest top plate -0.30 V |
| ff, 125 C, 1.62 V | adc | every row right, stress 1.0004 VDD |
| ss, -40 C, 1.62 V, low passives | adc | every row right, stress 1.0007 VDD |
| ff, 125 C, 1.98 V, high passives | adc | every row right, stress 1.0002 VDD |

The adc runs exercise the drivers, the array and the clock generator with the rest of the
converter, and their PHI2-to-comparator-clock time is 25.2 to 26.6 ns. The array was not run alone at
the crossings: its units scale together with the capacitor corner, which the five corners already
span. The comparator's wrong decision at ff with high passives stands open in signoff/pending: the
high bias resistor lowers the current, and at -512 LSB the latch has not flipped when CK falls. The
first cut failed the same way. The converter never applies -512 LSB with both plates so far apart,
because its top plates start from VCM, and every adc run above decided right.

## Run times

Wall time of one run of each bench in the CI run of f14a85e, with eight runs sharing the eight cores
and every ngspice run on one thread, read from the times of the files in each run folder:

| bench | wall time a run | budget in the plan |
|---|---|---|
| comp_noise | 49 to 61 s | 1 min, missed at ff_cold under the CI load |
| comp_offset | 20 to 34 s a sample, 20 samples | 15 s a sample, missed |
| sampler | 3 min 26 s to 4 min 3 s | 4 min, missed at ff_cold |
| dac_inl | 2 s or less a sample, 40 samples | 0.5 min a sample |
| adc | 9 min 20 s to 10 min 52 s | 15 min |
| adc_typ | 12 min 30 s | 10 min, missed |
| model | 1 min 55 s to 2 min 41 s (tt, with the LUT sweep) | 5 min |
| logic | 2 s | 2 min |
| flow | 3 min 19 s | 8 min |
| the three planted faults of fracresidue_sar, in all | 11 min 22 s | |

Run alone on the same design, adc_typ took 10 min 36 s and comp_offset about 17 s a sample. adc_typ
needs the hold frame and five calibration frames before its twelve judged frames, and comp_offset runs
at RELTOL 1e-5, because at 1e-4 a single comparator threshold moved by up to 0.4 LSB with the time
step (see the note on decision numerics). A scratch run of the whole converter measured 17 to 19 s of
CPU for each simulated microsecond, with about 70 % of the time points within 2.5 ns of a clock edge;
a larger TMAX saved 5 % of the iterations and Gear integration was 29 % slower, so neither was taken.

The whole CI run of f14a85e took 1662 s (27.7 min) of wall time, against 30 min, and 131.8 CPU
minutes of user time plus 1.5 of system time, as `times` printed them at its end. On a machine of two
cores that is about 67 min, within the 120 min that CI must fit there. The two CI runs before it, of
6dc0461 and bcc83a6, took 1754 s and 1726 s with 144.3 and 141.5 CPU minutes of user time, and gave
the same figures but for the flow's (the logic changed in f14a85e). The wall time moves with the
order in which signoff starts its runs (the order of the rows, locked limits first, faults last) and
with the load of the machine, so the 30 min are held with little margin.

## Running it

Two commands run the converter and its tests, from the project's root:

- `make adc` simulates the whole converter at the typical corner (every analog block as
  transistors, the logic as its RTL in ngspice through d_cosim) and plots its codes to
  build/adc_typ/codes.png.
- `make check` installs the Python packages, builds the logic and the array's layout, runs the
  Python tests, runs `signoff run` on every configuration in signoff/, and prints signoff/pending. This is what CI runs (.ci/run).
- `make lut` rewrites the committed LUT package from python/fracsar/lut.py; nothing else writes it,
  and a test compares the two.
- `make datasheet` redraws the datasheet's plots (doc/model_spectrum.png, doc/sndr_sigma.png,
  doc/array_linearity.png, doc/comparator.png) with bench/plot_datasheet.py from the run folders
  of the last `make signoff`. The committed plots are generated files of that script.
- `python3 -m fracsar.tester RECORD` (with PYTHONPATH=python) fits sigma from a TEST record of 256
  frames (lines of RAW, K and the toggle flag under the header `raw k toggle`) and prints sigma,
  mu and the LUT select, or refuses with a reason.

The project needs these tools on the PATH: `signoff` (the sign-off command of this machine), ngspice 45
with d_cosim and the Icarus shim, Icarus Verilog 13, OpenROAD with the OpenROAD-flow-scripts in
$FLOW_HOME and Yosys, and the SKY130 PDK under $PDK_ROOT. Python 3.11
needs numpy, scipy, matplotlib and pytest, which `make setup` (called by both commands) installs with
pip. The benches and tests always import the package of their own tree (python/), never an installed
copy. The layout is drawn by $PYTHON_EXE, a Python with the klayout module.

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
