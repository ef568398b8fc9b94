* ------------------------------------------------------------------------------
* uvov_flag.spice  Schmitt inverter, hysteresis gate and fault flag
* ------------------------------------------------------------------------------
* Below about 2.5 V the rail-level inputs can sit anywhere up to the rail,
* which is enough to turn on the fault gate's NMOS stack. A rail sense is
* therefore placed in that stack. Its trip is vccd + |Vtp|, so it stays
* between 2.4 and 2.8 V only while vccd moves with the process corner as in
* the corner set (1.62 V at ss, 1.98 V at ff).

.subckt uvov_flag vdd vss vccd out hold ready in_window hyst hyst_n det fault bias_ok

* ------------------------------------------------------------------------------
* Schmitt inverter
* ------------------------------------------------------------------------------
* L = 4 holds the current to 9 uA while out sits between the trips
xsp1    schmitt_p out       vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58
xsp2    in_window out       schmitt_p vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58
* falling trip near 0.4 of the rail
xspf    schmitt_p in_window vss       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.8  l=5   ad=0.232 as=0.232 pd=2.18  ps=2.18
* half the PMOS width for a trip near mid-rail
xsn1    schmitt_n out       vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58
xsn2    in_window out       schmitt_n vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58
* rising trip near 0.56 of the rail, for 13 to 17% hysteresis
xsnf    schmitt_n in_window vdd       vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5   ad=0.122 as=0.122 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Hysteresis gate
* ------------------------------------------------------------------------------
* NOR into one inverter, series PMOS at twice the NMOS width
xhp1    hyst_m    in_window vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xhp2    hyst_b    hold      hyst_m    vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xhn1    hyst_b    in_window vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xhn2    hyst_b    hold      vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
* 2/4 um, 0.47 ns into 50 fF at ss, -40 C, 2.9 V (inverter delay table)
xhyn    hyst      hyst_b    vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xhyp    hyst      hyst_b    vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58
xhynn   hyst_n    hyst      vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xhynp   hyst_n    hyst      vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Detector state to vccd
* ------------------------------------------------------------------------------
* unit inverters into a 5 fF bridge input
xdbn    det_n     in_window vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xdbp    det_n     in_window vccd      vccd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xdn     det       det_n     vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xdp     det       det_n     vccd      vccd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Rail sense
* ------------------------------------------------------------------------------
* gate on vccd, trip 2.58 to 2.64 V; a 20 um device moves it only 65 mV
xrsp    sense     vccd      vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
* 4 x L = 20 sink, 130 to 270 nA, the only idle rail current of the block
xrsn1   sense     vccd      sink_1    vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42
xrsn2   sink_1    vccd      sink_2    vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42
xrsn3   sink_2    vccd      sink_3    vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42
xrsn4   sink_3    vccd      vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Fault gate
* ------------------------------------------------------------------------------
* NAND on vccd, in_window last in and next to the output; 1 um pull-ups,
* since any one of them holds good_n against an open stack
xfp1    good_n    in_window vccd      vccd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xfp2    good_n    bias_ok   vccd      vccd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xfp3    good_n    ready     vccd      vccd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xfp4    good_n    sense     vccd      vccd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
* 2 um each, so the four in series pull down like a 0.5 um device
xfn1    good_n    in_window fault_1   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xfn2    fault_1   bias_ok   fault_2   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xfn3    fault_2   ready     fault_3   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xfn4    fault_3   sense     vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
* unit inverter, then 2/4 um into 50 fF
xgn     good      good_n    vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xgp     good      good_n    vccd      vccd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xon     fault     good      vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xop     fault     good      vccd      vccd sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_schmitt_p schmitt_p vss 1f
cw_schmitt_n schmitt_n vss 1f
cw_in_window in_window vss 2f
cw_hyst_m    hyst_m    vss 1f
cw_hyst_b    hyst_b    vss 1f
cw_det_n     det_n     vss 1f
cw_sense     sense     vss 2f
cw_sink_1    sink_1    vss 1f
cw_sink_2    sink_2    vss 1f
cw_sink_3    sink_3    vss 1f
cw_good_n    good_n    vss 1f
cw_fault_1   fault_1   vss 1f
cw_fault_2   fault_2   vss 1f
cw_fault_3   fault_3   vss 1f
cw_good      good      vss 1f

.ends
