function: fault flag over a 0 to 5.5 V rail with a dip to 1.0 V
* ------------------------------------------------------------------------------
* function.sp  flag checked at rail levels clear of every trip band
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Rail and enable
* ------------------------------------------------------------------------------
* Up to the corner's rail, calibrate, then dwell 8 us at each check level.
vrail rail_src 0 pwl(0 0  20u {vdd}  60u {vdd}
+                    70u 2.6   78u 2.6   88u 1.0   96u 1.0  106u 2.6  114u 2.6
+                   124u {vdd} 132u {vdd} 142u 4.6 150u 4.6  160u 5.5  168u 5.5
+                   178u 4.6  186u 4.6  196u {vdd} 205u {vdd})
ven   en_b     0 pwl(0 {vlogic} 22u {vlogic} 22.01u 0)

.include $ROOT/benches/uvov_harness.spice

.control
save v(fault) v(vccd) v(ready) v(vdd)
tran 0.2u 205u

* ------------------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------------------
meas tran vl   find v(vccd)  at=5u
meas tran f010 find v(fault) at=10u
meas tran f021 find v(fault) at=21u
meas tran f058 find v(fault) at=58u
meas tran f077 find v(fault) at=77u
meas tran f095 find v(fault) at=95u
meas tran f113 find v(fault) at=113u
meas tran f131 find v(fault) at=131u
meas tran f149 find v(fault) at=149u
meas tran f167 find v(fault) at=167u
meas tran f185 find v(fault) at=185u
meas tran f203 find v(fault) at=203u

* A level is right when within 10% of its rail; expected 1 = fault.
let hi = 0.9*vl
let lo = 0.1*vl
let flag_errors = 0
foreach level f010 f021 f077 f095 f113 f149 f167 f185
  if $level < hi
    let flag_errors = flag_errors + 1
  end
end
foreach level f058 f131 f203
  if $level > lo
    let flag_errors = flag_errors + 1
  end
end
print flag_errors
.endc
.end
