* ------------------------------------------------------------------------------
* uvov_clamp.spice  detector-matched diode clamp on a vref tap
* ------------------------------------------------------------------------------

.subckt uvov_clamp a vref vss

* ------------------------------------------------------------------------------
* VM tap
* ------------------------------------------------------------------------------
* vm = vref / 6 from 15 and 3 units, 27 kOhm, so 1 Iu of clamp current
* adds 27 mV. The tap's ratio is a count of equal units.
xrt1  vref t1   vss sky130_fd_pr__res_high_po w=1.41 l=45.76
xrt2  t1   t2   vss sky130_fd_pr__res_high_po w=1.41 l=45.76
xrt3  t2   t3   vss sky130_fd_pr__res_high_po w=1.41 l=45.76
xrt4  t3   t4   vss sky130_fd_pr__res_high_po w=1.41 l=45.76
xrt5  t4   t5   vss sky130_fd_pr__res_high_po w=1.41 l=45.76
xrt6  t5   t6   vss sky130_fd_pr__res_high_po w=1.41 l=45.76
xrt7  t6   t7   vss sky130_fd_pr__res_high_po w=1.41 l=45.76
xrt8  t7   t8   vss sky130_fd_pr__res_high_po w=1.41 l=45.76
xrt9  t8   t9   vss sky130_fd_pr__res_high_po w=1.41 l=45.76
xrt10 t9   t10  vss sky130_fd_pr__res_high_po w=1.41 l=45.76
xrt11 t10  t11  vss sky130_fd_pr__res_high_po w=1.41 l=45.76
xrt12 t11  t12  vss sky130_fd_pr__res_high_po w=1.41 l=45.76
xrt13 t12  t13  vss sky130_fd_pr__res_high_po w=1.41 l=45.76
xrt14 t13  t14  vss sky130_fd_pr__res_high_po w=1.41 l=45.76
xrt15 t14  vm   vss sky130_fd_pr__res_high_po w=1.41 l=45.76
xrb1  vm   b1   vss sky130_fd_pr__res_high_po w=1.41 l=45.76
xrb2  b1   b2   vss sky130_fd_pr__res_high_po w=1.41 l=45.76
xrb3  b2   vss  vss sky130_fd_pr__res_high_po w=1.41 l=45.76

* ------------------------------------------------------------------------------
* Clamp diode
* ------------------------------------------------------------------------------
* one detector unit at 1 Iu, the detector's trip density, 64 um2
xc a a vm vss sky130_fd_pr__nfet_05v0_nvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6

.ends uvov_clamp
