* ------------------------------------------------------------------------------
* uvov_follower.spice  native source follower with PTAT drain limit
* ------------------------------------------------------------------------------
* The sink runs 8 Iu and the drain limit 9 Iu, so the clamp takes 1 Iu once
* it holds a.

.subckt uvov_follower vdd vss u a nbias pbias

* ------------------------------------------------------------------------------
* Follower
* ------------------------------------------------------------------------------
* W/L 0.6 at 8 Iu, above its ZTC point, keeps S within 5% over corners
xf   fd u a vss sky130_fd_pr__nfet_05v0_nvt w=2.4 l=4 ad=0.70 as=0.70 pd=5.4 ps=5.4

* ------------------------------------------------------------------------------
* PTAT sink, 8 units
* ------------------------------------------------------------------------------
xs1 a nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xs2 a nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xs3 a nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xs4 a nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xs5 a nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xs6 a nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xs7 a nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xs8 a nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

* ------------------------------------------------------------------------------
* PTAT drain limit, 9 units
* ------------------------------------------------------------------------------
xl1 fd pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xl2 fd pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xl3 fd pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xl4 fd pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xl5 fd pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xl6 fd pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xl7 fd pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xl8 fd pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xl9 fd pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6

* ------------------------------------------------------------------------------
* A capacitor
* ------------------------------------------------------------------------------
* The clamp holds a through about 40 kOhm, so the detector's drain would
* couple into it; 1 pF keeps that below a few mV.
xca a vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw1 a  vss 10f
cw2 fd vss 5f

.ends uvov_follower
