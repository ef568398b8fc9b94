repower: calibrated code after a rail-off and after rail dips during the search
* ------------------------------------------------------------------------------
* repower.sp  calibration after rail-off and during rail dips
* ------------------------------------------------------------------------------
* One transient holds four calibrations, since a reset does not restart the
* logic library. The first is a cold start. The second follows a climb to
* 2.85 V, a rail-off of t_off and a 1 us ramp back, with enable raised at
* 3.0 V. The third and fourth are started at the corner's rail, and the
* rail falls during bit 4 of the search, to 0 V and to 2.75 V for 5 us.
* Each code is read 0.5 us before enable next falls, at least 48 us after
* it rose.

.param t_off = 5u

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
.param t_en    = {3.0/vdd*1u}
* t_off reaches the schedule through t_dark, since signoff looks for the
* parameter in braces of its own
.param t_dark  = {t_off}
.param t_back  = {61u + t_dark}
.param t_cal3  = {t_back + 52u}
.param t_cal4  = {t_cal3 + 70u}
.param t_dip3  = {t_cal3 + 12u}
.param t_dip4  = {t_cal4 + 12u}
.param t_end   = {t_cal4 + 62u}

vrail rail_src 0 pwl(0 0  1u {vdd}  52u {vdd}  53u 2.85  60u 2.85  60.1u 0
+                    {t_back} 0  {t_back+1u} {vdd}
+                    {t_dip3} {vdd}  {t_dip3+0.1u} 0  {t_dip3+5u} 0  {t_dip3+6u} {vdd}
+                    {t_dip4} {vdd}  {t_dip4+0.1u} 2.75  {t_dip4+5u} 2.75  {t_dip4+5.1u} {vdd}
+                    {t_end} {vdd})
ven   en_b     0 pwl(0 {vlogic}  {t_en} {vlogic}  {t_en+10n} 0  50u 0  50.01u {vlogic}
+                    {t_back+t_en} {vlogic}  {t_back+t_en+10n} 0
+                    {t_cal3-2u} 0  {t_cal3-1.99u} {vlogic}  {t_cal3} {vlogic}  {t_cal3+10n} 0
+                    {t_cal4-2u} 0  {t_cal4-1.99u} {vlogic}  {t_cal4} {vlogic}  {t_cal4+10n} 0)

.include $ROOT/benches/uvov_harness.spice

* The run's length follows t_off, so the analysis is a card, not a command.
.tran 0.2u {t_end}

.control
save v(vdd) v(en) v(xtop.trim_p6) v(xtop.trim_p5) v(xtop.trim_p4) v(xtop.trim_p3) v(xtop.trim_p2)
+    v(xtop.trim_p1) v(xtop.trim_p0) v(ready) v(vccd)
run

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
* Each calibration is read 0.5 us before enable falls, and the last one at
* the end. A calibration that has not raised ready reads as 128 codes off.
meas tran vl    find v(vccd) at=5u
let half = vl/2
meas tran t_ref when v(en)=half fall=1
meas tran t_rep when v(en)=half fall=2
meas tran t_dip when v(en)=half fall=3
let t_sag = time[length(time) - 1]
let reads = vector(4)
let reads[0] = t_ref - 0.5u
let reads[1] = t_rep - 0.5u
let reads[2] = t_dip - 0.5u
let reads[3] = t_sag - 0.5u
let codes = vector(4)
let k = 0
while k < 4
  let t_read = reads[k]
  meas tran rail_k find v(vdd) at=$&t_read
  meas tran ready_k find v(ready) at=$&t_read
  let code_k = 0
  let weight = 64
  foreach bit 6 5 4 3 2 1 0
    meas tran level find v(xtop.trim_p$bit) at=$&t_read
    if level gt rail_k/2
      let code_k = code_k + weight
    end
    let weight = weight/2
  end
  if ready_k lt half
    let code_k = 256
  end
  let codes[k] = code_k
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let code_cold     = codes[0]
let code_repower  = codes[1]
let code_dip      = codes[2]
let code_sag      = codes[3]
let repower_error = abs(code_repower - code_cold)
let dip_error     = max(abs(code_dip - code_cold), abs(code_sag - code_cold))
print code_cold code_repower code_dip code_sag repower_error dip_error
.endc
.end
