steps: flag after 200 mV rail steps across given trips
* ------------------------------------------------------------------------------
* steps.sp  flag after 200 mV rail steps across given trips
* ------------------------------------------------------------------------------
* The trips uv and ov are parameters, taken from the loop bench. After
* calibration the rail is brought 100 mV inside each trip and stepped to
* 100 mV beyond it with a 10 ns edge, at 100 us for UV and 200 us for OV.
* The rail and the flag around each step are written to steps.txt.

.param uv=2.89 ov=3.73

* ------------------------------------------------------------------------------
* Rail and enable
* ------------------------------------------------------------------------------
vrail rail_src 0 pwl(0 0  1u {vdd}  60u {vdd}  70u {uv+0.1}  100u {uv+0.1}  100.01u {uv-0.1}
+                    110u {uv-0.1}  130u {vdd}  160u {ov-0.1}  200u {ov-0.1}  200.01u {ov+0.1}
+                    210u {ov+0.1})
ven   en_b     0 pwl(0 {vlogic} {3.0/vdd*1u} {vlogic} {3.0/vdd*1u+10n} 0)

* a time point every 2.5 ns through the first 1.5 us after each step
vgrid_uv grid_uv 0 pulse(0 1 99.9u 2.5n 2.5n 2.5n 10n 150)
vgrid_ov grid_ov 0 pulse(0 1 199.9u 2.5n 2.5n 2.5n 10n 150)
rgrid_uv grid_uv 0 1meg
rgrid_ov grid_ov 0 1meg

* the trips as node levels, which the control section can read
vuv_level uv_level 0 {uv}
vov_level ov_level 0 {ov}
ruv_level uv_level 0 1meg
rov_level ov_level 0 1meg

.include $ROOT/benches/uvov_harness.spice

.control
save v(fault) v(vdd) v(vccd) v(uv_level) v(ov_level)
tran 0.2u 210u

* ------------------------------------------------------------------------------
* Delays
* ------------------------------------------------------------------------------
meas tran vl        find v(vccd) at=5u
meas tran uv_trip   find v(uv_level) at=5u
meas tran ov_trip   find v(ov_level) at=5u
let half = vl/2
meas tran t_uv_step when v(vdd)=uv_trip fall=1 from=99.9u  to=100.1u
meas tran t_uv_flag when v(fault)=half    rise=1 from=99.9u  to=106u
meas tran t_ov_step when v(vdd)=ov_trip rise=1 from=199.9u to=200.1u
meas tran t_ov_flag when v(fault)=half    rise=1 from=199.9u to=206u
let uv_delay_ns = 1e9*(t_uv_flag - t_uv_step)
let ov_delay_ns = 1e9*(t_ov_flag - t_ov_step)
print uv_delay_ns ov_delay_ns

* ------------------------------------------------------------------------------
* Waveform
* ------------------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
wrdata steps.txt v(vdd) v(fault)
.endc
.end
