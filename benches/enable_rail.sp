enable_rail: calibrated code with enable raised at another rail
* ------------------------------------------------------------------------------
* enable_rail.sp  calibrated code against the rail at enable
* ------------------------------------------------------------------------------
* One transient holds two calibrations, since a reset does not restart the
* logic library. The first is enabled at 3.3 V. Enable then falls, the rail
* moves to vcal, and the second is enabled there.

.param vcal = 3.0

* ------------------------------------------------------------------------------
* Rail and enable
* ------------------------------------------------------------------------------
* Enable first rises at 3.0 V on the 1 us ramp. The rail moves in 2 us, from
* 2 us after enable falls, and holds 12 us at vcal before enable rises again.
vrail rail_src 0 pwl(0 0  1u 3.3  30u 3.3  32u {vcal}  72.5u {vcal})
ven   en_b     0 pwl(0 {vlogic}  0.91u {vlogic}  0.92u 0
+                    28u 0  28.01u {vlogic}  44u {vlogic}  44.01u 0)

.include $ROOT/benches/uvov_harness.spice

.control
* trim bits, most significant first
set bits = ( 6 5 4 3 2 1 0 )

save v(vdd) v(vccd) v(ready)
foreach bit $bits
  save v(xtop.trim_p$bit)
end
tran 0.2u 72.5u

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
* Each code is read 0.5 us before enable falls, the first at 3.3 V and the
* second at vcal.
meas tran vl find v(vccd) at=5u
let half = vl/2
let code_wave = 0*v(vdd)
foreach bit $bits
  let code_wave = 2*code_wave + (v(xtop.trim_p$bit) gt v(vdd)/2)
end
meas tran ready_3v3  find v(ready)   at=27.5u
meas tran ready_vcal find v(ready)   at=72u
meas tran code_3v3   find code_wave  at=27.5u
meas tran code_vcal  find code_wave  at=72u

* A calibration that has not raised ready gives no code to compare.
if ready_3v3 lt half or ready_vcal lt half
  echo calibration not done before the code is read
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let code_error = abs(code_vcal - code_3v3)
print code_3v3 code_vcal code_error
.endc
.end
