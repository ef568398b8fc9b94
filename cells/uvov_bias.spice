* ------------------------------------------------------------------------------
* uvov_bias.spice  weak-inversion beta multiplier with start-up
* ------------------------------------------------------------------------------
* The core runs at 1 uA a branch, I = n Vt ln(8) / R, PTAT over R. nbias and
* pbias are the gates of the unit NMOS and PMOS mirrors (1 uA each).

.subckt uvov_bias vdd vss nbias pbias bias_ok

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
* unit NMOS, W/L 5 at 1 uA; 80 um2, since each mV between the unit and
* the ratio-8 group moves every current 1.2%
xn1  nbias nbias vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
* ratio 8 as repeated units
xn2a pbias nbias nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xn2b pbias nbias nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xn2c pbias nbias nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xn2d pbias nbias nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xn2e pbias nbias nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xn2f pbias nbias nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xn2g pbias nbias nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xn2h pbias nbias nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
* degeneration, 82 kOhm for 1 uA at tt
xr1  nsrc vss vss sky130_fd_pr__res_high_po w=1.41 l=356
* PMOS mirror, W/L 1; 256 um2 keeps its ratio within 1.6%, which the
* core current follows at a third of that
xp1  nbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=16 ad=4.64 as=4.64 pd=32.6 ps=32.6
xp2  pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=16 ad=4.64 as=4.64 pd=32.6 ps=32.6

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* Four long PMOS pull kick high while the core is off (0.39 uA at 3.3 V).
xpk1 k1   vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpk2 k2   vss k1  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpk3 k3   vss k2  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpk4 kick vss k3  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
* running core outpulls the pull-up, so kick sits near 0 V
xnk  kick nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
* kick pulls pbias down, so the mirror feeds nbias
xns  pbias kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ------------------------------------------------------------------------------
* Bias good
* ------------------------------------------------------------------------------
* 1 uA PMOS mirror against a 0.25 uA NMOS sink: sense is high once running
xpo  sense pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xno  sense kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnq  sense nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.6 ps=20.6
* two inverters square it up
xpi1 okb  sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xni1 okb  sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpi2 bias_ok okb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xni2 bias_ok okb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ------------------------------------------------------------------------------
* Gate decoupling
* ------------------------------------------------------------------------------
* A 10 ns rail step would couple into the mirror gates and move every
* current for microseconds; the caps hold each gate to its own source.
xcp pbias vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcn nbias vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw1 nbias vss 5f
cw2 pbias vss 5f
cw3 kick  vss 2f
cw4 sense vss 2f

.ends uvov_bias
