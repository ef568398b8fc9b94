biasstep: PTAT currents through 200 mV rail steps at 2.9 V and 3.8 V
* ------------------------------------------------------------------------------
* biasstep.sp  bias currents through fast rail steps
* ------------------------------------------------------------------------------
* Bias, core and flag run at code 44 in normal operation. out drives the
* flag's Schmitt inverter, and the flag drives the core's hysteresis state,
* so the hysteresis switches move wherever a step turns the detector. The
* rail steps 200 mV with 10 ns edges, down and up about 2.9 V and then about
* 3.8 V. Two probe devices copy the nbias and pbias distribution with their
* drains held still, and nsrc gives the core current.
*
* With the hysteresis in place only the step down to 2.8 V and the step up
* to 3.9 V turn the detector at tt. At ss_cold code 44 trips near 3.11 V,
* so the window stays shut and no step turns it.

* ------------------------------------------------------------------------------
* Rail
* ------------------------------------------------------------------------------
* Up to the corner's rail, then to 3.0 V by 20 us for the steps
vrail vdd 0 pwl(0 0  1u {vdd}  10u {vdd}  15u 3.0  20u 3.0  20.01u 2.8  30u 2.8
+               30.01u 3.0  40u 3.0  45u 3.7  55u 3.7  55.01u 3.9  65u 3.9  65.01u 3.7  75u 3.7)
vvref vref_src 0 {vref}
rvref vref_src vref 200
vvccd vccd     0 {vlogic}

* ------------------------------------------------------------------------------
* Core and flag in normal operation at code 68
* ------------------------------------------------------------------------------
* Trim and calibration controls tie to the rail or ground, as the shifters
* would drive them. hold is low and ready high, as after calibration.
xbias vdd 0 nbias pbias ncas pcas bias_ok uvov_bias
xcore vdd 0 vref out hyst hyst_n 0 vdd vdd 0 0 0 vdd 0 0
+     0 vdd vdd vdd 0 vdd vdd nbias pbias ncas pcas uvov_core
xflag vdd 0 vccd out 0 vccd in_window hyst hyst_n det fault bias_ok rail_ok search_ok uvov_flag

* wire loads of the top
cw_out    out    0 5f
cw_hyst   hyst   0 20f
cw_hyst_n hyst_n 0 20f
cw_det    det    0 5f
cfault    fault  0 50f

* ------------------------------------------------------------------------------
* Probe devices
* ------------------------------------------------------------------------------
* Unit copies whose drains do not move, so they read the gate alone.
vpn  probe_n 0 1.5
xpn  probe_n nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
ecp  rail_copy 0 vdd 0 1
vpp  rail_copy probe_p 1.5
xpp  probe_p pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6

.include $ROOT/cells/uvov_core.spice

.control
save i(vpn) i(vpp) v(xbias.nsrc)
tran 2n 75u

* ------------------------------------------------------------------------------
* Deviation from the settled value
* ------------------------------------------------------------------------------
* Each window runs from a step to the next one; its last point is the
* settled value.
let worst = 0
let starts = vector(4)
let ends   = vector(4)
let starts[0] = 20u
let ends[0]   = 29.9u
let starts[1] = 30u
let ends[1]   = 39.9u
let starts[2] = 55u
let ends[2]   = 64.9u
let starts[3] = 65u
let ends[3]   = 74.9u
let k = 0
while k < 4
  let t0 = starts[k]
  let t1 = ends[k]
  let inside = (time ge t0) * (time le t1)
  foreach signal i(vpn) i(vpp) v(xbias.nsrc)
    meas tran settled find $signal at=$&t1
    let dev = 100*abs($signal/settled - 1)*inside
    let worst = max(worst, vecmax(dev))
  end
  let k = k + 1
end
let bias_step_pct = worst
print bias_step_pct
.endc
.end
