* sampler: THD of the held samples and sustained device stress of sar_sampler

* TIMING
* One frame in hold with the drivers on, then 64 conversions of 7 CLK cycles, 4 tracking
* and 3 holding. The hold is cut from the converter's 28 cycles to save time, and each
* sample is read 100 ns after PHI2 rises.
.param tframe=2u tper=437.5n tedge=0.2n
.param ttrack=250n tgap=1.5n tread=100n
* 7 cycles of 64 samples at 2.29 MS/s puts the tone at exactly 250 kHz
.param fin=250k amp=0.75 vcm=0.75
.csparam tframe={tframe} tper={tper} ttrack={ttrack} tgap={tgap} tread={tread} vdd_level={vdd}

* SUPPLIES AND REFERENCES
vdds vdds 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0
vrefp_src vrefp_src 0 1.5
rrefp vrefp_src vrefp 50
vrefn_src vrefn_src 0 0
rrefn vrefn_src vrefn 50
vcm_src vcm_src 0 {vcm}
rcm vcm_src vcm 50

* INPUT
vinp_src inp_src 0 sin({vcm} {amp} {fin} 0 0 0)
rinp inp_src inp 100
vinn_src inn_src 0 sin({vcm} {-amp} {fin} 0 0 0)
rinn inn_src inn 100

* CLOCKS
* PHI2 falls tgap before tracking starts. At its end PHI1E falls first, PHI1 tgap later,
* and PHI2 rises tgap after PHI1.
vphi1e_src phi1e_src 0 pulse(0 {vdd} {tframe+tgap} {tedge} {tedge} {ttrack-tedge} {tper})
rphi1e phi1e_src phi1e 100
vphi1_src phi1_src 0 pulse(0 {vdd} {tframe+tgap} {tedge} {tedge} {ttrack+tgap-tedge} {tper})
rphi1 phi1_src phi1 100
vphi2_src phi2_src 0 pulse({vdd} 0 {tframe} {tedge} {tedge} {ttrack+3*tgap-tedge} {tper})
rphi2 phi2_src phi2 100
vpd_src pd_src 0 0
rpd pd_src pd 100

* TRIAL 512
* P side: group 9 on VREFP, the rest and E on VREFN. N side: the complement, E on VREFP.
rdp9 dp9 vddd 1k
rdp8 dp8 vss 1k
rdp7 dp7 vss 1k
rdp6 dp6 vss 1k
rdp5 dp5 vss 1k
rdp4 dp4 vss 1k
rdp3 dp3 vss 1k
rdp2 dp2 vss 1k
rdp1 dp1 vss 1k
rdp0 dp0 vss 1k
rdpe dpe vss 1k
rdn9 dn9 vss 1k
rdn8 dn8 vddd 1k
rdn7 dn7 vddd 1k
rdn6 dn6 vddd 1k
rdn5 dn5 vddd 1k
rdn4 dn4 vddd 1k
rdn3 dn3 vddd 1k
rdn2 dn2 vddd 1k
rdn1 dn1 vddd 1k
rdn0 dn0 vddd 1k
rdne dne vddd 1k

* SAMPLERS, ARRAY AND DRIVERS
xsp vdds vss inp vcm topp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe phi1e phi1 pd sar_sampler
xsn vdds vss inn vcm topn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne phi1e phi1 pd sar_sampler
xarray topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne vss sar_cdac_array
xdrvp vddd vss vrefp vrefn phi2 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dpe
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe sar_dac_drv
xdrvn vddd vss vrefp vrefn phi2 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dne
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne sar_dac_drv

* SAVED NODES
* every terminal of every sampler device, ports and inner nets
.save i(vdds) v(vdds) v(vss) v(vcm) v(phi1e) v(phi1) v(pd)
.save v(inp) v(topp) v(bp9) v(bp8) v(bp7) v(bp6) v(bp5) v(bp4) v(bp3) v(bp2) v(bp1) v(bp0) v(bpe)
.save v(inn) v(topn) v(bn9) v(bn8) v(bn7) v(bn6) v(bn5) v(bn4) v(bn3) v(bn2) v(bn1) v(bn0) v(bne)
.save v(xsp.phi1e_inv) v(xsp.phi1_inv) v(xsp.pd_inv) v(xsp.pd_buf) v(xsp.top_enable) v(xsp.top_series) v(xsp.top_enable_n) v(xsp.top_gate)
.save v(xsp.track) v(xsp.track_series) v(xsp.hold) v(xsp.cap_top) v(xsp.boost) v(xsp.well)
.save v(xsp.pgate) v(xsp.mid)
.save v(xsn.phi1e_inv) v(xsn.phi1_inv) v(xsn.pd_inv) v(xsn.pd_buf) v(xsn.top_enable) v(xsn.top_series) v(xsn.top_enable_n) v(xsn.top_gate)
.save v(xsn.track) v(xsn.track_series) v(xsn.hold) v(xsn.cap_top) v(xsn.boost) v(xsn.well)
.save v(xsn.pgate) v(xsn.mid)

.control
set num_threads=1
tran 0.1n 30u 0 1n

* HELD SAMPLES
* read off a 0.1 ns grid, on which every read time falls exactly
let dtop = v(topp) - v(topn)
set tranplot = $curplot
linearize dtop
set gridplot = $curplot
setplot new
let held = vector(64)
let k = 0
while k < 64
  let row = floor((tframe + k*tper + ttrack + 3*tgap + tread)/0.1n + 0.5)
  let held[k] = {$gridplot}.dtop[$&row]
  let k = k + 1
end
set wr_vecnames
wrdata held.txt held
setplot $tranplot

* SUPPLY AND SWITCH TIMING
* Charge of both samplers over the last 8 conversions, scaled to 500 kS/s, plus their
* leakage over the rest of a 2 us frame.
let tlast = tframe + 56*tper
let tend = tframe + 64*tper
meas tran charge integ i(vdds) from=$&tlast to=$&tend
let tquiet = tframe + 63*tper + ttrack + 3*tgap + 120n
let tquiet_end = tquiet + 50n
meas tran leak avg i(vdds) from=$&tquiet to=$&tquiet_end
let supply_ua = 1e6*(-charge/8/2u - leak*(2u - tper)/2u)
print supply_ua
* top plates open at top_gate = VDD/2, bottom plates near boost = VIN + Vt
let tfrom = tframe + 20*tper + ttrack
let vhalf = vdd_level/2
meas tran ttop when v(xsp.top_gate)=$&vhalf fall=1 from=$&tfrom
let vbottom = v(xsp.boost) - v(inp) - 0.5
meas tran tbottom when vbottom=0 fall=1 from=$&tfrom
let top_lead_ns = 1e9*(tbottom - ttop)
print top_lead_ns

* FILES
set wr_singlescale
set numdgt=7
wrdata stress_nodes.txt v(vdds) v(vss) v(vcm) v(phi1e) v(phi1) v(pd)
+ v(inp) v(topp) v(bp9) v(bp8) v(bp7) v(bp6) v(bp5) v(bp4) v(bp3) v(bp2) v(bp1) v(bp0) v(bpe)
+ v(inn) v(topn) v(bn9) v(bn8) v(bn7) v(bn6) v(bn5) v(bn4) v(bn3) v(bn2) v(bn1) v(bn0) v(bne)
+ v(xsp.phi1e_inv) v(xsp.phi1_inv) v(xsp.pd_inv) v(xsp.pd_buf) v(xsp.top_enable) v(xsp.top_series) v(xsp.top_enable_n) v(xsp.top_gate)
+ v(xsp.track) v(xsp.track_series) v(xsp.hold) v(xsp.cap_top) v(xsp.boost) v(xsp.well)
+ v(xsp.pgate) v(xsp.mid)
+ v(xsn.phi1e_inv) v(xsn.phi1_inv) v(xsn.pd_inv) v(xsn.pd_buf) v(xsn.top_enable) v(xsn.top_series) v(xsn.top_enable_n) v(xsn.top_gate)
+ v(xsn.track) v(xsn.track_series) v(xsn.hold) v(xsn.cap_top) v(xsn.boost) v(xsn.well)
+ v(xsn.pgate) v(xsn.mid)
.endc
.end
