delay: fault flag delay for 200 mV rail steps across the UV and OV trips
* ------------------------------------------------------------------------------
* delay.sp  flag delay after rail steps across each trip
* ------------------------------------------------------------------------------
* The trips are found first, on slow ramps after calibration, and held. The
* rail is then brought 100 mV inside each held trip and stepped to 100 mV
* beyond it with a 10 ns edge, all in one transient because the logic's
* state does not survive a reset.

* ------------------------------------------------------------------------------
* Rail schedule
* ------------------------------------------------------------------------------
* UV trip band crossed at 2 mV/us from 64 to 144 us, OV trip band from 195 to
* 570 us. The UV step falls at 170 us and the OV step rises at 610 us.
vschedule schedule   0 pwl(0 0  1u {vdd}  60u {vdd}
+                          64u 2.98   144u 2.82   150u 3.3   185u 3.3
+                         190u 3.55   195u 3.6    570u 4.35   580u 3.3  616u 3.3)
vuv_weight uv_weight 0 pwl(0 0  152u 0  160u 1  176u 1  180u 0)
vov_weight ov_weight 0 pwl(0 0  590u 0  600u 1  616u 1)
voffset    offset    0 pwl(0 0.1  170u 0.1  170.01u -0.1  610u -0.1  610.01u 0.1)

* Weighted sum of the schedule and the held trips
brail rail_src 0 v = (1 - v(uv_weight) - v(ov_weight))*v(schedule)
+                    + v(uv_weight)*(v(uv_hold) + v(offset))
+                    + v(ov_weight)*(v(ov_hold) + v(offset))

ven en_b 0 pwl(0 {vlogic} {3.0/vdd*1u} {vlogic} {3.0/vdd*1u+10n} 0)

.include $ROOT/benches/uvov_harness.spice

* ------------------------------------------------------------------------------
* Trip track-and-hold
* ------------------------------------------------------------------------------
* Each capacitor follows the rail inside its ramp's window while the flag is
* low, and keeps the rail's value from the moment the flag rises.
evdd_copy  vdd_copy  0 vdd 0 1
vuv_window uv_window 0 pwl(0 0  59.9u 0  60u 1  143.9u 1  144u 0)
vov_window ov_window 0 pwl(0 0 184.9u 0 185u 1  569.9u 1  570u 0)
buv_gate   uv_gate   0 v = v(uv_window)*(1 - v(fault)/vlogic)
bov_gate   ov_gate   0 v = v(ov_window)*(1 - v(fault)/vlogic)
suv_track  vdd_copy  uv_hold uv_gate 0 track_switch
sov_track  vdd_copy  ov_hold ov_gate 0 track_switch
cuv_hold   uv_hold   0 1n
cov_hold   ov_hold   0 1n
.model track_switch sw(vt=0.5 vh=0.05 ron=1 roff=1e12)

.control
save v(fault) v(vdd) v(vccd) v(uv_hold) v(ov_hold) v(xtop.xcore.a) v(xtop.xcore.l) v(xtop.xcore.u) v(xtop.xcore.xdet.c) v(xtop.xcore.xdet.dn) v(xtop.out) v(xtop.in_window) v(xtop.xflag.good_n) v(ready) v(rail_src)
tran 0.2u 616u

* ------------------------------------------------------------------------------
* Held trips
* ------------------------------------------------------------------------------
* A trip outside its ramp fails the run here instead of holding the ramp's end.
meas tran vl         find v(vccd) at=5u
let half = vl/2
meas tran t_uv_trip  when v(fault)=half rise=1 from=64u  to=144u
meas tran t_ov_trip  when v(fault)=half rise=1 from=195u to=570u
meas tran uv_trip    find v(uv_hold) at=165u
meas tran ov_trip    find v(ov_hold) at=605u

* ------------------------------------------------------------------------------
* Flag delays
* ------------------------------------------------------------------------------
* Each step is timed where v(vdd) crosses the held trip, its 50% point.
meas tran t_uv_step  when v(vdd)=uv_trip     fall=1 from=169.9u to=170.1u
meas tran t_uv_flag  when v(fault)=half      rise=1 from=169.9u to=176u
meas tran t_ov_step  when v(vdd)=ov_trip     rise=1 from=609.9u to=610.1u
meas tran t_ov_flag  when v(fault)=half      rise=1 from=609.9u to=616u

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let uv_delay_ns = 1e9*(t_uv_flag - t_uv_step)
let ov_delay_ns = 1e9*(t_ov_flag - t_ov_step)
print uv_trip ov_trip uv_delay_ns ov_delay_ns
wrdata /tmp/uvov-delay-current/delay_wave.txt v(fault) v(vdd) v(uv_hold) v(ov_hold) v(xtop.xcore.a) v(xtop.xcore.l) v(xtop.xcore.u) v(xtop.xcore.xdet.c) v(xtop.xcore.xdet.dn) v(xtop.out) v(xtop.in_window) v(xtop.xflag.good_n) v(ready) v(rail_src)
.endc
.end
