calibrate: calibrated code and UV falling trip
* ------------------------------------------------------------------------------
* calibrate.sp  calibrated code and UV falling trip
* ------------------------------------------------------------------------------
* The start of the trip bench alone: a 1 us ramp, enable at 3.0 V, the
* search, then the UV band at 2 mV/us.

* ------------------------------------------------------------------------------
* Rail and enable
* ------------------------------------------------------------------------------
vrail rail_src 0 pwl(0 0  1u {vdd}  60u {vdd}  66u 3.10  201u 2.83)
ven   en_b     0 pwl(0 {vlogic} {3.0/vdd*1u} {vlogic} {3.0/vdd*1u+10n} 0)

.include $ROOT/benches/uvov_harness.spice

.control
save v(fault) v(vdd) v(vccd) v(en) v(ready)
+    v(xtop.trim_p6) v(xtop.trim_p5) v(xtop.trim_p4) v(xtop.trim_p3) v(xtop.trim_p2)
+    v(xtop.trim_p1) v(xtop.trim_p0)
tran 0.2u 201u

* ------------------------------------------------------------------------------
* Trip and cycles
* ------------------------------------------------------------------------------
meas tran vl        find v(vccd) at=5u
let half = vl/2
meas tran uv_fall   find v(vdd) when v(fault)=half rise=1 from=60u to=201u
meas tran t_uv_fall when v(fault)=half rise=1 from=60u to=201u
meas tran t_cal     trig v(en) val=half rise=1 targ v(ready) val=half rise=1

* ------------------------------------------------------------------------------
* Calibrated code
* ------------------------------------------------------------------------------
meas tran rail_cal find v(vdd) at=58u
meas tran b6 find v(xtop.trim_p6) at=58u
meas tran b5 find v(xtop.trim_p5) at=58u
meas tran b4 find v(xtop.trim_p4) at=58u
meas tran b3 find v(xtop.trim_p3) at=58u
meas tran b2 find v(xtop.trim_p2) at=58u
meas tran b1 find v(xtop.trim_p1) at=58u
meas tran b0 find v(xtop.trim_p0) at=58u
let h = rail_cal/2
let code = 64*(b6 gt h) + 32*(b5 gt h) + 16*(b4 gt h) + 8*(b3 gt h) + 4*(b2 gt h)
+          + 2*(b1 gt h) + (b0 gt h)
let cal_cycles = ceil(t_cal/1u)
print uv_fall cal_cycles code

* ------------------------------------------------------------------------------
* Band check
* ------------------------------------------------------------------------------
* A trip within 10 mV (5 us) of the band's ends was taken off the slow ramp.
if t_uv_fall lt 71e-6 or t_uv_fall gt 196e-6
  echo UV trip outside its slow band
  quit 1
end
.endc
.end
