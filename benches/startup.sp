startup: bias start-up on 1 us and 1 ms rail ramps
* ------------------------------------------------------------------------------
* startup.sp  bias start-up on fast and slow rail ramps
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Rail and enable
* ------------------------------------------------------------------------------
* The rail is off from 151 to 350 us. The PTAT current falls below 10 nA
* within 20 us, but nbias decays only logarithmically through its diode
* device (about 0.4 V after 200 us at tt, below threshold), and vref holds x
* near 0.8 V through the ref switch. At tt a 1 ms ramp from the state at
* t = 0 gave the same PTAT current from a 1.2 V rail upward, so this residue
* does not move ratio_1ms.
vrail rail_src 0 pwl(0 0      1u {vdd}   150u {vdd}  151u 0
+                    350u 0   1350u {vdd}  1500u {vdd})
ven   en_b     0 {vlogic}

.include $ROOT/benches/uvov_harness.spice

* en stays low, so the logic holds its reset state and its clock is stopped
* after one pulse, which keeps the 1.5 ms run short.
.param clock_pulses = 1

.control
set num_threads=1
save v(xtop.xbias.nsrc)
tran 0.2u 1500u

* ------------------------------------------------------------------------------
* PTAT current
* ------------------------------------------------------------------------------
* v(nsrc) is the PTAT current times R1.
meas tran fast_20  find v(xtop.xbias.nsrc) at=21u
meas tran fast_end find v(xtop.xbias.nsrc) at=150u
meas tran slow_20  find v(xtop.xbias.nsrc) at=1370u
meas tran slow_end find v(xtop.xbias.nsrc) at=1500u

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* A running core holds nsrc at n Vt ln 8, from 62 mV at ss_cold to 107 mV at
* ff_hot. Below 20 mV the core never started and has no settled value, so the
* ratio is printed as 0.
let floor     = 20m
let ratio_1us = 0
let ratio_1ms = 0
if fast_end gt floor
  let ratio_1us = fast_20/fast_end
end
if slow_end gt floor
  let ratio_1ms = slow_20/slow_end
end

print ratio_1us ratio_1ms

* last time point outside 0.5% of the settled value, ramp end to 150 us
if fast_end gt floor
  let outside   = abs(v(xtop.xbias.nsrc) - fast_end) gt 0.005*fast_end
  let last_out  = vecmax(time * outside * (time lt 150u))
  let settle_us = 0
  if last_out gt 1u
    let settle_us = (last_out - 1u)*1e6
  end
  print settle_us
end
.endc
.end
