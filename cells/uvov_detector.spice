* ------------------------------------------------------------------------------
* uvov_detector.spice  single-transistor window detector and load
* ------------------------------------------------------------------------------
* M1 is four native units and M2 a narrower fifth, switched in by hyst. The
* detector's own current is mirrored into a sink at l, so l carries no net
* current whichever state the detector is in. A full copy against 4 Iu
* sets the trip at 4 Iu, the clamp's density.

.subckt uvov_detector vdd vss a l out hyst hyst_n nbias pbias ncas pcas dcas

* ------------------------------------------------------------------------------
* Detector and hysteresis device
* ------------------------------------------------------------------------------
* unit W/L 4, weak inversion at 1 Iu, 64 um2 to match the clamp
xm1a dn a l vss sky130_fd_pr__nfet_05v0_nvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
xm1b dn a l vss sky130_fd_pr__nfet_05v0_nvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
xm1c dn a l vss sky130_fd_pr__nfet_05v0_nvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
xm1d dn a l vss sky130_fd_pr__nfet_05v0_nvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
* 10.5/64 more width, n Vt ln(1.16), centres H_OV over corners at kL 0.061,
* where each mV at the detector is 16 mV of rail
xm2  m2 a l vss sky130_fd_pr__nfet_05v0_nvt w=10.5 l=4 ad=3.05 as=3.05 pd=22.1 ps=22.1
xsw  dn hyst m2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
* Half-width dummy on hyst_n. xsw kicks its channel charge and overlap into
* dn at each flag edge, which reaches c through the load faster than the
* hysteresis and flipped the flag back several times a crossing. The dummy
* takes the same charge back. Its drain dx is left open rather than tied to
* dn, because the extraction gives a device with both ends on one net the
* whole net's junction area a second time. It is drawn as two fingers about
* dx, so dn holds both outer strips.
xswd dx hyst_n dn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.15 as=0.29 pd=1.3 ps=2.58

* ------------------------------------------------------------------------------
* Current-mode load
* ------------------------------------------------------------------------------
* cascode holds dn, so the drain's capacitance does not slow the mirror
xmc  dp dcas dn vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* 40 Iu: stays in triode up to the clamp onset, since a limit that acts
* drops the cascode out of saturation and dn couples into a
xlim pl lg    vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=4 ad=46.4 as=46.4 pd=320.6 ps=320.6
* The limit's gate is a local diode, not pbias, since pl moves with the
* detector's current and the limit's large gate would carry that to pbias.
xlgp lg lg    vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xlgc lg ncas  lgs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xlgn lgs nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xpd  dm dp pl vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
* wide cascode on pcas holds dm, and so the diode's drain, a fixed drop
* below the rail, as xpkc does for the L-sink copy
xpdc dp pcas dm vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
* Full copy against 4 Iu: c rises once the detector passes 4 Iu. It keeps
* the diode's length, so the ratio holds. Twice the half copy's current
* slews c twice as fast, which the drawn core's wiring on c needs.
xpc  c  dp pl vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xnr  cr cg    vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
* c swings the rail, so its cascode is narrow to keep the charge off ncas
xnrc c  ncas  cr  vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
* The reference's gate is a local diode fed from pbias, since xnr leaves
* saturation whenever c falls and its channel charge would land on nbias.
xcgd cg  cg    vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xcgc cg  pcas  cgp vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xcgp cgp pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=16 ad=4.64 as=4.64 pd=32.6 ps=32.6

* Native followers on pcas catch c and dp about 1 V below their working
* levels, so c climbs about 1 V rather than the rail to the gain stage's
* threshold, and dp does not collapse behind a trial far above the edge.
* Both are off at the working levels.
xck  vdd pcas c  vss sky130_fd_pr__nfet_05v0_nvt w=2.4 l=4 ad=0.70 as=0.70 pd=5.4 ps=5.4
xdk  vdd pcas dp vss sky130_fd_pr__nfet_05v0_nvt w=2.4 l=4 ad=0.70 as=0.70 pd=5.4 ps=5.4

* ------------------------------------------------------------------------------
* L sink
* ------------------------------------------------------------------------------
* Full copy into an NMOS mirror returns about 0.94 of the detector's current.
* A ratio above one latches the detector on through the 28 kOhm at l, and
* each 1% of ratio moves the OV trip about 25 mV at kL 0.061, so the mirror
* is sized for about 2% sigma and its shortfall kept larger than the
* mismatch.
* The copy's drain followed the rail before it had a cascode, and the
* ratio rose from 0.950 to 0.994 between 3.4 and 5.5 V.
xpk  km dp pl vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpkc kd pcas km vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
xnd  kd kd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
xns  l  kd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=38.4 l=4 ad=11.1 as=11.1 pd=77.4 ps=77.4

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* two stacked diodes at 1 Iu, about 1.6 V
xcb  cb   pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xcbc dcas pcas  cb  vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xcd1 dcas dcas nc1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
xcd2 nc1 nc1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6

* ------------------------------------------------------------------------------
* Gain stage
* ------------------------------------------------------------------------------
* Both timed flag edges are the detector turning off, c falling from near
* the rail. A strong PMOS over a weak NMOS sets the threshold about 1 V
* below the rail, so c has half the swing to slew.
xgp  out c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xgn  out c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4

.ends uvov_detector
