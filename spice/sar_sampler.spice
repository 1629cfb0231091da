* sar_sampler

.subckt sar_sampler VDD VSS VIN VCM TOP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BE PHI1E PHI1 PD

* INPUT INVERTERS
xphi1e_n phi1e_inv PHI1E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, one NOR input
xphi1e_p phi1e_inv PHI1E VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
xphi1_n phi1_inv PHI1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xphi1_p phi1_inv PHI1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; its slow fall keeps the bottom plates last to open
xpd_n pd_inv PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static
xpd_p pd_inv PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; static
xpdb_n pd_buf pd_inv VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; holds pd_buf on VSS against the stacked gates under track and top_enable
xpdb_p pd_buf pd_inv VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; static

* TOP-PLATE GATE
* top_gate = PHI1E and not PD. The top plates pull the switch channel by up to 0.7 V as
* tracking starts, so the last inverter has a strong pull-up to keep the gate on VDD.
xte_n1 top_enable phi1e_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives one inverter
xte_n2 top_enable pd_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives one inverter
xte_p1 top_series phi1e_inv VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; three times the NMOS, stacked
xte_p2 top_enable pd_buf top_series VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; three times the NMOS, stacked
xtn_n top_enable_n top_enable VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 34 um of xtg gates
xtn_p top_enable_n top_enable VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 34 um of xtg gates
xtg_n top_gate top_enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; opens the top plates in 0.1 ns
xtg_p top_gate top_enable_n VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=36.32 ps=45.4 ; holds the gate within 0.4 mV of VDD as the top plates recover from the tracking kick

* TRACK AND HOLD PHASES
* track = PHI1 and not PD, hold is its complement. The gates they drive sit on nets that
* swing by VIN as the switches close, so both are driven hard.
xtr_n1 track phi1_inv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 20 fF load
xtr_n2 track pd_buf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 20 fF load
xtr_p1 track_series phi1_inv VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; holds track on VDD against the well and boost edges
xtr_p2 track pd_buf track_series VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; holds track on VDD against the well and boost edges
xhold_n hold track VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 44 um of gates
xhold_p hold track VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 44 um of gates

* TOP-PLATE SWITCH
xtop TOP top_gate VCM VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=36.32 ps=45.4 ; standard Vt, so a top plate near VSS leaks little while held; 32 um for 1 k at ss_cold

* BOOTSTRAP
* The bottom plate of the bootstrap capacitor doubles as the isolated p-well of every
* boosted NMOS, so the well follows VIN while tracking and sits on VSS while holding.
xboot cap_top well sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, about ten times the gate load, boost = VIN + 0.92 VDD
xrefresh cap_top boost VDD cap_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; recharges xboot well within the hold
xlift boost pgate cap_top cap_top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts boost within 2 ns, before the floating plates drift
xfollow well boost VIN well sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; carries the well and xboot to VIN
xclear well hold VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; well on VSS before PHI2 drives the plates, and held there as they step
* The well floats from hold falling until xfollow conducts, and boost charging from
* cap_top dragged it below VSS. xprime ties it to VIN from the first moment of tracking.
xprime well track VIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; ties the well to VIN while boost charges
xtie pgate boost well well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, keeps xlift on
xstart pgate track well VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, turns xlift on
xpark pgate track VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds xlift off

* GATE DISCHARGE
* mid is held at VDD while tracking, so the cascode never sees more than boost - VDD
xcascode boost VDD mid well sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=2.61 as=1.74 pd=19.74 ps=13.16 ; with xdischarge, holds boost on VSS as the plates swing
xdischarge mid hold VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; as xcascode
xhold_mid mid hold VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=26.32 ps=35.09 ; holds mid within 0.3 mV of VDD as the well rises under xcascode

* BOTTOM-PLATE SWITCHES
* W/L is 0.2 per unit of plate capacitance, counting the routing of the drawn array (1.5
* units per unit for groups 9 to 5, then 2.5, 3.8, 6.5, 11.7 and 9.4 for groups 4 to 0 and
* E). A plate that lags boost as tracking starts sees boost - plate above VDD, and with
* widths scaled by the units alone groups 2 to 0 lagged for over 1 ns.
xs9 B9 boost VIN well sky130_fd_pr__nfet_01v8 w=22.8 l=0.15 nf=6 ad=3.306 as=4.408 pd=24.54 ps=32.72 ; 758 units
xs8 B8 boost VIN well sky130_fd_pr__nfet_01v8 w=11.6 l=0.15 nf=4 ad=1.682 as=2.523 pd=12.76 ps=19.14 ; 384 units
xs7 B7 boost VIN well sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; 196 units
xs6 B6 boost VIN well sky130_fd_pr__nfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78 ; 102 units plus 4 % for narrow width
xs5 B5 boost VIN well sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 ; 54 units plus 5 %
xs4 B4 boost VIN well sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; 40 units plus 4 %
xs3 B3 boost VIN well sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 ; 30 units plus 4 %
xs2 B2 boost VIN well sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; 26 units plus 3 %
xs1 B1 boost VIN well sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.2088 as=0.2088 pd=2.02 ps=2.02 ; 23 units plus 3 %
xs0 B0 boost VIN well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 9.4 units need 0.28 um
xse BE boost VIN well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xs0

* WELL JUNCTIONS
* Both junctions stay reverse biased, so they are modelled as their capacitance at mid bias,
* written anode first.
* The library's well diodes carry a series resistance of picoohms at these areas, and the
* transient stalls on it at the clock edges.
cj_well well VDD 100f ; isolated p-well, 32 um x 9 um, to its deep n-well on VDD
cj_nwell VSS cap_top 11f ; n-well of xrefresh and xlift, 6 um x 8 um, to the substrate

* WIRING
cw_boost boost VSS 10f
cw_cap_top cap_top VSS 3f
cw_well well VSS 22f ; met3 bottom plate of xboot over the substrate, and the well strap
cw_vin VIN VSS 12f
cw_mid mid VSS 1f
cw_pgate pgate VSS 2f
cw_track track VSS 3f
cw_hold hold VSS 3f
cw_top_enable top_enable VSS 1f
cw_top_gate top_gate VSS 3f
.ends sar_sampler
