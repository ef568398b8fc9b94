trip: UV and OV trip points and hysteresis after calibration
* ------------------------------------------------------------------------------
* trip.sp  UV and OV trips on slow ramps after calibration
* ------------------------------------------------------------------------------
* Each trip band is crossed at 2 mV/us and the gaps between bands at up to
* 60 mV/us. The bands cover every trip seen over the corners and crossings,
* and a trip 10 mV beyond each limit of the specification, with margin.

* ------------------------------------------------------------------------------
* Rail and enable
* ------------------------------------------------------------------------------
* Bands: UV falling 3.10 to 2.83 V, UV rising 2.88 to 3.20 V, OV rising
* 3.42 to 4.18 V, OV falling 4.13 to 3.26 V.
vrail rail_src 0 pwl(0 0  1u {vdd}  60u {vdd}
+                    66u 3.10   201u 2.83   203u 2.88   363u 3.20
+                   368u 3.42   748u 4.18   751u 4.13  1186u 3.26)
ven   en_b     0 pwl(0 {vlogic} {3.0/vdd*1u} {vlogic} {3.0/vdd*1u+10n} 0)

.include $ROOT/benches/uvov_harness.spice

* The logic is static once ready is high (25 us), so the clock stops at
* 32 us and the ramps run without it.
.param clock_pulses = 32

.control
* trim bits, most significant first
set bits = ( 6 5 4 3 2 1 0 )

save v(fault) v(vdd) v(vccd) v(en) v(ready)
foreach bit $bits
  save v(xtop.trim_p$bit)
end
tran 0.2u 1186u

* ------------------------------------------------------------------------------
* Trips
* ------------------------------------------------------------------------------
* Each window spans the trip's band and the gaps on both sides of it, so a
* trip that leaves its band is still found and reported below.
meas tran vl        find v(vccd) at=5u
let half = vl/2
meas tran uv_fall   find v(vdd) when v(fault)=half rise=1 from=60u  to=203u
meas tran uv_rise   find v(vdd) when v(fault)=half fall=1 from=201u to=368u
meas tran ov_rise   find v(vdd) when v(fault)=half rise=1 from=363u to=751u
meas tran ov_fall   find v(vdd) when v(fault)=half fall=1 from=748u to=1186u
meas tran t_uv_fall when v(fault)=half rise=1 from=60u  to=203u
meas tran t_uv_rise when v(fault)=half fall=1 from=201u to=368u
meas tran t_ov_rise when v(fault)=half rise=1 from=363u to=751u
meas tran t_ov_fall when v(fault)=half fall=1 from=748u to=1186u
meas tran t_cal     trig v(en) val=half rise=1 targ v(ready) val=half rise=1

* ------------------------------------------------------------------------------
* Calibrated code
* ------------------------------------------------------------------------------
* Each bit is high above half the rail, which moves with the ramps. The code
* is read 0.5 us after ready rises and again at the end, after 1.1 ms
* without a clock. The last decision and ready leave on one edge, and ready
* can cross half its rail before the slower trim shifters settle.
let code_wave = 0*v(vdd)
foreach bit $bits
  let code_wave = 2*code_wave + (v(xtop.trim_p$bit) gt v(vdd)/2)
end
meas tran t_ready when v(ready)=half rise=1
let t_read = t_ready + 0.5u
meas tran code find code_wave at=$&t_read
let code_end = code_wave[length(code_wave) - 1]

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let uv_hyst_mv = 1000*(uv_rise - uv_fall)
let ov_hyst_mv = 1000*(ov_rise - ov_fall)
let cal_cycles = ceil(t_cal/1u)
print uv_fall uv_hyst_mv ov_rise ov_hyst_mv cal_cycles code code_end

* ------------------------------------------------------------------------------
* Band check
* ------------------------------------------------------------------------------
* A trip closer than 10 mV (5 us) to either end of its own band was taken
* off the slow ramp, so the run fails rather than print a wrong hysteresis.
set left = ( )
if t_uv_fall lt 71e-6  or t_uv_fall gt 196e-6
  set left = ( $left uv_fall )
end
if t_uv_rise lt 208e-6 or t_uv_rise gt 358e-6
  set left = ( $left uv_rise )
end
if t_ov_rise lt 373e-6 or t_ov_rise gt 743e-6
  set left = ( $left ov_rise )
end
if t_ov_fall lt 756e-6 or t_ov_fall gt 1181e-6
  set left = ( $left ov_fall )
end
if $#left gt 0
  echo trips outside their slow bands: $left
  quit 1
end

* ------------------------------------------------------------------------------
* Code check
* ------------------------------------------------------------------------------
* The read at ready is interpolated between time points, so it is compared
* to the nearest whole code.
if abs(code_end - code) gt 0.5
  echo code at the end differs from the code at ready
  quit 1
end
.endc
.end
