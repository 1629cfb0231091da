* sar_comp

* GATES
.subckt sar_comp_inv VDD VSS A Y
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sar_comp_inv

.subckt sar_comp_nand2 VDD VSS A B Y
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends sar_comp_nand2

.subckt sar_comp_nor2 VDD VSS A B Y
xmpa n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb Y B n1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sar_comp_nor2

.subckt sar_comp_nor3 VDD VSS A B C Y
xmpa n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb n2 B n1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpc Y C n2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnc Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sar_comp_nor3

* Output sense: a precharged node d that the StrongARM output discharges against a keeper,
* buffered to Y for the latch. Its input sees d precharged at the start of every decision,
* so its load does not depend on the previous decision. A latch gate driven straight from
* SP and SN loads them according to the state it holds, and a NOR with a 2.52 um NMOS on SP
* and SN decided the first 0.05 LSB input wrong at ff_hot_highp (scratch comp_noise, schematic).
* The keeper turns off once Y rises, so no current flows while the winning output sits
* 0.5 V below VDD. A static inverter with a weak pull-up drew up to 32 uA there (DC sweep,
* schematic) and added 2.2 uA to the supply at ff_hot_highp (comp_noise, schematic).
.subckt sar_comp_sense VDD VSS A EV Y
xmpre d EV VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge in reset
xmk d Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, sets the threshold; at l=2 the loser tripped it at ff_hot_lv
xmn d A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low-Vt for ss_cold
xmpo Y d VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmno Y d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sar_comp_sense


* BIAS CELL
* Weak-inversion beta multiplier: mn2 is 8 times mn1, so the voltage across rb is
* n*Ut*ln(8), about 75 mV at tt, and the current about 0.32 uA (it rises with temperature).
* VBP is the gate of the PMOS mirror; the tail is twice mpb by width. VBN (the gate of mn1)
* feeds the sinks of the large-signal guard.
.subckt sar_comp_bias VDD VSS PD VBP VBN
* PD inverter for the power-down switches
xmpdb pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdbn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS mirror, low-Vt like the tail and the injectors that copy it, L = 1 um for matching
xmpa VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS pair 1 : 8, wide enough for weak inversion at 0.3 uA
xmn1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 VBP VBN nr VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* about 230 kOhm of 325 Ohm/sq poly (high_po: plain thermal noise and a real temperature
* coefficient in ngspice, unlike xhigh_po)
xrb nr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=250
* start-up: a weak hvt pull-up (four in series) raises su while the multiplier is off, and
* msu3 then pulls VBP down until current flows; once running, msu2 (a 4 : 1 copy of mn1)
* holds su low and msu3 is off. The pull-up keeps conducting into msu2, 0.28 uA at tt and
* 0.13 to 0.51 uA over the corners (operating point, schematic). Four of 0.42/20 um drew
* 0.05 uA at ss_cold and left the bias off for 1.2 us after PD fell (comp_noise, schematic).
xmsu1 su1 PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu1b su2 PD su1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu1c su3 PD su2 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu1d su PD su3 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu2 su VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmsu3 VBP su VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VBP decoupling: 0.23 to 0.36 pF of gate over the corners, 0.28 pF at tt (operating point,
* schematic), since the channel is barely inverted at VBP. Without it the injector switch kicks
* VBP up by 25 mV at every evaluation, and the tail, injectors and guard run at half current.
xcbp VDD VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* power down: the NMOS mirror off, VBP at VDD (tail and injectors off), start-up held low
xmpd1 VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd2 VBP pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd3 su PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sar_comp_bias


* STRONGARM CORE
* X1 X2: drains of the pair. SP SN: StrongARM outputs, low in reset; SP rises when INP > INN.
.subckt sar_comp_core VDD VSS INP INN EVB VBP VBN X1 X2 SP SN
* tail: 0.53 uA at tt (operating point, schematic), on whenever the block is powered
xmt s VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: low-Vt for headroom at ss_cold; W = 16 um keeps it in weak inversion and its
* own offset near 3.9 mV sigma (10.9 mV um / sqrt(16 um2) * sqrt(2)); body on its source
xm1 X1 INP s s sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 X2 INN s s sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* injectors: 7.5 times the tail a side by width. The shared switch degenerates them, so each
* carries 5.7 times the tail at tt, 5.1 at ff_hot and 6.7 at ss_cold while X integrates
* (operating point with X at 0.25 V, schematic). They are switched on only during evaluation,
* shorten the integration and add shot noise, which sets the noise near 0.53 LSB at tt.
xmswi ti EVB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi1 X1 VBP ti VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmi2 X2 VBP ti VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* cross-coupled PMOS: wide and low-Vt so that they pass the injected current at a low
* source-gate voltage. With 0.42 um they pushed X up to the source of the pair, and the pair
* went into triode at ff_hot. Their mismatch reaches the input through the small integration
* gain, which falls as the temperature rises, and made most of the offset drift at 1/0.5 um.
* 2/1 um cut the worst drift from 0.63 to 0.33 LSB per 40 C (comp_offset, 24 samples at tt,
* schematic).
xm3 SN SP X1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 SP SN X2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled NMOS: small, since they load the integrating outputs
xm5 SN SP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 SP SN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* large-signal guard: a small pair with a dead zone. Each sink can take about 1.05 times the
* guard tail at tt (0.3 V on its drain, operating point, schematic), so a guard drain reaches
* 0.3 V only when its input is 0.21 V below the other at ff_hot, 0.29 V at tt and 0.52 V at
* ss_cold (DC sweep, schematic). It then pulls the losing drain X to VSS. Without it the
* losing X, fed only by its injector, outran the winning X, which the on device of the pair
* ties to s and its 140 fF of channel (wrong decisions at +-1.2 V at ff_hot). Idle near
* balance, so it adds no noise.
xmta sa VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ like the tail
xma1 da1 INP sa sa sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 9 mV sigma (16 samples at tt, schematic), well inside the dead zone
xma2 da2 INN sa sa sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms1 da1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.5 x mn1 by width
xms2 da2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmk1 X1 da2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 11 uA at 0.6 V of gate (ff_hot), twice the injector's 4.7 uA
xmk2 X2 da1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reset switches: X and the outputs to VSS while EVB is high
xmr1 X1 EVB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr2 X2 EVB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr3 SN EVB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr4 SP EVB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wiring
cws s VSS 2f $ common source across the pair and tail
cwsa sa VSS 1f
cwda1 da1 VSS 1f $ guard drain to the kill device
cwda2 da2 VSS 1f
cwx1 X1 VSS 1.5f $ pair and injector drains
cwx2 X2 VSS 1.5f
cwsp SP VSS 1f
cwsn SN VSS 1f
.ends sar_comp_core


* COMPARATOR
.subckt sar_comp VDD VSS INP INN CK OUTP OUTN PD
* evb = not (CK and not PD): low while evaluating
xi1 VDD VSS PD pdb sar_comp_inv
xg1 VDD VSS CK pdb evb sar_comp_nand2
xb VDD VSS PD vbp vbn sar_comp_bias
xc VDD VSS INP INN evb vbp vbn x1 x2 sp sn sar_comp_core
* OUTPUT SENSE
* The winning output of a large input rises only as fast as the pair's common source, about
* 22 mV/ns at ff_hot_highp, and the NOR gates, which switch at 0.85 V there, caught it late
* or not at all. The sense switches at 0.72 V at ff_hot_highp, 0.66 V at ff_hot_lv and
* 0.91 V at ss_cold_hv (slow ramp, schematic). The losing output of a small input peaks at
* 0.58 V at ff_hot_highp and 0.61 V at ff_hot_lv before it falls back (comp_noise,
* schematic), and a trip by the loser holds until reset, so the threshold stays above it.
xi2 VDD VSS evb ev sar_comp_inv
xs1 VDD VSS sp ev spl sar_comp_sense
xs2 VDD VSS sn ev snl sar_comp_sense
* SR latch: spl sets q, snl resets it, PD forces q = 0; both low in reset, so it holds
xl1 VDD VSS snl PD qn q sar_comp_nor3
xl2 VDD VSS spl q qn sar_comp_nor2
xo1 VDD VSS qn OUTP sar_comp_inv
xo2 VDD VSS q OUTN sar_comp_inv
* wiring
cwvbp vbp VSS 3f $ bias line to the tail, injectors and guard
cwvbn vbn VSS 2f
cwspl spl VSS 1f
cwsnl snl VSS 1f
cwq q VSS 1f
cwqn qn VSS 1f
.ends sar_comp
