decision: detector decision time after a trim step near its edge
* ------------------------------------------------------------------------------
* decision.sp  detector decision time against overdrive in calibration
* ------------------------------------------------------------------------------
* The core is held in calibration with x on the reference through its
* switch, as during the search. A series source offsets the reference by a
* fraction of a code, which also moves VM by a quarter of it. Every edge is
* therefore found as an offset at a given code, and one code is the
* difference between the edge offsets at two neighbouring codes.

.param overdrive = 0.35
.param span      = 0
.param rail      = 5.5

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vrail   rail_src 0        {rail}
rrail   rail_src vdd      1
vvref   vref_src 0        {vref}
voffset vref_off vref_src pwl(0 0)
rvref   vref_off vref     200

* The control section cannot read a .param, so it reads the overdrive here.
voverdrive overdrive 0 {overdrive}
vspan      span      0 {span}

* ------------------------------------------------------------------------------
* Calibration state
* ------------------------------------------------------------------------------
* Rtop open, x on the reference, hysteresis held in the window
vcal    cal      0       {rail}
vcaln   cal_n    0       0
vhys    hyst     0       {rail}
vhysn   hyst_n   0       0

* Trim bits at 1.8 V, set by the control section, through the level
* shifters of the top, each with 2 ns edges as the logic's bridge gives
vvccd   vccd     0       {vlogic}
vb6     b6       0       pwl(0 0)
vb5     b5       0       pwl(0 0)
vb4     b4       0       pwl(0 0)
vb3     b3       0       pwl(0 0)
vb2     b2       0       pwl(0 0)
vb1     b1       0       pwl(0 0)
vb0     b0       0       pwl(0 0)
xls6    vdd 0 vccd b6 tp6 tn6 uvov_lsup
xls5    vdd 0 vccd b5 tp5 tn5 uvov_lsup
xls4    vdd 0 vccd b4 tp4 tn4 uvov_lsup
xls3    vdd 0 vccd b3 tp3 tn3 uvov_lsup
xls2    vdd 0 vccd b2 tp2 tn2 uvov_lsup
xls1    vdd 0 vccd b1 tp1 tn1 uvov_lsup
xls0    vdd 0 vccd b0 tp0 tn0 uvov_lsup

* ------------------------------------------------------------------------------
* Core and bias
* ------------------------------------------------------------------------------
xbias vdd 0 nbias pbias ncas pcas bias_ok uvov_bias
xcore vdd 0 vref out hyst hyst_n cal cal_n tp6 tp5 tp4 tp3 tp2 tp1 tp0
+     tn6 tn5 tn4 tn3 tn2 tn1 tn0 nbias pbias ncas pcas uvov_core

* Schmitt gate of the flag, 24 um2 of thick oxide at 2.98 fF/um2, and the
* top's 5 fF of wire
cout  out 0 76f

.include $ROOT/cells/uvov_core.spice
.include $ROOT/cells/uvov_bias.spice

.control
set num_threads=1

* trim bits, most significant first
set bits = ( 6 5 4 3 2 1 0 )

* Every analysis opens a plot of its own, so the search keeps its vectors in
* the const plot, which every plot sees, and reads each result from the
* analysis's plot by name.
save v(out) v(xcore.u) v(vdd) v(vccd) v(overdrive) v(span)
op
set last = $curplot
setplot const
let rail = {$last}.v(vdd)
let half = rail/2
let logic = {$last}.v(vccd)
let f    = {$last}.v(overdrive)
let far  = {$last}.v(span)
let top  = 0
foreach bit $bits
  let top = 2*top + 1
end

* ------------------------------------------------------------------------------
* Code kept by the search
* ------------------------------------------------------------------------------
* As in the logic, a trial that leaves out low (the detector conducting) is
* too high and its bit is cleared.
let code   = 0
let weight = (top + 1)/2
foreach trial $bits
  let try = code + weight
  foreach bit $bits
    let level = logic*(floor(try/2^$bit) - 2*floor(try/2^($bit + 1)))
    alter @vb{$bit}[pwl] = [ 0 $&level ]
  end
  op
  set last = $curplot
  setplot const
  let out_now = {$last}.v(out)
  if out_now gt half
    let code = try
  end
  let weight = weight/2
end
let code_kept = code

* ------------------------------------------------------------------------------
* Edge offsets at the kept code and the next one
* ------------------------------------------------------------------------------
* The edge is bisected to 1 uV of offset between -60 and +60 mV, where out
* is high below the edge and low above it.
let edges = vector(2)
let k = 0
while k < 2
  let try = code_kept + k
  foreach bit $bits
    let level = logic*(floor(try/2^$bit) - 2*floor(try/2^($bit + 1)))
    alter @vb{$bit}[pwl] = [ 0 $&level ]
  end
  let low  = -60m
  let high = 60m
  alter @voffset[pwl] = [ 0 $&low ]
  op
  set last = $curplot
  setplot const
  let out_low = {$last}.v(out)
  alter @voffset[pwl] = [ 0 $&high ]
  op
  set last = $curplot
  setplot const
  let out_high = {$last}.v(out)
  if out_low lt half or out_high gt half
    echo no detector edge between -60 and +60 mV of offset at code $&try
    quit 1
  end
  while high - low gt 1u
    let middle = (low + high)/2
    alter @voffset[pwl] = [ 0 $&middle ]
    op
    set last = $curplot
    setplot const
    let out_now = {$last}.v(out)
    if out_now gt half
      let low = middle
    else
      let high = middle
    end
  end
  let edges[k] = (low + high)/2
  let k = k + 1
end
let code_step = edges[0] - edges[1]

* U of one code, the next code less the kept one, at the kept code's edge
let edge_kept = edges[0]
alter @voffset[pwl] = [ 0 $&edge_kept ]
let u_codes = vector(2)
let k = 0
while k < 2
  let try = code_kept + k
  foreach bit $bits
    let level = logic*(floor(try/2^$bit) - 2*floor(try/2^($bit + 1)))
    alter @vb{$bit}[pwl] = [ 0 $&level ]
  end
  op
  set last = $curplot
  setplot const
  let u_now = {$last}.v(xcore.u)
  let u_codes[k] = u_now
  let k = k + 1
end
let lsb_mv = 1000*(u_codes[1] - u_codes[0])

* ------------------------------------------------------------------------------
* Steps
* ------------------------------------------------------------------------------
* Every step ends overdrive codes beyond the kept code's edge and starts from
* span = floor(overdrive) + 1 codes back, the nearest code on the other side,
* or from the span given, as far as a trial of the search lies before it.
* The first two steps move the code, up from the kept code less span and
* down from the kept code plus span, with the offset held. The last two
* hold the kept code and step the offset by span codes, which shows the
* detector without the code edge. Each step is parked 10 us on its far side
* and watched for 20 us.
let span     = floor(f) + 1
if far gt span
  let span = far
end
let from_low = code_kept - span
let from_top = code_kept + span
if from_low lt 0 or from_top gt top
  echo steps of $&span codes leave the trim range at code $&code_kept
  quit 1
end
let offset_up        = edges[0] + f*code_step
let offset_down      = edges[0] - f*code_step
let offset_up_from   = offset_up - span*code_step
let offset_down_from = offset_down + span*code_step

let starts = vector(4)
let starts[0] = 10u
let starts[1] = 40u
let starts[2] = 70u
let starts[3] = 100u
let edge = 2n

* code up, park above, code down, park below, offset up, park above, offset down
let t1 = starts[0]
let t2 = starts[1] - 10u
let t3 = starts[1]
let t4 = starts[2] - 10u
let t5 = starts[2]
let t6 = starts[3] - 10u
let t7 = starts[3]
let e1 = t1 + edge
let e2 = t2 + edge
let e3 = t3 + edge
let e4 = t4 + edge
let e5 = t5 + edge
let e6 = t6 + edge
let e7 = t7 + edge
foreach bit $bits
  let b_low  = logic*(floor(from_low/2^$bit) - 2*floor(from_low/2^($bit + 1)))
  let b_kept = logic*(floor(code_kept/2^$bit) - 2*floor(code_kept/2^($bit + 1)))
  let b_top  = logic*(floor(from_top/2^$bit) - 2*floor(from_top/2^($bit + 1)))
  alter @vb{$bit}[pwl] = [ 0 $&b_low $&t1 $&b_low $&e1 $&b_kept $&t2 $&b_kept $&e2 $&b_top $&t3 $&b_top $&e3 $&b_kept ]
end
alter @voffset[pwl] = [ 0 $&offset_up $&t2 $&offset_up $&e2 $&offset_down $&t4 $&offset_down $&e4 $&offset_up_from $&t5 $&offset_up_from $&e5 $&offset_up $&t6 $&offset_up $&e6 $&offset_down_from $&t7 $&offset_down_from $&e7 $&offset_down ]
tran 10n 120u 0 20n

* ------------------------------------------------------------------------------
* Decision times
* ------------------------------------------------------------------------------
* Each time runs from the middle of the 2 ns edge, ahead of the level
* shifters for a code step, to the last crossing of half the rail by out.
* The code edge itself kicks U for some tens of nanoseconds and can carry
* out across and back, so the last crossing is the decision. out must lie
* on the far side before each step and on the near side 20 us after it.
let times = vector(4)
let k = 0
while k < 4
  let t_step = starts[k]
  let t_last = t_step + 20u - 10n
  meas tran level_before find v(out) at=$&t_step
  meas tran level_after  find v(out) at=$&t_last
  let high_before = level_before gt half
  let high_after  = level_after gt half
  let out_rises   = k - 2*floor(k/2)
  if high_before eq out_rises or high_after ne out_rises
    echo no decision within 20 us of the step at $&t_step
    quit 1
  end
  meas tran crossed when v(out)=$&half cross=last from=$&t_step to=$&t_last
  let times[k] = 1e6*(crossed - t_step - edge/2)
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let code_step_mv   = 1000*code_step
let code_up_us     = times[0]
let code_down_us   = times[1]
let offset_up_us   = times[2]
let offset_down_us = times[3]
print code_kept lsb_mv code_step_mv code_up_us code_down_us offset_up_us offset_down_us
.endc
.end
