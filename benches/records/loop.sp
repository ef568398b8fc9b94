loop: flag over a slow rail sweep through both trips
* ------------------------------------------------------------------------------
* loop.sp  flag over a slow rail sweep through both trips
* ------------------------------------------------------------------------------
* After calibration the rail falls to 2.75 V, rises to 4.30 V and falls back
* to 3.3 V, all at 2 mV/us. The rail and the flag are written to loop.txt.

* ------------------------------------------------------------------------------
* Rail and enable
* ------------------------------------------------------------------------------
vrail rail_src 0 pwl(0 0  1u {vdd}  60u {vdd}  335u 2.75  1110u 4.30  1610u 3.30)
ven   en_b     0 pwl(0 {vlogic} {3.0/vdd*1u} {vlogic} {3.0/vdd*1u+10n} 0)

.include $ROOT/benches/uvov_harness.spice

.control
save v(fault) v(vdd) v(vccd)
tran 0.2u 1610u

* ------------------------------------------------------------------------------
* Trips
* ------------------------------------------------------------------------------
meas tran vl      find v(vccd) at=5u
let half = vl/2
meas tran uv_fall find v(vdd) when v(fault)=half rise=1 from=60u   to=335u
meas tran uv_rise find v(vdd) when v(fault)=half fall=1 from=335u  to=1110u
meas tran ov_rise find v(vdd) when v(fault)=half rise=1 from=700u  to=1110u
meas tran ov_fall find v(vdd) when v(fault)=half fall=1 from=1110u to=1610u
let uv_hyst_mv = 1000*(uv_rise - uv_fall)
let ov_hyst_mv = 1000*(ov_rise - ov_fall)
print uv_fall uv_rise ov_rise ov_fall uv_hyst_mv ov_hyst_mv

* ------------------------------------------------------------------------------
* Waveform
* ------------------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(vdd) v(fault)
.endc
.end
