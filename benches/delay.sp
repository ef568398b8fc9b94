delay: fault flag delay for 200 mV rail steps across the UV and OV trips
* ------------------------------------------------------------------------------
* delay.sp  flag delay after rail steps across each trip
* ------------------------------------------------------------------------------
* The trips are found first, on slow ramps after calibration, and held. The
* rail is then brought 100 mV inside each held trip and stepped to 100 mV
* beyond it with a 10 ns edge. All of it runs in one transient, since a
* reset does not restart the logic library.

* ------------------------------------------------------------------------------
* Rail schedule
* ------------------------------------------------------------------------------
* UV trip band crossed at 2 mV/us from 64 to 144 us, OV trip band from 190 to
* 640 us. The UV step falls at 170 us and the OV step rises at 680 us.
vschedule schedule   0 pwl(0 0  1u {vdd}  60u {vdd}
+                          64u 2.98   144u 2.82   150u 3.3   185u 3.3
+                         190u 3.45   640u 4.35   650u 3.3    686u 3.3)
vuv_weight uv_weight 0 pwl(0 0  152u 0  160u 1  176u 1  180u 0)
vov_weight ov_weight 0 pwl(0 0  660u 0  670u 1  686u 1)
voffset    offset    0 pwl(0 0.1  170u 0.1  170.01u -0.1  680u -0.1  680.01u 0.1)

* Weighted sum of the schedule and the held trips
brail rail_src 0 v = (1 - v(uv_weight) - v(ov_weight))*v(schedule)
+                    + v(uv_weight)*(v(uv_hold) + v(offset))
+                    + v(ov_weight)*(v(ov_hold) + v(offset))

* ------------------------------------------------------------------------------
* Time grid
* ------------------------------------------------------------------------------
* The pulses put a time point every 2.5 ns through the first 1.5 us after each
* step. Without them the time step grows to 0.2 us across the flag edge and
* the UV delay reads about 0.1 us short.
vgrid_uv grid_uv 0 pulse(0 1 169.9u 2.5n 2.5n 2.5n 10n 150)
vgrid_ov grid_ov 0 pulse(0 1 679.9u 2.5n 2.5n 2.5n 10n 150)
rgrid_uv grid_uv 0 1meg
rgrid_ov grid_ov 0 1meg

ven en_b 0 pwl(0 {vlogic} {3.0/vdd*1u} {vlogic} {3.0/vdd*1u+10n} 0)

.include $ROOT/benches/uvov_harness.spice

* ------------------------------------------------------------------------------
* Trip track-and-hold
* ------------------------------------------------------------------------------
* Each capacitor follows the rail inside its ramp's window until the flag
* first rises there, and keeps the rail's value from then on, so the steps
* are taken about the same trip as the measures below.
evdd_copy  vdd_copy  0 vdd 0 1
vuv_window uv_window 0 pwl(0 0  59.9u 0  60u 1  143.9u 1  144u 0)
vov_window ov_window 0 pwl(0 0 184.9u 0 185u 1  639.9u 1  640u 0)
buv_gate   uv_gate   0 v = v(uv_window)*(1 - v(uv_risen))
bov_gate   ov_gate   0 v = v(ov_window)*(1 - v(ov_risen))
suv_track  vdd_copy  uv_hold uv_gate 0 track_switch
sov_track  vdd_copy  ov_hold ov_gate 0 track_switch
cuv_hold   uv_hold   0 1n
cov_hold   ov_hold   0 1n
.model track_switch sw(vt=0.5 vh=0.05 ron=1 roff=1e12)

* Latches of the first rise in each window. They leak through 1 GOhm, a
* time constant of 10 ms, only so the operating point starts them at 0 V.
buv_rise   uv_rise   0 v = v(uv_window)*(v(fault) > vlogic/2 ? 1 : 0)
bov_rise   ov_rise   0 v = v(ov_window)*(v(fault) > vlogic/2 ? 1 : 0)
suv_latch  one       uv_risen uv_rise 0 track_switch
sov_latch  one       ov_risen ov_rise 0 track_switch
cuv_risen  uv_risen  0 10p
cov_risen  ov_risen  0 10p
ruv_risen  uv_risen  0 1g
rov_risen  ov_risen  0 1g
vone       one       0 1

.control
save v(fault) v(vdd) v(vccd)
tran 0.2u 686u

* ------------------------------------------------------------------------------
* Trips and flag delays
* ------------------------------------------------------------------------------
* A trip off its slow ramp fails the run, since the steps are timed from it.
* Each step's 50% point is where v(vdd) crosses the trip. The flag is given
* at the last rise of fault while the rail stays beyond the trip, and fault
* must still be high where the rail leaves (176 us) or the run ends.
meas tran vl         find v(vccd)  at=5u
let half = vl/2
meas tran uv_trip    find v(vdd)   when v(fault)=half rise=1 from=64u  to=144u
meas tran ov_trip    find v(vdd)   when v(fault)=half rise=1 from=190u to=640u
meas tran t_uv_step  when v(vdd)=uv_trip  fall=1 from=169.9u to=170.1u
meas tran t_uv_flag  when v(fault)=half   rise=last from=169.9u to=176u
meas tran t_ov_step  when v(vdd)=ov_trip  rise=1 from=679.9u to=680.1u
meas tran t_ov_flag  when v(fault)=half   rise=last from=679.9u to=686u
meas tran uv_end     find v(fault) at=175.9u
meas tran ov_end     find v(fault) at=685.9u

* Each held trip must lie 10 mV inside its 2 mV/us band, 2.98 to 2.82 V for
* UV and 3.45 to 4.35 V for OV, or the steps would not straddle it.
set left = ( )
if uv_trip gt 2.97 or uv_trip lt 2.83
  set left = ( $left uv_trip )
end
if ov_trip lt 3.46 or ov_trip gt 4.34
  set left = ( $left ov_trip )
end
if $#left gt 0
  echo trips outside their slow bands: $left
  quit 1
end
if uv_end lt half or ov_end lt half
  echo fault not held high to the end of a step
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let uv_delay_ns = 1e9*(t_uv_flag - t_uv_step)
let ov_delay_ns = 1e9*(t_ov_flag - t_ov_step)
print uv_delay_ns ov_delay_ns
.endc
.end
