* ------------------------------------------------------------------------------
* uvov_detector.spice  single-transistor window detector and load
* ------------------------------------------------------------------------------
* M1 is four native units and M2 one more, switched in by hyst. The load and
* the L sink both mirror 4 Iu, so no net current enters l at the trip.

.subckt uvov_detector vdd vss a l out hyst nbias pbias

* ------------------------------------------------------------------------------
* Detector and hysteresis device
* ------------------------------------------------------------------------------
* unit W/L 4, weak inversion at 1 Iu
xm1a dn a l vss sky130_fd_pr__nfet_05v0_nvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm1b dn a l vss sky130_fd_pr__nfet_05v0_nvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm1c dn a l vss sky130_fd_pr__nfet_05v0_nvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm1d dn a l vss sky130_fd_pr__nfet_05v0_nvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
* 8.5/32 more width, n Vt ln(1.27) centres H_OV over corners
xm2  m2 a l vss sky130_fd_pr__nfet_05v0_nvt w=8.5 l=2 ad=2.47 as=2.47 pd=17.6 ps=17.6
xsw  dn hyst m2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

* ------------------------------------------------------------------------------
* Current-mode load
* ------------------------------------------------------------------------------
* cascode holds dn, so the swing is on the small node c
xmc  c ncas dn vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xld1 c pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xld2 c pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xld3 c pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xld4 c pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* two stacked diodes at 1 Iu, about 1.6 V
xcb  ncas pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xcd1 ncas ncas nc1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
xcd2 nc1 nc1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6

* ------------------------------------------------------------------------------
* L sink, 4 units
* ------------------------------------------------------------------------------
xk1 l nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xk2 l nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xk3 l nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xk4 l nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

* ------------------------------------------------------------------------------
* Gain stage
* ------------------------------------------------------------------------------
* long devices limit the crowbar current while c crosses slowly
xgp1 o1  c  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.6 ps=2.6
xgn1 o1  c  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.6 ps=2.6
xgp2 out o1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
xgn2 out o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw1 dn  vss 5f
cw2 c   vss 3f
cw3 o1  vss 2f
cw4 m2  vss 2f

.ends uvov_detector
