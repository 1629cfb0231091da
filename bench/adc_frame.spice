* SOLVER
* KLU and device bypass run the whole converter 40 % faster. KLU breaks .noise, which no
* whole-circuit deck runs.
* The truncation error's charge floor is RELTOL times CHGTOL. At RELTOL 1e-4 the default
* CHGTOL makes it ten times finer than at the default RELTOL, and the fF nodes then set the
* step. CHGTOL 1e-13 restores the usual floor and cuts the CPU time by 39 %, with the rows'
* figures unchanged. At 1e-12 the codes moved by up to 5 LSB.
.options klu bypass=1 chgtol=1e-13

* SUPPLIES AND REFERENCES
* from discharged nodes
vdd_src vdd_src 0 pwl(0 0 100n {vdd})
rvdd vdd_src vdd 0.5
vss vss 0 0
vrefp_src vrefp_src 0 pwl(0 0 100n 1.5)
rrefp vrefp_src vrefp 50
vrefn_src vrefn_src 0 0
rrefn vrefn_src vrefn 50
vcm_src vcm_src 0 pwl(0 0 100n 0.75)
rcm vcm_src vcm 50

* INPUT
* The deck drives inp_src and inn_src.
rinp inp_src inp 100
rinn inn_src inn 100
cinp inp vss 2p
cinn inn vss 2p

* CONTROL
* The deck drives pwr_src, rst_src and test_src.
vclk_src clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 31.05n 62.5n)
rclk clk_src clk 50
rpwr pwr_src pwr_en 1k
rrst rst_src rst_n 1k
rtest test_src test 1k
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

* READ-BACK
* The deck writes $readback after its analysis, on a linear grid.
.control
set num_threads=1
set readback = ( v(xdut.phi1) v(xdut.phi1e) v(xdut.test_mode) v(inp_src) v(inn_src) v(valid)
+ v(raw9) v(raw8) v(raw7) v(raw6) v(raw5) v(raw4) v(raw3) v(raw2) v(raw1) v(raw0)
+ v(k4) v(k3) v(k2) v(k1) v(k0) v(corr13) v(corr12) v(corr11) v(corr10) v(corr9) v(corr8) v(corr7)
+ v(corr6) v(corr5) v(corr4) v(corr3) v(corr2) v(corr1) v(corr0)
+ v(xdut.tp5) v(xdut.tp4) v(xdut.tp3) v(xdut.tp2) v(xdut.tp1) v(xdut.tp0)
+ v(xdut.tn5) v(xdut.tn4) v(xdut.tn3) v(xdut.tn2) v(xdut.tn1) v(xdut.tn0) )
save $readback i(vdd_src) i(vrefp_src) i(vrefn_src) i(vcm_src)
.endc
