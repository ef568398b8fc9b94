* ------------------------------------------------------------------------------
* uvov_flag.spice  Schmitt inverter, hysteresis gate, rail guard and fault flag
* ------------------------------------------------------------------------------
* Below about 2.5 V the rail-level inputs can sit anywhere up to the rail,
* which is enough to turn on the fault gate's NMOS stack. A low-rail guard
* therefore holds the stack open. It compares a thick-oxide NMOS against a
* native NMOS on two taps of a rail divider, so its trip is the difference of
* the two thresholds over a resistor ratio and follows neither vccd nor any
* one threshold. Its output rail_ok lives on vccd and is low from a 0 V rail
* up to the trip.

.subckt uvov_flag vdd vss vccd out hold ready in_window hyst hyst_n det fault bias_ok rail_ok search_ok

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
* unit inverter, the OR of both inputs
xhon    hyst_o    hyst_b    vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xhop    hyst_o    hyst_b    vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
* hyst_n switches one stage before hyst, in both directions. The charge
* that hyst_n's switches kick into the divider and the detector's drain
* then pushes the way the flag has gone, and hyst's own kick, which pushes
* back, comes after it and cancels it. In the other order the flag flipped
* back several times a crossing.
* 2/4 um, 0.47 ns into 50 fF at ss, -40 C, 2.9 V (inverter delay table)
xhynn   hyst_n    hyst_o    vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xhynp   hyst_n    hyst_o    vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58
xhyn    hyst      hyst_n    vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xhyp    hyst      hyst_n    vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Detector state to vccd
* ------------------------------------------------------------------------------
* unit inverters into a 5 fF bridge input
xdbn    det_n     in_window vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xdbp    det_n     in_window vccd      vccd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xdn     det       det_n     vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xdp     det       det_n     vccd      vccd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Low-rail guard
* ------------------------------------------------------------------------------
* 5.5 MOhm string, taps at 0.48 and 0.19 of the rail
xrlt    vdd       tap_upper vss       sky130_fd_pr__res_high_po w=0.35 l=2912
xrlm    tap_upper tap_lower vss       sky130_fd_pr__res_high_po w=0.35 l=1624
xrlb    tap_lower tap_hyst  vss       sky130_fd_pr__res_high_po w=0.35 l=974
xrlh    tap_hyst  vss       vss       sky130_fd_pr__res_high_po w=0.35 l=90
* hysteresis, 1.6% of the string shorted while rail_ok is high
xlsw    tap_hyst  rail_ok   vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
* The top capacitor is 15% larger than the divider ratio asks, so on a
* fast ramp the taps lead the rail by about as much as the comparator lags.
xclt    vdd       tap_upper           sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xclm    tap_upper tap_lower           sky130_fd_pr__cap_mim_m3_1 w=14.8 l=14.8
xclb    tap_lower vss                 sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
* native against thick oxide, W 0.95 against 1.2 at L 10 for the least
* drift of the threshold difference over temperature and corner
xlna    guard_m   tap_lower vss       vss  sky130_fd_pr__nfet_05v0_nvt     w=0.95 l=10  ad=0.276 as=0.276 pd=2.48  ps=2.48
xlne    rail_low  tap_upper vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1.2  l=10  ad=0.348 as=0.348 pd=2.98  ps=2.98
* Mirror on vccd at W/L 8 for headroom at 1.62 V. Its 94 kOhm source
* resistors cut the trip's mismatch sigma from 46 to 19 mV.
xrma    vccd      mirror_a  vss       sky130_fd_pr__res_high_po w=0.35 l=100
xrmb    vccd      mirror_b  vss       sky130_fd_pr__res_high_po w=0.35 l=100
xlpa    guard_m   guard_m   mirror_a  vccd sky130_fd_pr__pfet_g5v0d10v5 w=16   l=2   ad=4.64  as=4.64  pd=32.58 ps=32.58
xlpb    rail_low  guard_m   mirror_b  vccd sky130_fd_pr__pfet_g5v0d10v5 w=16   l=2   ad=4.64  as=4.64  pd=32.58 ps=32.58
* unit inverter on vccd
xlin    rail_ok   rail_low  vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xlip    rail_ok   rail_low  vccd      vccd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Search permit
* ------------------------------------------------------------------------------
* rail_ok and bias_ok into a NAND on vccd and a unit inverter; the logic
* holds or restarts the trim search while search_ok is low
xkp1    permit_n  rail_ok   vccd      vccd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xkp2    permit_n  bias_ok   vccd      vccd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xkn1    permit_n  rail_ok   permit_m  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xkn2    permit_m  bias_ok   vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xkin    search_ok permit_n  vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xkip    search_ok permit_n  vccd      vccd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Fault gate
* ------------------------------------------------------------------------------
* NAND on vccd, in_window last in and next to the output; 1 um pull-ups,
* since any one of them holds good_n against an open stack
xfp1    good_n    in_window vccd      vccd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xfp2    good_n    bias_ok   vccd      vccd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xfp3    good_n    ready     vccd      vccd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xfp4    good_n    rail_ok   vccd      vccd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
* 2 um each, so the four in series pull down like a 0.5 um device
xfn1    good_n    in_window fault_1   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xfn2    fault_1   bias_ok   fault_2   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xfn3    fault_2   ready     fault_3   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xfn4    fault_3   rail_ok   vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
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
cw_hyst_o    hyst_o    vss 1f
cw_det_n     det_n     vss 1f
cw_tap_upper tap_upper vss 1f
cw_tap_lower tap_lower vss 1f
cw_tap_hyst  tap_hyst  vss 1f
cw_guard_m   guard_m   vss 1f
cw_mirror_a  mirror_a  vss 1f
cw_mirror_b  mirror_b  vss 1f
cw_rail_low  rail_low  vss 1f
cw_rail_ok   rail_ok   vss 2f
cw_permit_n  permit_n  vss 1f
cw_permit_m  permit_m  vss 1f
cw_good_n    good_n    vss 1f
cw_fault_1   fault_1   vss 1f
cw_fault_2   fault_2   vss 1f
cw_fault_3   fault_3   vss 1f
cw_good      good      vss 1f

.ends
