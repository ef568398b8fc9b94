* ------------------------------------------------------------------------------
* uvov_bias.spice  cascoded weak-inversion beta multiplier with start-up
* ------------------------------------------------------------------------------
* The core runs at 1 uA a branch, I = n Vt ln(8) / R, PTAT over R. nbias and
* pbias are the gates of the unit NMOS and PMOS mirrors (1 uA each), ncas and
* pcas the gates of their cascodes. Every mirror drain on nbias or pbias sits
* under a cascode, so a rail step reaches the two gates only through the
* cascodes' sources, which do not move.

.subckt uvov_bias vdd vss nbias pbias ncas pcas bias_ok

* ------------------------------------------------------------------------------
* Core, NMOS side
* ------------------------------------------------------------------------------
* unit NMOS, W/L 5 at 1 uA; 80 um2, since each mV between the unit and
* the ratio-8 group moves every current 1.2%
xn1  n1d   nbias vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8  as=5.8  pd=40.6 ps=40.6
xn1c nbias ncas  n1d   vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9  as=2.9  pd=20.6 ps=20.6
* ratio 8 as repeated units
xn2a n2d   nbias nsrc  vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8  as=5.8  pd=40.6 ps=40.6
xn2b n2d   nbias nsrc  vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8  as=5.8  pd=40.6 ps=40.6
xn2c n2d   nbias nsrc  vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8  as=5.8  pd=40.6 ps=40.6
xn2d n2d   nbias nsrc  vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8  as=5.8  pd=40.6 ps=40.6
xn2e n2d   nbias nsrc  vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8  as=5.8  pd=40.6 ps=40.6
xn2f n2d   nbias nsrc  vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8  as=5.8  pd=40.6 ps=40.6
xn2g n2d   nbias nsrc  vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8  as=5.8  pd=40.6 ps=40.6
xn2h n2d   nbias nsrc  vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8  as=5.8  pd=40.6 ps=40.6
* Two cascodes share the drop to pbias. One alone sat at 4 V with a 5.5 V
* rail, and its impact-ionisation current lifted every current 5%. L 4
* cuts that current by a further factor of four. The upper one is native,
* so that on pcas it still leaves the lower one 0.3 V at a 2.86 V rail at
* ff_hot, where a thick-oxide device starved it and moved the UV trip 1%.
xn2k n2u   ncas  n2d   vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
xn2u pbias pcas  n2u   vss sky130_fd_pr__nfet_05v0_nvt  w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
* degeneration, 82 kOhm for 1 uA at tt
xr1  nsrc  vss   vss sky130_fd_pr__res_high_po w=1.41 l=356

* ------------------------------------------------------------------------------
* Core, PMOS side
* ------------------------------------------------------------------------------
* PMOS mirror, W/L 1; 256 um2 keeps its ratio within 1.6%, which the
* core current follows at a third of that
xp1  p1d   pbias vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=16 ad=4.64 as=4.64 pd=32.6 ps=32.6
xp1c nbias pcas  p1d   vdd sky130_fd_pr__pfet_g5v0d10v5 w=4  l=1  ad=1.16 as=1.16 pd=8.6  ps=8.6
xp2  p2d   pbias vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=16 ad=4.64 as=4.64 pd=32.6 ps=32.6
xp2c pbias pcas  p2d   vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1  ad=2.9  as=2.9  pd=20.6 ps=20.6

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* W/L 0.25 and 0.125 diodes at 1 uA leave 0.23 V on the NMOS mirrors and
* 0.44 V on the PMOS mirrors (ss_cold) under their cascodes. The ratio-8
* group has only 0.16 V above its resistor, 0.08 V at ss_cold, which is
* about four thermal voltages.
xqp  q1    pbias vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=16 ad=4.64 as=4.64 pd=32.6 ps=32.6
xqpc ncas  pcas  q1    vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1  ad=2.9  as=2.9  pd=20.6 ps=20.6
xqnd ncas  ncas  vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=1  l=4  ad=0.29 as=0.29 pd=2.6  ps=2.6
xqn  q2    nbias vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4  ad=5.8  as=5.8  pd=40.6 ps=40.6
xqnc pcas  ncas  q2    vss sky130_fd_pr__nfet_g5v0d10v5 w=2  l=1  ad=0.58 as=0.58 pd=4.6  ps=4.6
xqpd pcas  pcas  vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=2  l=16 ad=0.58 as=0.58 pd=4.6  ps=4.6

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* Four long PMOS pull kick high while the core is off (0.39 uA at 3.3 V).
xpk1 k1    vss   vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpk2 k2    vss   k1    vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpk3 k3    vss   k2    vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpk4 kick  vss   k3    vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
* Running core outpulls the pull-up 10 to 1, so kick sits near 0 V. The
* device is long, like the units, so charge left on nbias by a short
* rail-off (0.43 V against 0.68 V at ff, 125 C) no longer holds kick low.
xnk  kick  nbias vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2  ad=11.6 as=11.6 pd=80.6 ps=80.6
* kick pulls pbias and pcas down and ncas up, so every branch starts at once
xns  pbias kick  vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=1  l=1  ad=0.29 as=0.29 pd=2.6 ps=2.6
xnsc pcas  kick  vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=1  l=1  ad=0.29 as=0.29 pd=2.6 ps=2.6
xnsn vdd   kick  ncas  vss sky130_fd_pr__nfet_g5v0d10v5 w=1  l=1  ad=0.29 as=0.29 pd=2.6 ps=2.6

* ------------------------------------------------------------------------------
* Bias good
* ------------------------------------------------------------------------------
* 1 uA PMOS mirror against a 0.25 uA NMOS sink: sense is high once
* running, and kick holds it low while it acts
xpo  so    pbias vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=4  l=4  ad=1.16 as=1.16 pd=8.6  ps=8.6
xpoc sense pcas  so    vdd sky130_fd_pr__pfet_g5v0d10v5 w=4  l=1  ad=1.16 as=1.16 pd=8.6  ps=8.6
xno  sense kick  vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnq  sq    nbias vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8  ad=2.9  as=2.9  pd=20.6 ps=20.6
xnqc sense ncas  sq    vss sky130_fd_pr__nfet_g5v0d10v5 w=2  l=1  ad=0.58 as=0.58 pd=4.6  ps=4.6
* two inverters square it up
xpi1 okb   sense vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=1  l=1  ad=0.29 as=0.29 pd=2.6 ps=2.6
xni1 okb   sense vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=1  l=1  ad=0.29 as=0.29 pd=2.6 ps=2.6
xpi2 bias_ok okb vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xni2 bias_ok okb vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ------------------------------------------------------------------------------
* Gate decoupling
* ------------------------------------------------------------------------------
* Each gate is held to its own source, so what little charge the cascodes
* pass moves it by a fraction of a millivolt.
xcp  pbias vdd sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
xcn  nbias vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xccp pcas  vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xccn ncas  vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw1 nbias vss 5f
cw2 pbias vss 5f
cw3 kick  vss 2f
cw4 sense vss 2f
cw5 ncas  vss 5f
cw6 pcas  vss 5f

.ends uvov_bias
