* sar_clkgen

* GATES
.subckt sar_clkgen_inv A Y VDD VSS wn=0.42 wp=0.84
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sar_clkgen_inv

.subckt sar_clkgen_nor2 A B Y VDD VSS wn=0.42 wp=1.26
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpb m B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpa Y A m VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sar_clkgen_nor2

.subckt sar_clkgen_nand2 A B Y VDD VSS wn=0.64 wp=0.84
xna Y A m VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb m B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sar_clkgen_nand2

.subckt sar_clkgen_nand3 A B C Y VDD VSS wn=0.84 wp=0.84
xna Y A m1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb m1 B m2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc m2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sar_clkgen_nand3

* FALL DELAY
* HELD rises with IN and falls one RC delay after IN falls. The delay is a poly
* resistor into a MIM capacitor rather than a starved inverter, because it must
* stay above 1 ns at the fast corners while the slow corner still leaves the DAC
* its settling time, and an RC spreads less over the corners than a drain current.
.subckt sar_clkgen_hold IN HELD HELDB VDD VSS
xdrive IN drive VDD VSS sar_clkgen_inv wn=0.84 wp=1.68 $ small beside the resistor
xr drive c VSS sky130_fd_pr__res_high_po_0p35 l=36 $ about 34 kohm
xc c VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 53 fF, 1.3 ns gaps at ff_cold
xsense c late VDD VSS sar_clkgen_inv wn=0.42 wp=0.84
xor IN late HELDB VDD VSS sar_clkgen_nor2
xout HELDB HELD VDD VSS sar_clkgen_inv
.ends sar_clkgen_hold

* GENERATOR
.subckt sar_clkgen VDD VSS CLK SAMPLE CMP_EN TEST PD PHI1E PHI1 PHI2 CKC

* inputs
xipd PD pdb VDD VSS sar_clkgen_inv
xipd2 pdb pdd VDD VSS sar_clkgen_inv
xis SAMPLE sb VDD VSS sar_clkgen_inv
xis2 sb s VDD VSS sar_clkgen_inv
xit TEST tb VDD VSS sar_clkgen_inv
xice CMP_EN ceb VDD VSS sar_clkgen_inv

* COMPARATOR CLOCK
* CLK enters through a NOR with PD, so a running clock moves no internal node
* while powered down.
xick CLK pdd clkb VDD VSS sar_clkgen_nor2 wn=0.64 wp=1.28 $ fast fall on the rising CLK edge
xen ceb pdd en VDD VSS sar_clkgen_nor2
xenb en enb VDD VSS sar_clkgen_inv
xckc clkb enb CKC VDD VSS sar_clkgen_nor2 wn=0.84 wp=3 $ stacked pull-up drives the comparator input and its wire

* PHASES
* PHI1E resets the top plates from the end of the repeats, when CMP_EN falls and the DAC
* returns to trial 512, until tracking ends. The plates are still driven then, so the
* top plates sit on VCM before the bottom plates are released to the inputs. PHI1 and
* PHI2 each wait until the phase they must not overlap has been low for one hold delay,
* measured at the output pins so that the loads are included.
xrn s ceb reset_n VDD VSS sar_clkgen_nor2
xri reset_n reset VDD VSS sar_clkgen_inv
xg1e reset pdb n1e VDD VSS sar_clkgen_nand2
xo1e n1e PHI1E VDD VSS sar_clkgen_inv wn=1 wp=2 $ two sampler inputs, two driver inputs and the wire

* PHI1 also needs SAMPLE, held one hold delay past its fall. Without it PHI1 and PHI2 would
* hold each other in either state while PHI1E is high with SAMPLE low (the hold frame, and
* cycle 30), and the operating point could start in tracking.
xhs s s_held s_heldb VDD VSS sar_clkgen_hold
xst s_held tb st_n VDD VSS sar_clkgen_nand2
xsti st_n st VDD VSS sar_clkgen_inv
xg1 phi1eheld st phi2heldb n1 VDD VSS sar_clkgen_nand3
xo1 n1 PHI1 VDD VSS sar_clkgen_inv wn=1 wp=2 $ two sampler inputs and the wire

xu s tb hold VDD VSS sar_clkgen_nand2
xg2 hold phi1heldb pdb n2 VDD VSS sar_clkgen_nand3
xo2 n2 PHI2 VDD VSS sar_clkgen_inv wn=1 wp=2 $ two driver inputs and the wire

xh1e PHI1E phi1eheld phi1eheldb VDD VSS sar_clkgen_hold
xh1 PHI1 phi1held phi1heldb VDD VSS sar_clkgen_hold
xh2 PHI2 phi2held phi2heldb VDD VSS sar_clkgen_hold

* wiring
cwck CKC VSS 4f
cwe PHI1E VSS 3f
cw1 PHI1 VSS 3f
cw2 PHI2 VSS 3f
cwc clkb VSS 1f
.ends sar_clkgen
