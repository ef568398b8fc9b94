function: fault flag over a 0 to 5.5 V rail with a dip to 1.0 V
* ------------------------------------------------------------------------------
* function.sp  flag checked at rail levels clear of every trip band
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Rail and enable
* ------------------------------------------------------------------------------
* Up to the corner's rail, calibrate (done by 62 us at 40 cycles), then
* dwell 8 us at each check level.
vrail rail_src 0 pwl(0 0  20u {vdd}  70u {vdd}
+                    80u 2.6   88u 2.6   98u 1.0  106u 1.0  116u 2.6  124u 2.6
+                   134u {vdd} 142u {vdd} 152u 4.6 160u 4.6  170u 5.5  178u 5.5
+                   188u 4.6  196u 4.6  206u {vdd} 215u {vdd})
ven   en_b     0 pwl(0 {vlogic} 22u {vlogic} 22.01u 0)

.include $ROOT/benches/uvov_harness.spice

.control
save v(fault) v(vccd) v(ready) v(vdd)
tran 0.2u 215u

* ------------------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------------------
meas tran vl   find v(vccd)  at=5u
meas tran f010 find v(fault) at=10u
meas tran f021 find v(fault) at=21u
meas tran f068 find v(fault) at=68u
meas tran f087 find v(fault) at=87u
meas tran f105 find v(fault) at=105u
meas tran f123 find v(fault) at=123u
meas tran f141 find v(fault) at=141u
meas tran f159 find v(fault) at=159u
meas tran f177 find v(fault) at=177u
meas tran f195 find v(fault) at=195u
meas tran f213 find v(fault) at=213u

* A level is right when within 10% of its rail; expected 1 = fault.
let hi = 0.9*vl
let lo = 0.1*vl
let flag_errors = 0
foreach level f010 f021 f087 f105 f123 f159 f177 f195
  if $level < hi
    let flag_errors = flag_errors + 1
  end
end
foreach level f068 f141 f213
  if $level > lo
    let flag_errors = flag_errors + 1
  end
end
print flag_errors
.endc
.end
