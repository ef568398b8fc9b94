current: rail current after calibration at the corner's rail
* ------------------------------------------------------------------------------
* current.sp  rail current after calibration
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Rail and enable
* ------------------------------------------------------------------------------
vrail rail_src 0 pwl(0 0  1u {vdd}  90u {vdd})
ven   en_b     0 pwl(0 {vlogic} {3.0/vdd*1u} {vlogic} {3.0/vdd*1u+10n} 0)

.include $ROOT/benches/uvov_harness.spice

.control
save v(ready) v(vccd) i(vrail)
tran 0.2u 90u

* ------------------------------------------------------------------------------
* Rail current
* ------------------------------------------------------------------------------
* The window holds exactly 20 clock periods, so clock feedthrough averages out.
meas tran vl     find v(vccd)  at=5u
meas tran ready  find v(ready) at=70u
meas tran i_avg  avg  i(vrail) from=70u to=90u

* A run that has not calibrated by 70 us gives no figure.
if ready lt vl/2
  echo calibration not done by 70 us
  quit 1
end
let i_rail_ua = -1e6*i_avg
print i_rail_ua
.endc
.end
