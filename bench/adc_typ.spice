* adc_typ: whole converter at the typical corner, slow full-scale sine

.include ../spice/fracsar_top.spice
.include adc_frame.spice

* TIMING
* Power enable and reset come in the first frame. One hold frame and five calibration
* frames follow, then the frames that are judged, from tjudge on.
.param tclk=62.5n tedge=0.2n
.param tframe={32*tclk}
.param tjudge=12.4u nframes=12
.param tstop={tjudge+nframes*tframe+0.2u}
.csparam tjudge={tjudge} tstop={tstop} tframe={tframe} nframes={nframes}

* INPUT
* One period over the judged frames, 0.995 of full scale so that the ideal codes stay
* inside 0..1023, with a sample near each end and near mid-scale. The 0.3 LSB offset keeps
* the mid-scale sample off the threshold at 511.5.
.param fin={1/(nframes*tframe)} amp=0.7463 vcm=0.75 offset={0.3*3/1024} tsample={tjudge+0.2u}
vinp_src inp_src 0 sin({vcm+offset/2} {amp} {fin} {tsample})
vinn_src inn_src 0 sin({vcm-offset/2} {-amp} {fin} {tsample})

* CONTROL
vpwr_src pwr_src 0 pwl(0 0 200n 0 {200n+tedge} {vdd})
vrst_src rst_src 0 pwl(0 0 300n 0 {300n+tedge} {vdd})
vtest_src test_src 0 0

.control
tran 2n $&tstop

* currents over whole judged frames, each as delivered by its source
let tfrom = tjudge
let tto = tjudge + nframes*tframe
meas tran vdd_current avg i(vdd_src) from=$&tfrom to=$&tto
meas tran vrefp_current avg i(vrefp_src) from=$&tfrom to=$&tto
meas tran vrefn_current avg i(vrefn_src) from=$&tfrom to=$&tto
meas tran vcm_current avg i(vcm_src) from=$&tfrom to=$&tto
let vdd_ua = -vdd_current*1e6
let vrefp_ua = -vrefp_current*1e6
let vrefn_ua = -vrefn_current*1e6
let vcm_ua = -vcm_current*1e6
print vdd_ua vrefp_ua vrefn_ua vcm_ua

* simulated time, for the cost per microsecond
print tstop

linearize $readback
set wr_singlescale
set wr_vecnames
wrdata adc_typ.dat $readback
.endc
