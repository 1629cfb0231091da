* adc_typ: whole converter at the typical corner, slow full-scale sine

.include ../spice/fracsar_top.spice

* TIMING
* Power enable and reset come in the first frame; one hold frame follows, then
* the frames that are judged. tjudge starts at a frame boundary well after that.
.param tclk=62.5n tedge=0.2n
.param tframe={32*tclk}
.param tjudge=3.5u nframes=32
.param tstop={tjudge+(nframes+1)*tframe}
.param fin={1/(nframes*tframe)} amp=0.7463 vcm=0.75
.csparam tjudge={tjudge} tstop={tstop} tframe={tframe} nframes={nframes} vdd_level={vdd}

* SUPPLIES AND REFERENCES
vdd_src vdd_src 0 pwl(0 0 100n {vdd})
rvdd vdd_src vdd 0.5
vss vss 0 0
vrefp_src vrefp_src 0 pwl(0 0 100n 1.5)
rrefp vrefp_src vrefp 50
vrefn_src vrefn_src 0 0
rrefn vrefn_src vrefn 50
vcm_src vcm_src 0 pwl(0 0 100n {vcm})
rcm vcm_src vcm 50

* INPUT
* Amplitude 0.995 of full scale keeps the ideal codes inside 0..1023.
vinp_src inp_src 0 sin({vcm} {amp} {fin} {tjudge})
rinp inp_src inp 100
vinn_src inn_src 0 sin({vcm} {-amp} {fin} {tjudge})
rinn inn_src inn 100
cinp inp vss 2p
cinn inn vss 2p

* CONTROL
vclk_src clk_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_src clk 50
vpwr_src pwr_src 0 pwl(0 0 200n 0 {200n+tedge} {vdd})
rpwr pwr_src pwr_en 1k
vrst_src rst_src 0 pwl(0 0 300n 0 {300n+tedge} {vdd})
rrst rst_src rst_n 1k
vtest test 0 0
vlut1 lut_sel1 0 {vdd}
vlut0 lut_sel0 0 0

* CONVERTER
xdut vdd vss vrefp vrefn vcm inp inn clk rst_n pwr_en test lut_sel1 lut_sel0
+ raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 k4 k3 k2 k1 k0
+ corr13 corr12 corr11 corr10 corr9 corr8 corr7 corr6 corr5 corr4 corr3 corr2 corr1 corr0 valid
+ fracsar_top

* OUTPUT LOADS
cl_valid valid vss 5f
cl_raw9 raw9 vss 5f
cl_raw0 raw0 vss 5f

.control
set num_threads=1
save v(valid) v(raw9) v(raw8) v(raw7) v(raw6) v(raw5) v(raw4) v(raw3) v(raw2) v(raw1) v(raw0)
+ v(k4) v(k3) v(k2) v(k1) v(k0) v(corr13) v(corr12) v(corr11) v(corr10) v(corr9) v(corr8) v(corr7)
+ v(corr6) v(corr5) v(corr4) v(corr3) v(corr2) v(corr1) v(corr0) v(xdut.phi1) v(inp_src) v(inn_src)
+ i(vdd_src) i(vrefp_src) i(vrefn_src) i(vcm_src)
tran 2n $&tstop

* supply current over whole judged frames
let tfrom = tjudge
let tto = tjudge + nframes*tframe
meas tran vdd_current avg i(vdd_src) from=$&tfrom to=$&tto
meas tran vrefp_current avg i(vrefp_src) from=$&tfrom to=$&tto
meas tran vcm_current avg i(vcm_src) from=$&tfrom to=$&tto
let vdd_ua = -vdd_current*1e6
let vref_ua = -vrefp_current*1e6
let vcm_ua = -vcm_current*1e6
let supply_ua = vdd_ua + vref_ua + vcm_ua
print vdd_ua vref_ua vcm_ua supply_ua

* sampled input and results for the post script
linearize v(xdut.phi1) v(inp_src) v(inn_src) v(valid)
+ v(raw9) v(raw8) v(raw7) v(raw6) v(raw5) v(raw4) v(raw3) v(raw2) v(raw1) v(raw0)
+ v(k4) v(k3) v(k2) v(k1) v(k0) v(corr13) v(corr12) v(corr11) v(corr10) v(corr9) v(corr8) v(corr7)
+ v(corr6) v(corr5) v(corr4) v(corr3) v(corr2) v(corr1) v(corr0)
set wr_singlescale
set wr_vecnames
wrdata adc_typ.dat v(xdut.phi1) v(inp_src) v(inn_src) v(valid)
+ v(raw9) v(raw8) v(raw7) v(raw6) v(raw5) v(raw4) v(raw3) v(raw2) v(raw1) v(raw0)
+ v(k4) v(k3) v(k2) v(k1) v(k0) v(corr13) v(corr12) v(corr11) v(corr10) v(corr9) v(corr8) v(corr7)
+ v(corr6) v(corr5) v(corr4) v(corr3) v(corr2) v(corr1) v(corr0)
.endc
