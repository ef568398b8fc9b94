edges: fault edges at slow crossings of both trips in both directions
* ------------------------------------------------------------------------------
* edges.sp  fault edges per slow trip crossing
* ------------------------------------------------------------------------------
* Coarse ramps at 10 mV/us find each of the four trips after calibration and
* hold it. Fine ramps at 2 mV/us then cross each held trip again, from 8 mV
* before it to 4 mV beyond it, on a 5 ns time grid, and the fault edges of
* each fine crossing are counted. A coarse trip lags the slow one by the
* flag delay, at most about 3 mV at 10 mV/us, so each fine ramp straddles it.

* ------------------------------------------------------------------------------
* Coarse schedule
* ------------------------------------------------------------------------------
* UV falling 3.00 to 2.82 V from 32 us, UV rising 2.82 to 3.11 V from 51 us,
* OV rising 3.42 to 4.18 V from 83 us, OV falling 4.18 to 3.26 V from 160 us.
vschedule schedule 0 pwl(0 0  1u {vdd}  30u {vdd}  32u 3.00   50u 2.82   51u 2.82
+                        80u 3.11   83u 3.42  159u 4.18  160u 4.18  252u 3.26  320u 3.26)

* ------------------------------------------------------------------------------
* Fine crossings
* ------------------------------------------------------------------------------
* Each weight moves the rail onto its held trip plus offset in 2 us, while
* the offset waits 8 mV before the trip; the offset then runs 12 mV in 6 us
* and holds 1 us. No move between fine ramps crosses a trip, since each
* hysteresis is 60 mV or more.
vw_uf w_uf 0 pwl(0 0  252u 0  254u 1  261u 1  263u 0)
vw_ur w_ur 0 pwl(0 0  261u 0  263u 1  270u 1  272u 0)
vw_or w_or 0 pwl(0 0  270u 0  272u 1  279u 1  281u 0)
vw_of w_of 0 pwl(0 0  279u 0  281u 1)
vo_uf o_uf 0 pwl(0  0.008  254u  0.008  260u -0.004)
vo_ur o_ur 0 pwl(0 -0.008  263u -0.008  269u  0.004)
vo_or o_or 0 pwl(0 -0.008  272u -0.008  278u  0.004)
vo_of o_of 0 pwl(0  0.008  281u  0.008  287u -0.004)

brail rail_src 0 v = (1 - v(w_uf) - v(w_ur) - v(w_or) - v(w_of))*v(schedule)
+                    + v(w_uf)*(v(h_uf) + v(o_uf)) + v(w_ur)*(v(h_ur) + v(o_ur))
+                    + v(w_or)*(v(h_or) + v(o_or)) + v(w_of)*(v(h_of) + v(o_of))

* ------------------------------------------------------------------------------
* Time grid
* ------------------------------------------------------------------------------
* A time point every 5 ns through each fine ramp and its hold, so a 20 ns
* pulse of fault has three points or more.
vgrid_uf grid_uf 0 pulse(0 1 253.9u 5n 5n 5n 20n 355)
vgrid_ur grid_ur 0 pulse(0 1 262.9u 5n 5n 5n 20n 355)
vgrid_or grid_or 0 pulse(0 1 271.9u 5n 5n 5n 20n 355)
vgrid_of grid_of 0 pulse(0 1 280.9u 5n 5n 5n 20n 355)
rgrid_uf grid_uf 0 1meg
rgrid_ur grid_ur 0 1meg
rgrid_or grid_or 0 1meg
rgrid_of grid_of 0 1meg

ven en_b 0 pwl(0 {vlogic} {3.0/vdd*1u} {vlogic} {3.0/vdd*1u+10n} 0)

.include $ROOT/benches/uvov_harness.spice

* ------------------------------------------------------------------------------
* Trip track-and-hold
* ------------------------------------------------------------------------------
* Each capacitor follows the rail inside its coarse ramp until the flag
* first changes state there, and keeps the rail's value from then on.
evdd_copy vdd_copy 0 vdd 0 1
vn_uf n_uf 0 pwl(0 0  31.9u 0  32u 1  50u 1  50.1u 0)
vn_ur n_ur 0 pwl(0 0  50.9u 0  51u 1  80u 1  80.1u 0)
vn_or n_or 0 pwl(0 0  82.9u 0  83u 1 159u 1 159.1u 0)
vn_of n_of 0 pwl(0 0 159.9u 0 160u 1 252u 1 252.1u 0)
bg_uf g_uf 0 v = v(n_uf)*(1 - v(k_uf))
bg_ur g_ur 0 v = v(n_ur)*(1 - v(k_ur))
bg_or g_or 0 v = v(n_or)*(1 - v(k_or))
bg_of g_of 0 v = v(n_of)*(1 - v(k_of))
s_uf vdd_copy h_uf g_uf 0 track_switch
s_ur vdd_copy h_ur g_ur 0 track_switch
s_or vdd_copy h_or g_or 0 track_switch
s_of vdd_copy h_of g_of 0 track_switch
c_uf h_uf 0 1n
c_ur h_ur 0 1n
c_or h_or 0 1n
c_of h_of 0 1n
.model track_switch sw(vt=0.5 vh=0.05 ron=1 roff=1e12)

* Latches of the first flag change in each coarse window, set once fault
* passes half its rail in the window's own direction. They leak through
* 1 GOhm, a time constant of 10 ms, only so the operating point starts them
* at 0 V.
bf_uf f_uf 0 v = v(n_uf)*(v(fault) > v(vccd)/2 ? 1 : 0)
bf_ur f_ur 0 v = v(n_ur)*(v(fault) < v(vccd)/2 ? 1 : 0)
bf_or f_or 0 v = v(n_or)*(v(fault) > v(vccd)/2 ? 1 : 0)
bf_of f_of 0 v = v(n_of)*(v(fault) < v(vccd)/2 ? 1 : 0)
s_kuf one k_uf f_uf 0 track_switch
s_kur one k_ur f_ur 0 track_switch
s_kor one k_or f_or 0 track_switch
s_kof one k_of f_of 0 track_switch
c_kuf k_uf 0 10p
c_kur k_ur 0 10p
c_kor k_or 0 10p
c_kof k_of 0 10p
r_kuf k_uf 0 1g
r_kur k_ur 0 1g
r_kor k_or 0 1g
r_kof k_of 0 1g
vone one 0 1

.control
save v(fault) v(vdd) v(vccd) v(h_uf) v(h_ur) v(h_or) v(h_of)
tran 0.2u 288u

* ------------------------------------------------------------------------------
* Held trips
* ------------------------------------------------------------------------------
* A trip held at a band's end was not found inside it, so the fine ramps
* would miss it, and the run fails.
meas tran vl   find v(vccd) at=5u
meas tran uv_f find v(h_uf) at=251u
meas tran uv_r find v(h_ur) at=251u
meas tran ov_r find v(h_or) at=251u
meas tran ov_f find v(h_of) at=251u
let half = vl/2
set left = ( )
if uv_f gt 2.99 or uv_f lt 2.83
  set left = ( $left uv_f )
end
if uv_r lt 2.83 or uv_r gt 3.10
  set left = ( $left uv_r )
end
if ov_r lt 3.43 or ov_r gt 4.17
  set left = ( $left ov_r )
end
if ov_f gt 4.17 or ov_f lt 3.27
  set left = ( $left ov_f )
end
if $#left gt 0
  echo trips outside their coarse bands: $left
  quit 1
end

* ------------------------------------------------------------------------------
* Edges
* ------------------------------------------------------------------------------
* An edge is a change of side of half the flag's rail between time points.
* Each fine crossing is counted from the start of its ramp to the start of
* the next one; a crossing with no edge did not happen and fails the run.
let high = v(fault) gt half
let n = length(high)
let change = abs(high[1,n-1] - high[0,n-2])
let at = time[1,n-1]
let edges_uf = mean(change*(at ge 254u)*(at lt 263u))*(n-1)
let edges_ur = mean(change*(at ge 263u)*(at lt 272u))*(n-1)
let edges_or = mean(change*(at ge 272u)*(at lt 281u))*(n-1)
let edges_of = mean(change*(at ge 281u))*(n-1)
let edges_uf = floor(edges_uf + 0.5)
let edges_ur = floor(edges_ur + 0.5)
let edges_or = floor(edges_or + 0.5)
let edges_of = floor(edges_of + 0.5)
if edges_uf eq 0 or edges_ur eq 0 or edges_or eq 0 or edges_of eq 0
  echo a fine ramp crossed no trip
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let flag_edges = edges_uf
foreach count edges_ur edges_or edges_of
  if $count gt flag_edges
    let flag_edges = $count
  end
end
print uv_f uv_r ov_r ov_f edges_uf edges_ur edges_or edges_of flag_edges
.endc
.end
