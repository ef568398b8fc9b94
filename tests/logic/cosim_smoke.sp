UV/OV supervisor logic through d_cosim
* ------------------------------------------------------------------------------
* cosim_smoke.sp  d_cosim smoke test of the logic wrapper
* ------------------------------------------------------------------------------
* The library path is taken from the working directory, so the deck is run
* from the project root.

.param edge = 44

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

vclk clk_a 0 pulse(0 1 0 1n 1n 499n 1u)
ven  en_a  0 pulse(0 1 2.3u 1n 1n 1 2)
vok  ok_a  0 1

ain [clk_a en_a det_a ok_a] [clk en det ok] input_bridge
.model input_bridge adc_bridge in_low=0.4 in_high=0.6 rise_delay=1n fall_delay=1n

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

actrl [ok det en clk] [ready hold cal trim6 trim5 trim4 trim3 trim2 trim1 trim0] uvov_ctrl
.model uvov_ctrl d_cosim simulation="build/logic/uvov_ctrl_cosim.so" delay=1n

aout [ready hold cal trim6 trim5 trim4 trim3 trim2 trim1 trim0]
+    [ready_a hold_a cal_a t6 t5 t4 t3 t2 t1 t0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5
+      t_rise=10n t_fall=10n

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
* The detector conducts while the code is at or above the edge code.

bcode code  0 v = 64*v(t6) + 32*v(t5) + 16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0)
bdet  det_a 0 v = (v(cal_a) > 0.5) && (v(code) > edge - 0.5) ? 1 : 0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* A failed measure keeps its old value, so each starts at -1 and the run
* exits with status 1 if any is still negative.

.control
set num_threads=1
save code ready_a cal_a hold_a
tran 10n 35u

let reset_code = -1
let ready_time = -1
let final_code = -1
let final_cal  = -1
let final_hold = -1
meas tran reset_code find v(code)    at=2u
meas tran ready_time when v(ready_a)=0.5 rise=1
meas tran final_code find v(code)    at=34u
meas tran final_cal  find v(cal_a)   at=34u
meas tran final_hold find v(hold_a)  at=34u

if reset_code < 0 | ready_time < 0 | final_code < 0 | final_cal < 0 | final_hold < 0
  echo measure failed
  quit 1
end

let ready_cycles = floor((ready_time - 2.3u) / 1u) + 1
echo reset_code   = $&reset_code
echo ready_cycles = $&ready_cycles
echo final_code   = $&final_code
echo final_cal    = $&final_cal
echo final_hold   = $&final_hold
quit 0
.endc

.end
