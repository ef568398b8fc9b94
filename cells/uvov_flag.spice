* ------------------------------------------------------------------------------
* uvov_flag.spice  Schmitt inverter, hysteresis gate and fault flag
* ------------------------------------------------------------------------------
* At a rail below about 2.5 V the rail-level inputs can sit anywhere up to the
* rail, which is enough to turn on the fault gate's NMOS stack. A rail sense
* (rail above vccd by a PMOS threshold) is therefore placed in that stack.

.subckt uvov_flag vdd vss vccd out hold ready in_window hyst hyst_n det fault bias_ok

* ------------------------------------------------------------------------------
* Schmitt inverter
* ------------------------------------------------------------------------------
* 2 um stack for a trip near mid-rail against the 1 um NMOS stack
xsp1    schmitt_p out       vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xsp2    in_window out       schmitt_p vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
* 0.8 um sets the falling trip 0.23 to 0.27 of the rail below mid-rail
xspf    schmitt_p in_window vss       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.8  l=0.5 ad=0.232 as=0.232 pd=2.18  ps=2.18
* unit stack, drives only gates
xsn1    schmitt_n out       vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xsn2    in_window out       schmitt_n vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
* minimum width and L = 0.6 give 11 to 17% hysteresis at the three corners
xsnf    schmitt_n in_window vdd       vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Hysteresis gate
* ------------------------------------------------------------------------------
* NOR of in_window and hold, loaded by one inverter
xhp1    hyst_m    in_window vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xhp2    hyst_b    hold      hyst_m    vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xhn1    hyst_b    in_window vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xhn2    hyst_b    hold      vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
* 2/4 um drive 100 fF in under 1 ns at ss, -40 C (inverter delay table)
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
* PMOS with its gate on vccd, so the trip follows vccd + |Vtp| (2.60 to 2.65 V)
xrsp    sense     vccd      vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
* 4 x L = 20 sink, 130 to 270 nA, the only idle rail current of the block
xrsn1   sense     vccd      sink_1    vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42
xrsn2   sink_1    vccd      sink_2    vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42
xrsn3   sink_2    vccd      sink_3    vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42
xrsn4   sink_3    vccd      vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Fault gate
* ------------------------------------------------------------------------------
* NAND of in_window, bias_ok, ready and sense on vccd; in_window last in,
* so it sits next to the output
xfp1    good_n    in_window vccd      vccd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xfp2    good_n    bias_ok   vccd      vccd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xfp3    good_n    ready     vccd      vccd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xfp4    good_n    sense     vccd      vccd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
* 2 um stack on 1.62 V gates, near a unit inverter's pull-down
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
