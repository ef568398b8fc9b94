settle: tap U after a major-carry trim step during calibration
* ------------------------------------------------------------------------------
* settle.sp  tap settling after the 63/64 trim step, reference forced
* ------------------------------------------------------------------------------
* The core is held in calibration with x on vref and the trim stepped across
* its major carry both ways. The error left 2 us after each step is taken
* against the value 6 us after it, in codes of the trim.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vrail   vdd      0     {vdd}
vvref   vref_src 0     {vref}
rvref   vref_src vref  200

* ------------------------------------------------------------------------------
* Rail-level controls
* ------------------------------------------------------------------------------
* Calibration state with hysteresis held; the switch gates step with 5 ns
* edges, as the level shifters drive them.
vcal    cal      0     {vdd}
vcaln   cal_n    0     0
vhys    hyst     0     {vdd}
vhysn   hyst_n   0     0
* codes 63, 64, 65, 64, 63 at 0, 10, 20, 30 and 40 us
vb6p    tp6      0     pwl(0 0     10u 0     10.005u {vdd} 40u {vdd} 40.005u 0)
vb6n    tn6      0     pwl(0 {vdd} 10u {vdd} 10.005u 0     40u 0     40.005u {vdd})
vmidp   tmid     0     pwl(0 {vdd} 10u {vdd} 10.005u 0     40u 0     40.005u {vdd})
vmidn   tmidn    0     pwl(0 0     10u 0     10.005u {vdd} 40u {vdd} 40.005u 0)
vb0p    tp0      0     pwl(0 {vdd} 10u {vdd} 10.005u 0     20u 0     20.005u {vdd} 30u {vdd} 30.005u 0 40u 0 40.005u {vdd})
vb0n    tn0      0     pwl(0 0     10u 0     10.005u {vdd} 20u {vdd} 20.005u 0     30u 0     30.005u {vdd} 40u {vdd} 40.005u 0)

* ------------------------------------------------------------------------------
* Core and bias
* ------------------------------------------------------------------------------
xbias vdd 0 nbias pbias ncas pcas bias_ok uvov_bias
xcore vdd 0 vref out hyst hyst_n cal cal_n tp6 tmid tmid tmid tmid tmid tp0
+     tn6 tmidn tmidn tmidn tmidn tmidn tn0 nbias pbias ncas pcas uvov_core

.include $ROOT/cells/uvov_core.spice

.control
save v(xcore.u)
tran 20n 50u

* ------------------------------------------------------------------------------
* Settling
* ------------------------------------------------------------------------------
* Each step is read 2 us after it and again 8 us after it. One code is the
* bit-0 step from 64 to 65, which has no carry.
meas tran e10 find v(xcore.u) at=12u
meas tran f10 find v(xcore.u) at=18u
meas tran e20 find v(xcore.u) at=22u
meas tran f20 find v(xcore.u) at=28u
meas tran e30 find v(xcore.u) at=32u
meas tran f30 find v(xcore.u) at=38u
meas tran e40 find v(xcore.u) at=42u
meas tran f40 find v(xcore.u) at=48u
let code_mv = 1000*abs(f20 - f10)
let errors  = 1000*abs(vector(4))
let errors[0] = 1000*abs(e10 - f10)
let errors[1] = 1000*abs(e20 - f20)
let errors[2] = 1000*abs(e30 - f30)
let errors[3] = 1000*abs(e40 - f40)
let settle_codes = vecmax(errors)/code_mv
print code_mv settle_codes
.endc
.end
