comp_noise: input-referred noise of sar_comp, estimated from .noise, with its timing and current
* Method: ngspice has no periodic noise analysis and its devices are silent in a transient, so
* a copy of the comparator core is biased at its integrating operating point (tail and
* injectors on, the StrongARM outputs held by 1 H inductors at the common-mode voltage that the
* transient shows halfway through the window), and .noise gives its input-referred density.
* That density is integrated with the integrator's window, |sinc(pi f T)|^2; for a white density
* this is the density times the noise bandwidth 1/(2T). T is the integration time measured in
* the transient of the same deck: from the release of reset to the moment the StrongARM
* outputs of a 0.05 LSB decision are 10 mV apart. The noise is referred to the LSB at the top
* plates, measured by stepping the bottom plates of the real array.
*
* Transient: sar_cdac_array on each input, bottom plates driven by ideal sources, top plates
* reset to 0.75 V until 150 ns and then floating. One 2 us frame at 16 MHz: 27 decisions from
* 250 ns, inputs alternating -0.05 and +0.05 LSB (top-plate LSB) so that every decision flips
* the outputs. Outputs loaded by an inverter of sky130_fd_sc_hd__inv_1 size plus 2 fF of wire.
* PD is high for the first 20 ns, so the SR latch starts in a defined state and the bias cell
* starts up on its own.
*
* Figures: noise_lsb (the row), noise_mv, lsb_top_mv, integration_ns, decision_ns (the slower
* of a falling and a rising decision of 0.05 LSB, CK at VDD/2 to OUTP = OUTN), supply_ua (VDD
* current averaged over one frame of 27 decisions), pd_ua (VDD current with PD high),
* dens_nv (input-referred density at 10 MHz, nV/sqrt(Hz)), decision_errors (wrong decisions of
* the large-signal check below).
*
* Large-signal check: a second comparator on the same CK and PD gets ten DC differential inputs
* from 600 ns, +-1.5 V, +-1.2 V, +-0.4 V, +-10 mV and +-0.3 mV (0.1 LSB) around 0.75 V, each
* through 1 kOhm with 5.8 pF (the array) on each input. Each input is applied at the start of
* a reset and held for two cycles, and the second decision is read just before the next CK
* edge, so every checked decision follows a full reset with the input settled.

.param lsb=2.9296875m d={0.05*lsb}
vdd VDD 0 {vdd}
vpd PD 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vck CK 0 pulse(0 {vdd} 250n 0.15n 0.15n 31.1n 62.5n 27)
vcm VCM 0 0.75

* top-plate reset, as PHI1E would do
sw1 INP VCM rst 0 swm
sw2 INN VCM rst 0 swm
vrst rst 0 pwl(0 1 150n 1 150.1n 0)
.model swm sw vt=0.5 vh=0 ron=100 roff=1e15

* bottom plates: +-50 mV from 160 to 205 ns (the LSB step measurement), then +-d/2 with the
* sign toggled in the low half of every cycle
vbp0 BPR bp1 0.9
vbp1 bp1 bp2 pwl(0 0 160n 0 160.1n 0.05 205n 0.05 205.1n {-d/2})
vbp2 bp2 0 pulse(0 {d} 295n 0.1n 0.1n 62.4n 125n)
vbn0 BNR bn1 0.9
vbn1 bn1 bn2 pwl(0 0 160n 0 160.1n -0.05 205n -0.05 205.1n {d/2})
vbn2 bn2 0 pulse(0 {-d} 295n 0.1n 0.1n 62.4n 125n)
xarr INP INN BPR BPR BPR BPR BPR BPR BPR BPR BPR BPR BPR BNR BNR BNR BNR BNR BNR BNR BNR BNR BNR BNR 0 sar_cdac_array

xdut VDD 0 INP INN CK OUTP OUTN PD sar_comp
xlp VDD 0 OUTP lp sar_comp_bench_inv
xln VDD 0 OUTN ln sar_comp_bench_inv
cwp OUTP 0 2f
cwn OUTN 0 2f
.subckt sar_comp_bench_inv VDD VSS A Y
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends sar_comp_bench_inv

* large-signal check
.param tc0=597n tcy=125n
vgp GP 0 pwl(0 0.75 {tc0} 0.75
+ {tc0+0.1n} 1.5 {tc0+tcy} 1.5 {tc0+tcy+0.1n} 0 {tc0+2*tcy} 0
+ {tc0+2*tcy+0.1n} 1.35 {tc0+3*tcy} 1.35 {tc0+3*tcy+0.1n} 0.15 {tc0+4*tcy} 0.15
+ {tc0+4*tcy+0.1n} 0.95 {tc0+5*tcy} 0.95 {tc0+5*tcy+0.1n} 0.55 {tc0+6*tcy} 0.55
+ {tc0+6*tcy+0.1n} 0.755 {tc0+7*tcy} 0.755 {tc0+7*tcy+0.1n} 0.745 {tc0+8*tcy} 0.745
+ {tc0+8*tcy+0.1n} 0.75015 {tc0+9*tcy} 0.75015 {tc0+9*tcy+0.1n} 0.74985)
vgn GN 0 pwl(0 0.75 {tc0} 0.75
+ {tc0+0.1n} 0 {tc0+tcy} 0 {tc0+tcy+0.1n} 1.5 {tc0+2*tcy} 1.5
+ {tc0+2*tcy+0.1n} 0.15 {tc0+3*tcy} 0.15 {tc0+3*tcy+0.1n} 1.35 {tc0+4*tcy} 1.35
+ {tc0+4*tcy+0.1n} 0.55 {tc0+5*tcy} 0.55 {tc0+5*tcy+0.1n} 0.95 {tc0+6*tcy} 0.95
+ {tc0+6*tcy+0.1n} 0.745 {tc0+7*tcy} 0.745 {tc0+7*tcy+0.1n} 0.755 {tc0+8*tcy} 0.755
+ {tc0+8*tcy+0.1n} 0.74985 {tc0+9*tcy} 0.74985 {tc0+9*tcy+0.1n} 0.75015)
rgp GP INPL 1k
rgn GN INNL 1k
cgp INPL 0 5.8p
cgn INNL 0 5.8p
vddl VDDL 0 {vdd} $ own supply, so the frame current is that of xdut alone
xlarge VDDL 0 INPL INNL CK OUTPL OUTNL PD sar_comp
xlpl VDDL 0 OUTPL lpl sar_comp_bench_inv
xlnl VDDL 0 OUTNL lnl sar_comp_bench_inv
cwpl OUTPL 0 2f
cwnl OUTNL 0 2f

* noise copy: the block's own bias cell and core at the integrating operating point
vddn VDDN 0 {vdd}
vin INPN VCM dc 0 ac 1
xbn VDDN 0 0 vbpn vbnn sar_comp_bias
xcn VDDN 0 INPN VCM 0 vbpn vbnn x1n x2n spn snn sar_comp_core
vsh sh 0 0.3
l3 spn sh 1
l4 snn sh 1

.control
set num_threads=1
tran 50p 2250n
let vh = v(vdd)[0]/2

* LSB at the top plates: 100 mV differential step on the bottom plates
let dtop = v(inp)-v(inn)
meas tran dtop_step find dtop at=200n
let lsb_top_mv = 2.9296875*dtop_step/0.1

* current over one frame (27 decisions, 250 ns to 2250 ns) and with PD high
meas tran i_frame avg i(vdd) from=250n to=2250n
meas tran i_pd avg i(vdd) from=5n to=19n
let supply_ua = -1e6*i_frame
let pd_ua = -1e6*i_pd

* decisions at 875 ns (-0.05 LSB) and 937.5 ns (+0.05 LSB), each flipping the outputs
let vdo = v(outp)-v(outn)
meas tran t_dec_a trig v(ck) val=vh td=860n rise=1 targ vdo val=0 td=860n cross=1
meas tran t_dec_b trig v(ck) val=vh td=920n rise=1 targ vdo val=0 td=920n cross=1
let decision_ns = 1e9*max(t_dec_a, t_dec_b)

* integration window of the decision at 875 ns
let dsa = abs(v(xdut.sp)-v(xdut.sn))
let csa = (v(xdut.sp)+v(xdut.sn))/2
meas tran t_rel when v(xdut.evb)=vh fall=1 td=870n
meas tran t_reg when dsa=0.01 rise=1 td=876n
let t_int = t_reg-t_rel
let integration_ns = 1e9*t_int
let t_mid = t_rel + t_int/2
meas tran v_mid find csa at=t_mid
print lsb_top_mv supply_ua pd_ua decision_ns integration_ns v_mid

* large-signal check: sign of OUTPL against the sign of each input, read before the next CK
compose expect values 1 0 1 0 1 0 1 0 1 0
let decision_errors = 0
let k = 0
while k < 10
  let t_read = 748e-9 + k*125e-9
  let o_read = -1
  meas tran o_read find v(outpl) at=t_read
  let got = o_read gt vh
  let wrong = abs(got - expect[k])
  let missing = o_read lt -0.5
  let decision_errors = decision_errors + wrong + missing*(1 - wrong)
  let k = k + 1
end
print decision_errors

* hand the transient's figures to the noise plot
set t_int_s = "$&t_int"
set lsb_s = "$&lsb_top_mv"
alter vsh dc = v_mid
noise v(spn,snn) vin dec 40 1e4 1e11
setplot noise1
let f = frequency
let sv = inoise_spectrum
let tw = $t_int_s
let lsbt = $lsb_s
let n = length(f)
let acc = 0
let k = 1
while k < n
  let xa = 3.14159265*f[k-1]*tw
  let xb = 3.14159265*f[k]*tw
  let ga = (sin(xa)/xa)^2*sv[k-1]^2
  let gb = (sin(xb)/xb)^2*sv[k]^2
  let acc = acc + (f[k]-f[k-1])*(ga+gb)/2
  let k = k + 1
end
let noise_mv = 1e3*sqrt(acc)
let noise_lsb = noise_mv/lsbt
let dens_nv = 1e9*sv[120]
print noise_mv noise_lsb dens_nv
.endc
.end
