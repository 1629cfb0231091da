comp_noise: input-referred noise of sar_comp, estimated from .noise, with its timing, current and large-signal decisions
* ngspice has no periodic noise analysis and its devices are silent in a transient. A copy of
* the comparator core is therefore biased at its integrating operating point (the StrongARM
* outputs held by 1 H inductors at the common mode that the transient shows halfway through
* the window), and its input-referred density is integrated with the window |sinc(pi f T)|^2.
* T runs from the release of reset to the moment the StrongARM outputs of a 0.05 LSB decision
* are 10 mV apart.

* TIMING
* PD is high for 20 ns, so the SR latch starts from a defined state and the bias cell starts
* on its own, which takes some hundred ns at ss_cold. The top plates are reset until 700 ns,
* the P-side group 5 steps up from 710 to 755 ns for the LSB, and six decisions follow from
* 800 ns with the input alternating between -0.05 and +0.05 LSB. The large-signal check then
* takes ten slots of three cycles, its signs alternating so that each check starts from the
* latch state that the one before it left, opposite to its own answer.
.param tck=62.5n tedge=0.2n
.param tslot={3*tck} tcheck=1300n
.param small={0.05*3.0/576} tiny={0.1*3.0/576}
.csparam tck={tck} tslot={tslot} tcheck={tcheck}

* SUPPLIES AND REFERENCES
* The comparator has its own supply, so the frame current is its own.
vddc_src vddc_src 0 {vdd}
rvddc vddc_src vddc 0.5
vdd_src vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vrefp_src vrefp_src 0 1.5
rrefp vrefp_src vrefp 50
vcm_src vcm_src 0 0.75
rcm vcm_src vcm 50

* INPUT
* A step of VREFN on one side moves its top plate through the 576 units on VREFN at trial
* 512 (511, E, the trim groups and the dither unit), so 3.0 V / 576 of VREFN is one LSB.
* The steps come in the low half of each cycle.
vrefnp_a refnp_a 0 pulse(0 {small} {800n-25n} 1n 1n {tck-1n} {2*tck} 3)
vrefnp_b refnp_a refnp_src pwl(0 0 {tcheck+8*tslot+100n} 0 {tcheck+8*tslot+101n} {-tiny}
+ {tcheck+9*tslot+1n} {-tiny} {tcheck+9*tslot+2n} 0)
rrefnp refnp_src vrefnp 50
vrefnn_a refnn_a 0 pulse(0 {small} {800n+tck-25n} 1n 1n {tck-1n} {2*tck} 3)
vrefnn_b refnn_a refnn_src pwl(0 0 {tcheck+9*tslot+100n} 0 {tcheck+9*tslot+101n} {-tiny})
rrefnn refnn_src vrefnn 50

* CLOCKS AND CONTROLS
vpd_src pd_src 0 pwl(0 {vdd} 20n {vdd} {20n+tedge} 0)
rpd pd_src pd 1k
cpd pd 0 30f
vphi1e_a phi1e_a 0 pwl(0 {vdd} 700n {vdd} {700n+tedge} 0)
vphi1e_b phi1e_a phi1e_src pulse(0 {-vdd} {tcheck} {tedge} {tedge} 90n {tslot} 10)
rphi1e phi1e_src phi1e 1k
cphi1e phi1e 0 20f
vck_a ck_a 0 pulse(0 {vdd} 800n {tedge} {tedge} {tck/2-tedge} {tck} 6)
vck_b ck_a ck_src pulse(0 {-vdd} {tcheck+125n} {tedge} {tedge} {tck/2-tedge} {tslot} 10)
rck ck_src ck 1k
cck ck 0 10f
vhigh high_src 0 {vdd}
rhigh high_src high 1k
vlow low_src 0 0
rlow low_src low 1k

* TRIAL 512 AND THE CHECK CODES
* P side: group 9 on VREFP, the rest on VREFN. N side: the complement, E on VREFP.
* Each check resets the top plates under one code and decides under another. Both sides
* switch, so the top plates move apart around VCM as in the converter. The negative check of
* each size comes first, since the last decision of 0.05 LSB leaves OUTP high.
vdp9 dp9_src 0 pwl(0 {vdd} {tcheck+1n} {vdd} {tcheck+1n+tedge} 0
+ {tcheck+100n} 0 {tcheck+100n+tedge} {vdd}
+ {tcheck+tslot+100n} {vdd} {tcheck+tslot+100n+tedge} 0
+ {tcheck+2*tslot+1n} 0 {tcheck+2*tslot+1n+tedge} {vdd})
rdp9 dp9_src dp9 1k
vdn9 dn9_src 0 pwl(0 0 {tcheck+1n} 0 {tcheck+1n+tedge} {vdd}
+ {tcheck+100n} {vdd} {tcheck+100n+tedge} 0
+ {tcheck+tslot+100n} 0 {tcheck+tslot+100n+tedge} {vdd}
+ {tcheck+2*tslot+1n} {vdd} {tcheck+2*tslot+1n+tedge} 0)
rdn9 dn9_src dn9 1k
vdp8 dp8_src 0 pwl(0 0 {tcheck+2*tslot+100n} 0 {tcheck+2*tslot+100n+tedge} {vdd}
+ {tcheck+3*tslot+100n} {vdd} {tcheck+3*tslot+100n+tedge} 0)
rdp8 dp8_src dp8 1k
vdn8 dn8_src 0 pwl(0 {vdd} {tcheck+2*tslot+100n} {vdd} {tcheck+2*tslot+100n+tedge} 0
+ {tcheck+3*tslot+100n} 0 {tcheck+3*tslot+100n+tedge} {vdd})
rdn8 dn8_src dn8 1k
vdp7 dp7_src 0 pwl(0 0 {tcheck+4*tslot+100n} 0 {tcheck+4*tslot+100n+tedge} {vdd}
+ {tcheck+5*tslot+100n} {vdd} {tcheck+5*tslot+100n+tedge} 0)
rdp7 dp7_src dp7 1k
vdn7 dn7_src 0 pwl(0 {vdd} {tcheck+4*tslot+100n} {vdd} {tcheck+4*tslot+100n+tedge} 0
+ {tcheck+5*tslot+100n} 0 {tcheck+5*tslot+100n+tedge} {vdd})
rdn7 dn7_src dn7 1k
vdp5 dp5_src 0 pwl(0 0 710n 0 {710n+tedge} {vdd} 755n {vdd} {755n+tedge} 0)
rdp5 dp5_src dp5 1k
vdp2 dp2_src 0 pwl(0 0 {tcheck+6*tslot+100n} 0 {tcheck+6*tslot+100n+tedge} {vdd}
+ {tcheck+7*tslot+100n} {vdd} {tcheck+7*tslot+100n+tedge} 0)
rdp2 dp2_src dp2 1k
vdn2 dn2_src 0 pwl(0 {vdd} {tcheck+6*tslot+100n} {vdd} {tcheck+6*tslot+100n+tedge} 0
+ {tcheck+7*tslot+100n} 0 {tcheck+7*tslot+100n+tedge} {vdd})
rdn2 dn2_src dn2 1k

* SAMPLERS, DRIVERS AND ARRAY
* The samplers hold their inputs at VCM and PHI1 low, as in a TEST-path frame, so only
* their top-plate switches act.
rinp vcm inp 100
rinn vcm inn 100
xsp vdd 0 inp vcm topp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe phi1e low pd sar_sampler
xsn vdd 0 inn vcm topn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne phi1e low pd sar_sampler
xdp vdd 0 vrefp vrefnp vcm high phi1e dp9 dp8 dp7 low dp5 low low dp2 low low low
+ low low low low low low low
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe bpt5 bpt4 bpt3 bpt2 bpt1 bpt0 bpd sar_dac_drv
xdn vdd 0 vrefp vrefnn vcm high phi1e dn9 dn8 dn7 high high high high dn2 high high high
+ low low low low low low low
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne bnt5 bnt4 bnt3 bnt2 bnt1 bnt0 bnd sar_dac_drv
xarray topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe bpt5 bpt4 bpt3 bpt2 bpt1 bpt0 bpd
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne bnt5 bnt4 bnt3 bnt2 bnt1 bnt0 bnd 0 sar_cdac_array

* COMPARATOR
* INP on TOPN, as in the converter
xdut vddc 0 topn topp ck outp outn pd sar_comp
xlp vddc 0 outp lp sar_comp_bench_inv
xln vddc 0 outn ln sar_comp_bench_inv
cwp outp 0 2f
cwn outn 0 2f
.subckt sar_comp_bench_inv VDD VSS A Y
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends sar_comp_bench_inv

* NOISE COPY
* the block's own bias cell and core at the integrating operating point
vddn vddn 0 {vdd}
vcmn cmn 0 0.75
vin inpn cmn dc 0 ac 1
xbn vddn 0 0 vbpn vbnn sar_comp_bias
xcn vddn 0 inpn cmn 0 vbpn vbnn x1n x2n spn snn sar_comp_core
vsh sh 0 0.3
l3 spn sh 1
l4 snn sh 1

.control
set num_threads=1
* Decisions of 0.1 LSB come out wrong at ff_hot with RELTOL 1e-4 and right with 1e-5, because
* the integration gain before the latch is below one and the time-step error on the drains
* of the pair is of the order of the signal.
option reltol=1e-5
option bypass=1
option klu
save v(vddc) i(vddc_src) v(ck) v(pd) v(topp) v(topn) v(outp) v(outn)
+ v(xdut.sp) v(xdut.sn) v(xdut.evb) v(xdut.x1) v(xdut.x2) v(xdut.vbp) v(xdut.vbn)
let t_stop = tcheck + 10*tslot
tran 0.5n $&t_stop 0 1n
let vh = v(vddc)[0]/2

* LSB AT THE TOP PLATES
* group 5 of the P side, 16 LSB
let dtop = v(topp)-v(topn)
meas tran dtop_before find dtop at=708n
meas tran dtop_step find dtop at=750n
let lsb_top_mv = 1e3*(dtop_step-dtop_before)/16

* CURRENT
* A frame holds 27 decisions. The charge of one decision cycle, from just before a CK edge to
* just before the next, is taken 27 times and the current between decisions fills the rest
* of the 2 us frame.
meas tran q_cycle integ i(vddc_src) from=1040n to=1102.5n
meas tran i_idle avg i(vddc_src) from=1200n to=1290n
meas tran i_pd avg i(vddc_src) from=5n to=19n
let supply_ua = -1e6*(27*q_cycle + i_idle*(2u - 27*tck))/2u
let pd_ua = -1e6*i_pd

* DECISIONS OF 0.05 LSB
* at 1050 ns (-0.05 LSB) and 1112.5 ns (+0.05 LSB), each flipping the outputs
let vdo = v(outp)-v(outn)
meas tran t_dec_a trig v(ck) val=vh td=1040n rise=1 targ vdo val=0 td=1040n cross=1
meas tran t_dec_b trig v(ck) val=vh td=1102n rise=1 targ vdo val=0 td=1102n cross=1
let decision_ns = 1e9*max(t_dec_a, t_dec_b)

* INTEGRATION WINDOW
* of the decision at 1050 ns
let dsa = abs(v(xdut.sp)-v(xdut.sn))
let csa = (v(xdut.sp)+v(xdut.sn))/2
meas tran t_rel when v(xdut.evb)=vh fall=1 td=1045n
meas tran t_reg when dsa=0.01 rise=1 td=1051n
let t_int = t_reg-t_rel
let integration_ns = 1e9*t_int
let t_mid = t_rel + t_int/2
meas tran v_mid find csa at=t_mid
print lsb_top_mv supply_ua pd_ua decision_ns integration_ns v_mid

* LARGE-SIGNAL CHECK
* -512, +512, -256, +256, -128, +128, -4, +4, -0.1 and +0.1 LSB, each decided after a full
* reset. OUTP is read just before CK rises and again just before the next CK edge. A check
* counts as wrong unless OUTP started opposite to its answer, since a slow output would
* otherwise pass by leaving the latch where it was.
compose expect values 0 1 0 1 0 1 0 1 0 1
let decision_errors = 0
let k = 0
while k < 10
  let t_start = tcheck + 120n + k*tslot
  let o_start = -1
  meas tran o_start find v(outp) at=t_start
  let t_read = tcheck + 186n + k*tslot
  let o_read = -1
  meas tran o_read find v(outp) at=t_read
  let got = o_read gt vh
  let wrong = abs(got - expect[k])
  let held = (o_start gt vh) eq expect[k]
  let missing = (o_read lt -0.5) + (o_start lt -0.5)
  let decision_errors = decision_errors + ((wrong + held + missing) gt 0)
  let k = k + 1
end
print decision_errors

* NOISE
* The transient's save list would leave the noise plot empty, and KLU breaks .noise.
delete all
option sparse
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
