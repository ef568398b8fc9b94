* ------------------------------------------------------------------------------
* uvov_follower.spice  native source follower with PTAT drain limit
* ------------------------------------------------------------------------------
* The sink runs 8 Iu and the drain limit 9 Iu, so the clamp takes 1 Iu once
* it holds a. Both come from one row of NMOS units on nbias; the limit
* reaches the drain through a PMOS mirror, so the clamp current is set by
* the 8 to 9 ratio of neighbouring units rather than by two mirror types.
* Both groups sit under cascodes, but the cascodes run at unequal
* densities, so the unit drains differ (0.149 against 0.125 V at ss_cold)
* and the clamp current comes out about 15% short there.

.subckt uvov_follower vdd vss u a nbias pbias ncas dcas

* ------------------------------------------------------------------------------
* Follower
* ------------------------------------------------------------------------------
* W/L 0.6 at 8 Iu, above its ZTC point, keeps S within 6% over corners
xf   fs u a vss sky130_fd_pr__nfet_05v0_nvt w=2.4 l=4 ad=0.70 as=0.70 pd=5.4 ps=5.4
* A drain on the rail moved the trip 1.1 codes between a 3.4 and a 5.5 V
* rail through the follower's DIBL. The native cascode on dcas holds the
* drain near 1.4 V at any rail.
xfc  fd dcas fs vss sky130_fd_pr__nfet_05v0_nvt w=10 l=2 ad=2.90 as=2.90 pd=20.6 ps=20.6

* ------------------------------------------------------------------------------
* PTAT sink, 8 units
* ------------------------------------------------------------------------------
* unit W/L 5 as the bias reference, 80 um2 for 0.9 mV sigma
xs1 sd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xs2 sd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xs3 sd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xs4 sd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xs5 sd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xs6 sd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xs7 sd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xs8 sd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
* cascode keeps a's swing off the nbias gates
xsc a  ncas  sd  vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

* ------------------------------------------------------------------------------
* PTAT drain limit, 9 units through a PMOS mirror
* ------------------------------------------------------------------------------
xr1 rd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xr2 rd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xr3 rd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xr4 rd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xr5 rd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xr6 rd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xr7 rd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xr8 rd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xr9 rd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
* pref moves with the rail, so it too sits above a cascode
xrc pref ncas rd vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
* 400 um2 each keeps the 1:1 mirror within 0.5%
xpr pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xpl fd   pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* ------------------------------------------------------------------------------
* A capacitor
* ------------------------------------------------------------------------------
* The clamp holds a through about 40 kOhm, so the detector's drain would
* couple into it; 1 pF keeps that below a few mV.
xca a vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4


.ends uvov_follower
