guard: low-rail guard release and assert levels on a slow rail ramp
* ------------------------------------------------------------------------------
* guard.sp  low-rail guard of the flag on a slow rail ramp
* ------------------------------------------------------------------------------
* The flag runs alone with every other fault input held in its good state,
* so the guard is all that holds the fault.

* ------------------------------------------------------------------------------
* Rail and supplies
* ------------------------------------------------------------------------------
* 0.5 V to 3.3 V and back at 10 mV/us, 1.0 V at 55 us and at 525 us
vrail  rail_src 0    pwl(0 0.5  5u 0.5  285u 3.3  295u 3.3  575u 0.5  580u 0.5)
rrail  rail_src vdd  1
vvccd  vccd     0    {vlogic}

* ------------------------------------------------------------------------------
* Flag
* ------------------------------------------------------------------------------
* out at 0 drives in_window to the rail, where its port is tied as well.
* bias_ok sits on the rail and ready on vccd.
xflag  vdd 0 vccd 0 0 vccd vdd hyst hyst_n det fault vdd rail_ok search_ok uvov_flag
chyst   hyst    0 20f
chyst_n hyst_n  0 20f
cdet    det     0 5f
cfault  fault   0 50f
crail   rail_ok 0 5f

.control
save v(fault) v(rail_ok) v(vdd) v(vccd)
tran 0.2u 580u

* ------------------------------------------------------------------------------
* Guard levels
* ------------------------------------------------------------------------------
* Both crossings are looked for between the two 1.0 V points, so a fault
* that drops early reads as a low release.
meas tran vl find v(vccd) at=5u
let half = vl/2
let release_v = -1
let assert_v  = -1
meas tran release_v find v(vdd) when v(fault)=half fall=1 from=55u  to=295u
meas tran assert_v  find v(vdd) when v(fault)=half rise=1 from=295u to=525u
if release_v < 0
  echo no release of the fault on the rising rail
  quit 1
end
if assert_v < 0
  echo no assertion of the fault on the falling rail
  quit 1
end

* ------------------------------------------------------------------------------
* Hold at 1.0 V
* ------------------------------------------------------------------------------
meas tran fault_up   find v(fault)   at=55u
meas tran fault_down find v(fault)   at=525u
meas tran ok_up      find v(rail_ok) at=55u
meas tran ok_down    find v(rail_ok) at=525u
let fault_at_1v0 = (fault_up lt 0.9*vl) + (fault_down lt 0.9*vl) + (ok_up gt 0.1*vl) + (ok_down gt 0.1*vl)

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let hyst_mv = 1000*(release_v - assert_v)
print release_v assert_v hyst_mv fault_at_1v0
.endc
.end
