enable_rail: calibrated code and flag hand-over with enable raised at another rail
* ------------------------------------------------------------------------------
* enable_rail.sp  calibrated code and hand-over against the rail at enable
* ------------------------------------------------------------------------------
* One transient holds two calibrations, since a reset does not restart the
* logic library. The first is enabled at 3.3 V. Enable then falls, the rail
* moves to vcal, and the second is enabled there. fault is read from each
* rise of ready on.

.param vcal = 3.0

* ------------------------------------------------------------------------------
* Rail and enable
* ------------------------------------------------------------------------------
* Enable first rises at 3.0 V on the 1 us ramp. The rail moves in 2 us, from
* 2 us after enable falls, and holds 12 us at vcal before enable rises again.
vrail rail_src 0 pwl(0 0  1u 3.3  30u 3.3  32u {vcal}  72.5u {vcal})
ven   en_b     0 pwl(0 {vlogic}  0.91u {vlogic}  0.92u 0
+                    28u 0  28.01u {vlogic}  44u {vlogic}  44.01u 0)

* A time point every 5 ns from 23.5 to 27 us and from 67.5 to 71 us, about
* each rise of ready (25 and 68 us), so a 20 ns pulse of fault is seen.
vgrid grid 0 pulse(0 1 23.5u 5n 5n 5n 20n 175)
rgrid grid 0 1meg
vgrid2 grid2 0 pulse(0 1 67.5u 5n 5n 5n 20n 175)
rgrid2 grid2 0 1meg

.include $ROOT/benches/uvov_harness.spice

.control
* trim bits, most significant first
set bits = ( 6 5 4 3 2 1 0 )

save v(vdd) v(vccd) v(ready) v(fault)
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
* Hand-over
* ------------------------------------------------------------------------------
* From ready on, fault must fall once and stay low at 3.3 V, inside the
* window at every corner, and must stay high where the rail lies beyond
* every OV trip (above 4.2 V). At 3.0 V the rail can lie inside the UV
* hysteresis band, where either reading is right, so fault may change once
* there and end on either side. An edge is a change of side of half the
* flag's rail between time points. Each extra edge and a wrong final side
* are wrong readings.
meas tran t_ready_3v3  when v(ready)=half rise=1 from=1u  to=28u
meas tran t_ready_vcal when v(ready)=half rise=1 from=44u to=72.5u
meas tran end_3v3      find v(fault) at=27.9u
meas tran end_vcal     find v(fault) at=72.4u
meas tran rail_vcal    find v(vdd)   at=72.4u
if rail_vcal gt 3.45 and rail_vcal lt 4.2
  echo the rail at enable is neither inside the window nor beyond it
  quit 1
end
let high = v(fault) gt half
let n = length(high)
let change = abs(high[1,n-1] - high[0,n-2])
let at = time[1,n-1]
let edges_3v3  = floor(0.5 + mean(change*(at ge t_ready_3v3)*(at lt 28u))*(n-1))
let edges_vcal = floor(0.5 + mean(change*(at ge t_ready_vcal))*(n-1))
let beyond = rail_vcal gt 4.2
let extra_3v3 = (edges_3v3 gt 1)*(edges_3v3 - 1)
let allowed = 1 - beyond
let extra_vcal = (edges_vcal gt allowed)*(edges_vcal - allowed)
let wrong_end = (end_3v3 gt half) + beyond*(end_vcal lt half)
let handover_errors = extra_3v3 + extra_vcal + wrong_end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let code_error = abs(code_vcal - code_3v3)
print code_3v3 code_vcal code_error edges_3v3 edges_vcal handover_errors
.endc
.end
