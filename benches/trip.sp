trip: UV and OV trip points and hysteresis after calibration
* ------------------------------------------------------------------------------
* trip.sp  UV and OV trips on slow ramps after calibration
* ------------------------------------------------------------------------------
* Each trip band is crossed at 2 mV/us and the gaps between bands at up to
* 60 mV/us. The bands cover every trip seen over corners with margin.

* ------------------------------------------------------------------------------
* Rail and enable
* ------------------------------------------------------------------------------
vrail rail_src 0 pwl(0 0  1u {vdd}  60u {vdd}
+                    64u 2.97   134u 2.83   138u 2.91   228u 3.09
+                   236u 3.45   661u 4.30   665u 4.28  1075u 3.46 1079u 3.46)
ven   en_b     0 pwl(0 {vlogic} {3.0/vdd*1u} {vlogic} {3.0/vdd*1u+10n} 0)

.include $ROOT/benches/uvov_harness.spice

.control
save v(fault) v(vdd) v(vccd) v(en) v(ready)
+    v(xtop.trim_p5) v(xtop.trim_p4) v(xtop.trim_p3) v(xtop.trim_p2) v(xtop.trim_p1) v(xtop.trim_p0)
tran 0.2u 1079u

* ------------------------------------------------------------------------------
* Trips
* ------------------------------------------------------------------------------
meas tran vl      find v(vccd) at=5u
let half = vl/2
meas tran uv_fall find v(vdd) when v(fault)=half rise=1 from=60u  to=134u
meas tran uv_rise find v(vdd) when v(fault)=half fall=1 from=134u to=236u
meas tran ov_rise find v(vdd) when v(fault)=half rise=1 from=236u to=665u
meas tran ov_fall find v(vdd) when v(fault)=half fall=1 from=665u to=1079u
meas tran t_cal   trig v(en) val=half rise=1 targ v(ready) val=half rise=1

* ------------------------------------------------------------------------------
* Calibrated code
* ------------------------------------------------------------------------------
meas tran rail_cal find v(vdd) at=58u
meas tran b5 find v(xtop.trim_p5) at=58u
meas tran b4 find v(xtop.trim_p4) at=58u
meas tran b3 find v(xtop.trim_p3) at=58u
meas tran b2 find v(xtop.trim_p2) at=58u
meas tran b1 find v(xtop.trim_p1) at=58u
meas tran b0 find v(xtop.trim_p0) at=58u
let h = rail_cal/2
let code = 32*(b5 gt h) + 16*(b4 gt h) + 8*(b3 gt h) + 4*(b2 gt h) + 2*(b1 gt h) + (b0 gt h)

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let uv_hyst_mv = 1000*(uv_rise - uv_fall)
let ov_hyst_mv = 1000*(ov_rise - ov_fall)
let cal_cycles = ceil(t_cal/1u)
print uv_fall uv_hyst_mv ov_rise ov_hyst_mv cal_cycles code
.endc
.end
