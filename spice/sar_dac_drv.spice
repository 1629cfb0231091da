* sar_dac_drv

* ONE BOTTOM-PLATE SLICE
* The output PMOS and NMOS have separate gates, so both are off while PHI2 is low
* and the plate can follow the input anywhere from VREFN to VREFP. The NAND turns
* the PMOS on through a stack and the NOR turns the NMOS on through a stack, while
* each turns its device off through a single transistor, so the device turning
* off leads the one turning on.
.subckt sar_dac_drv_slice VDD VSS VREFP VREFN EN ENB D B wp=0.42 fp=1 wn=0.42 wg=0.42

* input inverter and restore
xid db D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ minimum, light load on the logic
xiu db D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ twice the NMOS for a balanced edge
xrd dd db VSS VSS sky130_fd_pr__nfet_01v8 w={wg} l=0.15 ad={wg*0.29} as={wg*0.29} pd={2*(wg+0.29)} ps={2*(wg+0.29)} $ drives the NAND and NOR inputs of the slice
xru dd db VDD VDD sky130_fd_pr__pfet_01v8 w={2*wg} l=0.15 ad={2*wg*0.29} as={2*wg*0.29} pd={2*(2*wg+0.29)} ps={2*(2*wg+0.29)}

* PMOS gate: NAND of data and enable
xpd1 pg dd pm VSS sky130_fd_pr__nfet_01v8 w={2*wg} l=0.15 ad={2*wg*0.29} as={2*wg*0.29} pd={2*(2*wg+0.29)} ps={2*(2*wg+0.29)} $ stack of two, doubled
xpd2 pm EN VSS VSS sky130_fd_pr__nfet_01v8 w={2*wg} l=0.15 ad={2*wg*0.29} as={2*wg*0.29} pd={2*(2*wg+0.29)} ps={2*(2*wg+0.29)}
xpu1 pg dd VDD VDD sky130_fd_pr__pfet_01v8 w={2*wg} l=0.15 ad={2*wg*0.29} as={2*wg*0.29} pd={2*(2*wg+0.29)} ps={2*(2*wg+0.29)} $ fast turn-off of the output PMOS
xpu2 pg EN VDD VDD sky130_fd_pr__pfet_01v8 w={2*wg} l=0.15 ad={2*wg*0.29} as={2*wg*0.29} pd={2*(2*wg+0.29)} ps={2*(2*wg+0.29)}

* NMOS gate: NOR of data and enable bar
xnd1 ng dd VSS VSS sky130_fd_pr__nfet_01v8 w={wg} l=0.15 ad={wg*0.29} as={wg*0.29} pd={2*(wg+0.29)} ps={2*(wg+0.29)} $ fast turn-off of the output NMOS
xnd2 ng ENB VSS VSS sky130_fd_pr__nfet_01v8 w={wg} l=0.15 ad={wg*0.29} as={wg*0.29} pd={2*(wg+0.29)} ps={2*(wg+0.29)}
xnu1 nm ENB VDD VDD sky130_fd_pr__pfet_01v8 w={2*wg} l=0.15 ad={2*wg*0.29} as={2*wg*0.29} pd={2*(2*wg+0.29)} ps={2*(2*wg+0.29)} $ stack of two, light NMOS gate load
xnu2 ng dd nm VDD sky130_fd_pr__pfet_01v8 w={2*wg} l=0.15 ad={2*wg*0.29} as={2*wg*0.29} pd={2*(2*wg+0.29)} ps={2*(2*wg+0.29)}

* output pair
* The PMOS well sits on VDD, above VREFP and above any tracked input, so the
* plate junction stays reverse biased while tri-stated.
xop B pg VREFP VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={fp}
+ ad={floor((fp+1)/2)*wp/fp*0.29} as={floor((fp+2)/2)*wp/fp*0.29}
+ pd={2*floor((fp+1)/2)*(wp/fp+0.29)} ps={2*floor((fp+2)/2)*(wp/fp+0.29)}
xon B ng VREFN VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}

* wiring
cwp pg VSS {1e-15+wp*0.1e-15} $ gate strap along the output PMOS
cwn ng VSS 1f
.ends sar_dac_drv_slice

* TRIM SLICE
* The plate sits on VREFN until APPLY rises and then follows T. APPLY rises a few gate
* delays after PHI1E falls, when the top plates float, so the trim charge never reaches VCM.
.subckt sar_dac_drv_trim VDD VSS VREFP VREFN APPLY T B width=0.42
xid t_n T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiu t_n T VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrd t_buf t_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru t_buf t_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gate: NAND of data and APPLY
xgd1 g t_buf gm VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgd2 gm APPLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgu1 g t_buf VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgu2 g APPLY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output, PMOS well on VDD above VREFP
xop B g VREFP VDD sky130_fd_pr__pfet_01v8 w={width} l=0.15
+ ad={width*0.29} as={width*0.29} pd={2*(width+0.29)} ps={2*(width+0.29)}
xon B g VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwg g VSS 1f
.ends sar_dac_drv_trim

* DITHER SLICE
* The plate moves from VREFN to VCM while TD and APPLY are high. Both sides are NMOS
* switches, because VCM is too low for a PMOS to pass at ss_cold.
.subckt sar_dac_drv_dither VDD VSS VREFN VCM APPLY TD B
xid td_n TD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiu td_n TD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* on = TD and APPLY, off = its complement
xgd1 off_gate APPLY gm VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgd2 gm td_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgu1 off_gate APPLY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgu2 off_gate td_buf VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtd td_buf td_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtu td_buf td_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd on_gate off_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnu on_gate off_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switches
xsc B on_gate VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn B off_gate VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sar_dac_drv_dither

* DRIVER
.subckt sar_dac_drv VDD VSS VREFP VREFN VCM PHI2 PHI1E D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DE
+ T5 T4 T3 T2 T1 T0 TD B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BE BT5 BT4 BT3 BT2 BT1 BT0 BD

* PHI2 input and enable buffers
xcd phi2b PHI2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the clock generator
xcu phi2b PHI2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xed en phi2b VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ eleven NAND inputs, about 25 fF
xeu en phi2b VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xbd enb en VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ eleven NOR inputs, about 20 fF
xbu enb en VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* PHI1E input and trim release
* The long middle inverter holds the trim plates back by about a nanosecond after the
* top-plate switches of the samplers open.
xad phi1eb PHI1E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xau phi1eb PHI1E VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdd late phi1eb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdu late phi1eb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd apply late VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ seven gate inputs
xpu apply late VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.98 ps=3.98

* SLICES
* wp sets the settling of each group. 16 um gives the 512 group about 330 ohm at
* ss_cold, so with 100 ohm of shared reference the time constant on 3.7 pF (cap
* high) is about 1.7 ns. The NMOS of the four big groups is 0.37 of the PMOS width,
* so that after a full-scale sample the plates pulled down keep pace with those pulled
* up. A weaker NMOS let the top plate overshoot VDD for 3 ns at ss_hot. Widths halve
* with the weight down to the minimum.
x9 VDD VSS VREFP VREFN en enb D9 B9 sar_dac_drv_slice wp=16 fp=4 wn=6 wg=1.0
x8 VDD VSS VREFP VREFN en enb D8 B8 sar_dac_drv_slice wp=8 fp=2 wn=3 wg=0.5
x7 VDD VSS VREFP VREFN en enb D7 B7 sar_dac_drv_slice wp=4 fp=1 wn=1.5 wg=0.42
x6 VDD VSS VREFP VREFN en enb D6 B6 sar_dac_drv_slice wp=2 fp=1 wn=0.75 wg=0.42
x5 VDD VSS VREFP VREFN en enb D5 B5 sar_dac_drv_slice wp=1 fp=1 wn=0.42 wg=0.42
x4 VDD VSS VREFP VREFN en enb D4 B4 sar_dac_drv_slice wp=0.5 fp=1 wn=0.42 wg=0.42
x3 VDD VSS VREFP VREFN en enb D3 B3 sar_dac_drv_slice wp=0.42 fp=1 wn=0.42 wg=0.42
x2 VDD VSS VREFP VREFN en enb D2 B2 sar_dac_drv_slice wp=0.42 fp=1 wn=0.42 wg=0.42
x1 VDD VSS VREFP VREFN en enb D1 B1 sar_dac_drv_slice wp=0.42 fp=1 wn=0.42 wg=0.42
x0 VDD VSS VREFP VREFN en enb D0 B0 sar_dac_drv_slice wp=0.42 fp=1 wn=0.42 wg=0.42
xe VDD VSS VREFP VREFN en enb DE BE sar_dac_drv_slice wp=0.42 fp=1 wn=0.42 wg=0.42

* TRIM AND DITHER SLICES
* The trim moves once a frame and has the whole first bit cycle to settle.
xt5 VDD VSS VREFP VREFN apply T5 BT5 sar_dac_drv_trim width=0.84
xt4 VDD VSS VREFP VREFN apply T4 BT4 sar_dac_drv_trim
xt3 VDD VSS VREFP VREFN apply T3 BT3 sar_dac_drv_trim
xt2 VDD VSS VREFP VREFN apply T2 BT2 sar_dac_drv_trim
xt1 VDD VSS VREFP VREFN apply T1 BT1 sar_dac_drv_trim
xt0 VDD VSS VREFP VREFN apply T0 BT0 sar_dac_drv_trim
xd VDD VSS VREFN VCM apply TD BD sar_dac_drv_dither

* wiring
cwe en VSS 6f $ enable runs past eleven slices
cwb enb VSS 6f
cwa apply VSS 4f
cw9 B9 VSS 8f $ plate runs to the array, longest for the big groups
cw8 B8 VSS 6f
cw7 B7 VSS 4f
cw6 B6 VSS 3f
cw5 B5 VSS 3f
cw4 B4 VSS 2f
cw3 B3 VSS 2f
cw2 B2 VSS 2f
cw1 B1 VSS 2f
cw0 B0 VSS 2f
cwx BE VSS 2f
cwt5 BT5 VSS 3f
cwt4 BT4 VSS 2f
cwt3 BT3 VSS 2f
cwt2 BT2 VSS 2f
cwt1 BT1 VSS 2f
cwt0 BT0 VSS 2f
cwd BD VSS 2f
.ends sar_dac_drv
