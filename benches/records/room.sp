room: U's room under X in the search's last trial
* ------------------------------------------------------------------------------
* room.sp  U's room under X in the search's last trial
* ------------------------------------------------------------------------------
* The start of the trip bench alone: a 1 us ramp, enable at 3.0 V and the
* search. X and U are read 0.3 us before ready rises, in the last trial,
* whose code is the calibrated code or the one above it.

* ------------------------------------------------------------------------------
* Rail and enable
* ------------------------------------------------------------------------------
vrail rail_src 0 pwl(0 0  1u {vdd}  40u {vdd})
ven   en_b     0 pwl(0 {vlogic} {3.0/vdd*1u} {vlogic} {3.0/vdd*1u+10n} 0)

.include $ROOT/benches/uvov_harness.spice

.control
save v(vdd) v(vccd) v(en) v(ready) v(xtop.xcore.x) v(xtop.xcore.u)
+    v(xtop.trim_p6) v(xtop.trim_p5) v(xtop.trim_p4) v(xtop.trim_p3) v(xtop.trim_p2)
+    v(xtop.trim_p1) v(xtop.trim_p0)
tran 0.1u 40u

* ------------------------------------------------------------------------------
* Last trial
* ------------------------------------------------------------------------------
meas tran vl      find v(vccd) at=5u
let half = vl/2
meas tran t_cal   trig v(en) val=half rise=1 targ v(ready) val=half rise=1
meas tran t_ready when v(ready)=half rise=1
let t_trial = t_ready - 0.3u
meas tran x_cal   find v(xtop.xcore.x) at=$&t_trial
meas tran u_cal   find v(xtop.xcore.u) at=$&t_trial
meas tran rail    find v(vdd) at=$&t_trial
meas tran t6 find v(xtop.trim_p6) at=$&t_trial
meas tran t5 find v(xtop.trim_p5) at=$&t_trial
meas tran t4 find v(xtop.trim_p4) at=$&t_trial
meas tran t3 find v(xtop.trim_p3) at=$&t_trial
meas tran t2 find v(xtop.trim_p2) at=$&t_trial
meas tran t1 find v(xtop.trim_p1) at=$&t_trial
meas tran t0 find v(xtop.trim_p0) at=$&t_trial

* ------------------------------------------------------------------------------
* Calibrated code
* ------------------------------------------------------------------------------
meas tran b6 find v(xtop.trim_p6) at=39u
meas tran b5 find v(xtop.trim_p5) at=39u
meas tran b4 find v(xtop.trim_p4) at=39u
meas tran b3 find v(xtop.trim_p3) at=39u
meas tran b2 find v(xtop.trim_p2) at=39u
meas tran b1 find v(xtop.trim_p1) at=39u
meas tran b0 find v(xtop.trim_p0) at=39u

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let h = rail/2
let code = 64*(b6 gt h) + 32*(b5 gt h) + 16*(b4 gt h) + 8*(b3 gt h) + 4*(b2 gt h)
+          + 2*(b1 gt h) + (b0 gt h)
let code_trial = 64*(t6 gt h) + 32*(t5 gt h) + 16*(t4 gt h) + 8*(t3 gt h) + 4*(t2 gt h)
+                + 2*(t1 gt h) + (t0 gt h)
let room_mv = 1000*(x_cal - u_cal)
let cal_cycles = ceil(t_cal/1u)
print code code_trial room_mv cal_cycles

* ------------------------------------------------------------------------------
* Search check
* ------------------------------------------------------------------------------
* The last trial either is the calibrated code or lies one code above it.
if code_trial - code lt 0 or code_trial - code gt 1
  echo last trial is not the calibrated code or the one above it
  quit 1
end
.endc
.end
