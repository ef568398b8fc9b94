..
   ---------------------------------------------------------------------------
   design_notes.rst  first-cut operating point and design failures
   ---------------------------------------------------------------------------

=============================
UV/OV Supervisor Design Notes
=============================

1 Operating Point
=================

The first cut lands away from the planned operating point in a few places.
The figures below come from DC sweeps of the core and bias at tt, 27 C, with
the code fixed at 44 (the calibrated code of the tt trip run) and the
hysteresis state on, and from the model bench at tt where a row says so.

============================  ==============  ================================
Quantity                      Plan            First cut
============================  ==============  ================================
X at 2.90 V                   1.200 V         1.193 V (kX = 1.2/2.925)
U at 2.90 V                   1.03 V          1.098 V
A at 2.90 V                   0.45 V          0.469 V
L at 2.90 V (kL)              0.28 V (0.097)  0.268 V (0.090)
Detector Vgs at its trip      0.17 V          0.20 V at 4 Iu
Follower level shift          0.58 V          0.629 V at 8 Iu
Follower gain dA/dU           0.83            0.77 at 2.7 V, 0.70 at 2.9 V
Trip gain g (fit, DC sweeps)  0.83            0.57
S (fit, DC sweeps)            0.575 V         0.365 V
VM with no clamp current      0.367 V         0.283 V
Vc (A clamped, 3.3 V rail)    0.56 V          0.553 V
Code 32 trip (model bench)    3.10 V          3.11 V
Step at 2.90 V (model bench)  16.0 mV         15.8 mV
String                        1.2 MOhm        480 kOhm
Calibrated code               44              44
============================  ==============  ================================

The trip gain g is lower than the follower's own gain because the detector's
source sits on L, so its body effect adds to kL, and because the clamp
already conducts near the UV trip. S and g are refitted from the core at tt
whenever the core changes, and cells/gen_divider.py sizes the ladder from
them.

2 Design Failures
=================

Each failure below was met in a simulation of this design, with its cause and
its fix.

2.1 Trim steps too large
------------------------

The first ladder, sized with the plan's g of 0.83, stepped 20 mV at 2.90 V.
The cause is the detector's body effect, which the plan's g leaves out. The
ladder is now sized from S and g fitted to core trips at codes 32, 44 and 63.

2.2 S spread over corners
-------------------------

With a follower of W/L 0.8 at 8 Iu, S at ss_cold was 10% above tt, so code 63
reached 2.885 V only. The follower was below enough of its zero-temperature
point. At W/L 0.6 its PTAT overdrive cancels more of the two native
thresholds' drift. A sweep of follower and detector alone, with ideal PTAT
currents, put U - L at the trip within +4.9% and -0.6% of tt, and in the
core code 63 now reaches 2.825 V at ss_cold (DC sweep).

2.3 Headroom under X
--------------------

The larger S pushed kU at code 63 close to kX. kL was lowered from 0.100 to
0.090 and VM from 0.306 to 0.24 of vref to keep the OV trip near 3.8 V.

2.4 Step and hysteresis at ff_hot
---------------------------------

With code 32 at 3.10 V the step at ff_hot reached 18.1 mV, and the OV
hysteresis 148 mV. Code 32 now sits at 3.15 V with a 16.0 mV design step, the
hysteresis device is 8.5 um against 32 um, and the hysteresis segment pair is
2 codes.

2.5 Relaxation oscillation above the OV trip
---------------------------------------------

With an L sink that drew a constant 4 Iu, the flag toggled every 0.4 us for
rails between 3.79 and 4.0 V. When the detector turned off, the sink pulled L
down by 30 mV before the capacitor at L settled, three times the 9 mV of
hysteresis from the parallel device, so the detector turned on again. The
sink is now a mirror of the detector's own current, so L sees no net current
in either state.

2.6 Oscillation at A near the clamp onset
-----------------------------------------

With an 18 Iu limit on the detector's mirror, A oscillated by 70 mV between
3.46 and 3.72 V. Once the limit acted, the cascode left saturation and the
detector's drain coupled into A, which the clamp holds through about 40 kOhm.
A now carries 1 pF, and the limit is 40 Iu, so it stays in triode up to the
clamp onset.

2.7 Detector latched on by its sink
-----------------------------------

A half copy doubled in the NMOS mirror returned slightly more than the
detector's current, and through the 43 kOhm at L that latched the detector on
up to 5 V. The sink now takes a full copy at a ratio of 0.92.

2.8 Sink ratio and the OV trip
------------------------------

Each 1% of sink ratio moves the OV trip by about 17 mV, since the net current
into L flows through 39 kOhm and kL divides it. With mirror devices of 8 to
20 um2 the ratio had a sigma near 8%, and the OV trip at tt spread beyond
4.06 V over ten samples. The mirror is now 32 um2 of PMOS and 150 um2 of NMOS
a device (about 2% sigma), and its nominal ratio is 0.96, so a latch needs
more than four sigma.

2.9 Calibration point
---------------------

The calibrated falling trip lands below the calibration point. The
reference's 200 Ohm and the reference switch lower x during calibration, and
the net current into L sees 34 kOhm there against 39 kOhm in normal
operation. Over ten samples at tt the mean landed 25 mV low, so kX is set for
2.925 V.

2.10 Carry steps
----------------

Segments that carried 250 Ohm for switches of W 20 left the 31 to 32 step at
0.23 of a code during calibration, since those switches give 140 Ohm with a
3.3 V gate. The switches are W 40 and the segments carry 105 Ohm, between the
88 Ohm of calibration and the 120 Ohm at a 2.9 V rail, so that step is 0.73 of
a code (settle bench at tt).

2.11 Fault flag at a low rail
-----------------------------

A weak pull-up over an NMOS stack released the fault at rails of 0.76 to
1.16 V, because the thick-oxide thresholds are 0.58 to 0.91 V. The flag was
then given a rail sense (PMOS against vccd, trip at vccd plus a PMOS
threshold, 2.58 to 2.64 V over corners) in its gate. The sense tracked vccd
one for one, so vccd at 1.62 V with tt devices released the fault already at
2.36 V. Only the three corners, where vccd follows the process, held the
2.4 V margin. Section 2.19 records why the sense was replaced.

2.12 Schmitt and level shifter
------------------------------

The Schmitt inverter drew 89 uA while its input sat between its trips, and is
now built with L 4 and 5 (9 uA, 13 ns to the flag). The level shifter with
0.6 um pull-downs took 75 ns at ss_cold with a 5.5 V rail, and has 4 um
pull-downs now (2.8 ns).

2.13 Logic outputs before the first clock
-----------------------------------------

With enable low from time zero, no register of the logic saw a reset before
the first clock edge, so Icarus showed 18 unknown output bits. The outputs are
gated by enable as well as reset by it.

2.14 OV spread from the clamp current
-------------------------------------

With mismatch at tt the OV trip spread from 3.70 V to beyond 4.06 V. The
clamp current was the difference of a 9 Iu PMOS mirror and an 8 Iu NMOS
mirror, each with a few mV of threshold mismatch on small devices, so its
sigma was about half of its 1 Iu. The drain limit now comes from nine NMOS
units beside the eight of the sink, through a 1:1 PMOS mirror of 400 um2
devices, and the native clamp and detector units are 64 um2. The OV trip at
tt then spread 3.66 to 3.80 V (sigma 52 mV) over ten samples.

2.15 Unit current spread
------------------------

A sample at ss_cold and ff_hot ran out of trim at code 63. The beta
multiplier's 16 um2 PMOS mirror and 20 um2 NMOS units let Iu move by about
4% per sigma, and S and the OV trip move with it. The bias mirror is now
256 um2 and its NMOS units 80 um2, and code 32 moved back to 3.11 V, which
leaves code 63 at 2.773 V at ss_cold (DC sweep).

2.16 Decisions near the edge
----------------------------

With the search judging each bit 2 us after setting it, the calibrated trip
at tt had a sigma of 14.8 mV over ten samples. A trial within about 20 mV of
rail from the edge leaves the detector a few mV of overdrive, at which it
needs more than 2 us to turn, so det was read before it settled. Each bit now
has a third settle cycle, 36 cycles in all, and the sigma fell to 10.1 mV.

2.17 Flag delay
---------------

The first cut flagged 663 ns after the UV step and 397 ns after the OV step
at tt. Four changes brought the OV step to 110 ns at tt (85 to 142 ns over
the corners in the make test run of the README): a small quarter copy into
node c, since a large one in triode loaded it; mirror devices for the L sink
of 32 um2 rather than 128 um2, which had slowed dp; gate decoupling on nbias
and pbias, since a rail step moved every current for microseconds; and a
gain stage with its threshold 1 V below the rail, since both timed edges are
c falling. The UV step still takes 487 ns at tt (443 to 559 ns over the
corners, same run). The clamp already carries 0.31 uA of its 1 uA at the UV
trip (tt, code 44, DC sweep), against the 5% the plan allows, and the
follower's gain over the same sweep falls from 0.77 at 2.7 V to 0.70 at
2.9 V. The detector is left with about 10 mV of
overdrive 100 mV below the trip.

A cascoded NMOS comparator, a quarter copy from kd against 1 Iu, was tried
next and was slower (576 ns at UV, 285 ns at OV, tt). With a probe in the
cascode it showed that the detector's current falls from 5.2 uA to 3.95 uA
within 100 ns of the step but only to 3.3 uA by 550 ns, while A drifts down
by 6 mV, so the comparator is not what limits the UV edge. A wider gap
between the clamp level and A at the UV trip, kL (V_OV - V_UV), and a stiffer
A are the open fixes.

2.18 L sink without a cascode
-----------------------------

The plan cascodes both the load and the L sink. The detector's drain is
cascoded, but the L sink is a plain long-channel mirror (L 4 um): L sits at
0.24 to 0.36 V over the trip range, which leaves too little room for a second
device in weak inversion at the low end of the rail. Its output resistance
enters only through the sink ratio, whose spread is set by mismatch.

2.19 Low-rail guard tracking vccd
---------------------------------

The rail sense of section 2.11 also set the UV trip at cold corners with a
high vccd, as runs in the review of the first landing showed. At ss, -40 C and
vccd 1.98 V it tripped at 3.020 V on a falling rail, above the detector, so
the flag read a UV trip of 3.014 V with 5.9 mV of hysteresis. At ff, -40 C and
vccd 1.98 V it tripped at 2.916 V, above the detector's 2.891 V. The cause is
the reference, since vccd plus one PMOS threshold moves with vccd and with the
threshold's own spread of about 0.3 V.

The sense is replaced by a low-rail guard whose trip is a difference of
thresholds over a resistor ratio. A 5.5 MOhm res_high_po string puts a
thick-oxide NMOS on 0.48 of the rail and a native NMOS on 0.19. A PMOS mirror
on vccd copies the native's current onto the thick-oxide drain, and an
inverter on vccd gives rail_ok, which takes the rail sense's place in the
fault gate. The guard releases where the two currents are equal, which is
where the 0.29 of the rail between the taps equals the difference of the two
gate voltages, about 0.75 V. The widths of 0.95 and 1.2 um at L 10 were chosen
by DC sweeps of the guard over the corners and crossings, since the ratio of
the two widths sets how that difference drifts with temperature and corner.
While rail_ok is high, 1.6% of the string is shorted for the guard's own
hysteresis.

Three choices came from failed runs. With both devices at L 20 and no
capacitors on the string, the guard lagged the 0.55 V/us ramp of the flag
block test by 220 to 280 mV, releasing at 2.81 to 2.83 V and asserting at
2.26 to 2.35 V against that test's bounds of 2.8 and 2.4 V. At L 10 the
current doubles and the gate capacitance on the comparator node halves. Kit
capacitors across the string make the taps follow fast ramps, and the top
one is 15% larger than the divider ratio asks, so the taps lead a ramp by
about as much as the comparator lags it. The mirror's mismatch then set most
of the release's spread, with a sigma of 46 mV at W/L 8 (30 samples at tt,
DC sweeps of the flag alone), and a mirror made longer for matching lost its
headroom at vccd 1.62 V (at W/L 0.5 the release fell by 90 mV there). The
mirror is W/L 8 with 94 kOhm in each source, which cuts the sigma to 19 mV.
Over 20 samples it was 14 mV at ss_cold and 21 mV at ff_hot.

The guard bench ramps the rail at 10 mV/us with every other fault input held
good. The table gives its levels at vccd 1.62 and 1.98 V, at the three
corners and at crossings run in a configuration that adds them to the
sign-off corners. Every run read the fault high and rail_ok low at 1.0 V.

==========================================  ==============  ==============
Corner                                      Release (V)     Assert (V)
==========================================  ==============  ==============
tt                                          2.583 to 2.599  2.532 to 2.537
ss_cold                                     2.578 to 2.596  2.522 to 2.534
ff_hot                                      2.614 to 2.626  2.558 to 2.562
ss, 125 C, high and low passives            2.579 to 2.593  2.518 to 2.528
ff, -40 C, low and high passives            2.574 to 2.609  2.540 to 2.552
ff, 125 C, 3.1 V rail, low passives         2.614 to 2.626  2.558 to 2.562
ss, 27 C, low and high passives             2.571 to 2.589  2.514 to 2.526
ff, 27 C, low and high passives             2.582 to 2.608  2.538 to 2.548
==========================================  ==============  ==============

The guard's hysteresis on that ramp is 34 to 67 mV. On the 0.55 V/us ramp of
the flag block test it releases at 2.626 to 2.682 V and asserts at 2.454 to
2.518 V at the three corners. The trip bench at tt still reads a UV trip of
2.894 V with 98.6 mV of hysteresis, as before the change. At ss_cold with vccd
1.98 V it reads 2.913 V with 78.6 mV, and at ff, -40 C, low passives and vccd
1.98 V it reads 2.891 V with 84.4 mV, so the detector sets the UV trip there
again. The function bench has no flag error at the three corners. The flag
draws 0.56 to 0.70 uA from the rail at 3.3 V and 0.94 to 1.17 uA at 5.5 V,
nearly all of it in the string, and the current bench at tt reads 45.17 uA
against 44.77 uA with the rail sense. The comparator draws 2.1 to 3.6 uA from
vccd at a 3.3 V rail and up to 7.5 uA at 5.5 V (DC sweeps of the flag alone at
tt, ss_cold, ff_hot and ff, -40 C).

2.20 Trim window at the passive crossings
-----------------------------------------

At ss, 27 C, with low passives the search runs out of trim. The tap U that puts
the detector at its edge, with the taps at their 2.90 V values, sits at 1.189 V
there against 1.190 V at x (model detector deck at that crossing), so no
placement of the ladder reaches it, and the model bench puts code 63 at
3.035 V. The table below gives the calibrated code of the present design at the
three corners and the six crossings, from the model bench and the trip bench,
each without mismatch and over ten samples at the three corners.

=====================================  ===========  ==================  ==========  =================
Corner                                 Model bench  Model, ten samples  Trip bench  Trip, ten samples
=====================================  ===========  ==================  ==========  =================
tt                                     43           37 to 49            44          40 to 48
ss_cold                                54           48 to 59            53          50 to 58
ff_hot                                 42           35 to 49            44          39 to 48
ss, 125 C, high passives, 3.1 V        36                               35
ff, -40 C, low passives, 3.4 V         46                               47
ff, 125 C, low passives, 3.1 V         42                               43
ff, 27 C, high passives, 3.3 V         20                               20
ss, 27 C, low passives, 3.3 V          beyond 63                        63
ss, -40 C, high passives, vccd 1.98 V  54                               53
=====================================  ===========  ==================  ==========  =================

The model bench does not see the rail or vccd, so the two crossings that differ
from ss_cold and ff_hot only in those repeat their figures. Over the same ten
samples the model's step at ff_hot reaches 19.5 mV, while the step row, taken
at the corner without mismatch, reads 16.7 mV. With L held at 0.261 V (DC
search of follower, clamp, detector and bias), U at the edge rises 48 mV from
tt to ss and 51 mV from tt to low passives, and at ss with low passives the two
add. The passive term is the follower's overdrive, which follows the absolute
PTAT current as 1/R. Little of the ladder lies above tt. The span from code 32
to code 63 must reach 480 mV while the step at ff_hot, about 6% larger than at
tt, stays under 18 mV, which holds tt at code 40 or above, and code 63 must
stay under x. That leaves about 19 codes, some 70 mV of U, above tt, and
mismatch alone moves the code by four to six either way, mostly through the
unit current.

Three changes were tried. The first re-centred the ladder alone, which cannot
reach ss with low passives for the reason above and gains at most three codes
of margin at the other corners (model block tables with the ladder moved). The
second widened the follower and put a res_high_po in its source path, whose
drop 8 Iu Rs is a resistor ratio times n Vt ln 8 and so does not follow 1/R.
The table below gives U at tt and its rise at three corners (model detector
deck with the present ladder), and the step at ff_hot over the step at tt.

================  =========  =======  =======  ================  ======  ==========
Follower          Source     U at tt  ss_cold  ss, low passives  ff_hot  Step ratio
================  =========  =======  =======  ================  ======  ==========
W 2.4, L 4 (now)  none       1.093 V  +37 mV   +96 mV            -4 mV   1.05
W 3.0, L 4        2.58 kOhm  1.066 V  +47 mV   +92 mV            -22 mV  1.09
W 3.6, L 4        4.88 kOhm  1.051 V  +54 mV   +86 mV            -34 mV  1.11
W 4.8, L 4        7.19 kOhm  1.024 V  +66 mV   +79 mV            -55 mV  1.16
W 9.6, L 4        24.5 kOhm  1.108 V  +56 mV   +66 mV            -50 mV  1.13
W 14.4, L 4       27.9 kOhm  1.106 V  +60 mV   +62 mV            -59 mV  1.14
================  =========  =======  =======  ================  ======  ==========

With W 9.6 and 24.5 kOhm, and code 32 moved to 3.10 V with a 17.0 mV step at
tt, the model bench calibrates tt at 42 (40 to 46 over ten samples), ss_cold at
58 (56 to 61), ff_hot at 29 (26 to 32), ss with low passives at 61 and ff with
high passives at 26, and the step at ff_hot is 18.25 mV. The trip bench puts ss
with low passives at code 62 with a UV trip of 2.892 V, ss_cold at 58, ff_hot
at 30 and tt at 44. It was dropped, because the step row fails at ff_hot and
two corners sit within four codes of the end. The third made the bias resistor
a res_generic_nd (W 1, L 697, 80.6 kOhm at tt). Its value follows the
transistor corner through the active width, its temperature coefficient of
about 1400 ppm/K against 500 ppm/K makes the current less PTAT, and it leaks
25 nA to the substrate at 125 C. U rose 93 mV at ss with low passives, 67 mV at
ss_cold and fell 78 mV at ff_hot, so it was dropped as well.

The window is out of reach with these four parts alone. At the trip the
gate-source voltages of a follower of W 24 and of the detector drift by -0.65
and -0.89 mV/K (same DC search), so a flat U from a ratio drop needs about
0.46 V of it, which U cannot hold under x. The overdrive gives the same drift
from less voltage but follows 1/R, and every follower of the family above
trades U at ss with low passives against ss_cold and the ff_hot step one for
one or worse. A window with four codes to spare needs U at ss with low passives
no more than about 65 mV above tt, with ff_hot's step within 6% of tt's, which
calls for a smaller mismatch of the unit current or a positive drift that costs
no headroom under x.

The bias of section 2.21 leaves this unchanged. With it the trip bench
calibrates at codes 45 to 52 at tt, 56 to 62 at ss_cold and 43 to 51 at ff_hot
over ten samples each (signoff sim on commit 518f309, the same circuit as
87626cd). At the crossings without mismatch it calibrates at 43 at ss, 125 C,
46 at ff, -40 C, 46 at ff, 125 C with a 3.1 V rail, 21 at ff with high
passives and 57 at ss, -40 C with vccd 1.98 V, and runs out at code 63 at ss
with low passives, where the UV trip is 3.084 V (crossings record on commit
87626cd). With high passives at ff the step around the calibrated code is 18.9
mV (model bench). A fourth change, code 32 moved from 3.11 to 3.22 V, raised
every calibrated code by three or four, since a higher trip at code 32 asks
for a higher code at 2.90 V, while code 32 below 3.11 V takes the span below
it under 480 mV at tt (model bench), so the ladder stays as it is. The window
stays open in the pending list.

2.21 Bias moved by rail-swinging drains
---------------------------------------

A 200 mV rail step with a 10 ns edge moved every PTAT current of the first
cut by up to 6.4% at tt (bias-step bench on the first cut's cells), and
nbias dipped 3.5 mV and took about 2.5 us to recover. The follower's sinks
sit on nbias, so a was held high against the UV edge and the flag took 443 to
559 ns. The cause is the overlap capacitance of mirror devices whose drains
move with the rail or with a gain node: the ratio-8 group at pbias, the nine
drain-limit units at pref, the eight sinks at a and the comparator's
reference at c. Every mirror on nbias and pbias now sits under a cascode,
with ncas and pcas from W/L 0.25 and W/L 0.125 diodes at 1 Iu, which leave
about 0.23 V on the NMOS mirrors and 0.44 V on the PMOS ones at ss_cold. The
ratio-8 group keeps only 0.16 V at tt and 0.08 V at ss_cold above its
resistor, about four thermal voltages, so its current still follows ncas a
little (probes of the bias-step bench).

The first cascoded cut still moved the currents by 2.5% at tt. Three more
sources were found by probing the bias-step bench, each removed in turn.
The detector's current limit (W 160, in triode) carried the movement of its
drain pl into pbias through its large gate, so its gate is now a local
diode. pbias and pcas lagged the rail through their wire and junction
capacitance to ground, so pbias has 3 pF to the rail and pcas 2 pF. With
those, tt read 0.66% but ss_cold 1.54%, because the comparator's reference
left saturation whenever c fell and its channel charge landed on nbias (a
fixed gate in its place removed that part). The reference now also takes
its gate from a local diode fed by a PMOS unit. The cascodes whose drains
swing with the rail or c are narrow, and ncas carries 4 pF. A narrower
cascode on the drain limit (W 4 for 9 Iu) was tried and starved the
follower, since the limit's units left saturation and fell below the sink:
a sat at 0.40 V at a 3.3 V rail and the detector never conducted. It is W
20. The bias-step bench now reads 0.55% at tt, 0.55% at ss_cold and 0.71%
at ff_hot (signoff sim without mismatch, commit 715a22d).

2.22 OV flag after the stiff bias
---------------------------------

With the bias stiff, the UV flag took 169, 190 and 158 ns at tt, ss_cold and
ff_hot, but the OV flag slowed from 110 to 194 ns at tt and to 243 ns at
ss_cold (delay bench without mismatch). In the first cut the OV step had
raised nbias by 4 mV, which raised the comparator's reference by 11% just
when c had to fall. The comparator is now a half copy against 2 Iu, which
keeps the trip at 4 Iu and doubles the current that slews c. The flag then
took 137, 155 and 130 ns after the UV step and 147, 166 and 126 ns after the
OV step.
The drawn core's wiring on c later called for twice that current again, and
the comparator returned to a full copy against 4 Iu (section 2.28), which is
what the netlist holds.

2.23 Clamp current and the OV trip
----------------------------------

The cascodes moved the OV trip at tt from 3.75 to 3.52 V, and at ss_cold
below the delay bench's 3.45 V band. In the first cut the drain limit's
units ran at about 2 V of drain against the sinks' 0.5 V, so the clamp got
more than its 1 Iu. Under equal cascodes it gets exactly 1 Iu. VM is raised
from 0.236 to 0.251 of vref, and the OV trip reads 3.763, 3.676 and
3.913 V at tt, ss_cold and ff_hot (trip bench without mismatch).

2.24 Calibration point after the bias change
--------------------------------------------

With the new bias, S and g fitted at tt moved from 0.3662 and 0.5731 to
0.3937 and 0.6121, code 32 fell to 2.999 V and the span below it to 442 mV.
The calibrated trip at tt rose to 2.929 V, since the offset between
calibration and normal operation went from -31 mV to +2 mV. The ladder is
resized from the new fit and kX is set for 2.898 V. The trip bench then reads
2.8996, 2.8938 and 2.9042 V at codes 46, 57 and 45, and the model bench a span
of 480.1 mV below code 32 at tt.

2.25 Search through a rail dip
------------------------------

With the search blind to the rail, a dip to 0 V for 5 us during bit 4 ended
the calibration at code 60 against a cold start's 46 at tt and 45 at ff_hot
(re-power bench). The logic now takes search_ok, the guard's rail_ok and the
bias good on vccd, through a two-stage synchroniser. The search waits for it
and starts again from code 32 with the divider restored whenever it falls
before the divider is restored. A dip to 2.75 V leaves the guard released
and the search running, and still ends at the cold-start code, so a search
that continues between the guard's release and 3.0 V is shown to decide
correctly there.

2.26 Start-up held off by residual charge
-----------------------------------------

At ff, 125 C with a 3.1 V rail, a rail-off of 5 us ended the next
calibration at code 31 against 46 (re-power bench). nbias kept 0.43 V through
the rail-off against 0.68 V when running, which held the short kick sensor
(W 10, L 0.5) on, so kick rose only to 0.4 to 0.7 V and the core crept up from
2% of its current for 7 us. bias_ok rose at 7.6% of the current, and bit 5
was judged on an unsettled bias. The kick sensor is now long (W 40, L 2), so
only a core near its running level holds kick low, and kick also lifts ncas.
The re-power and dip figures are then 0 codes at every corner and crossing.

2.27 Drawing the core
---------------------

The core is drawn by layout/uvov_core.py, which reads its devices from the
four block netlists. Rtop could not stay one 1220 um resistor in a matched
array, so the divider generator now writes it as 26 units of l 45.76, R_L as
4 units and R_UL as 9 units and one 34.86 um piece. R_L rounds from 3.994 to
4 units, a rise of 0.16% in kL, and R_XU gives up the 66 Ohm, which keeps kX.
The clamp's VM tap is now 12 units over 4, so VM is vref / 4 against 0.251
vref before. Both move the OV trip down by about 0.5%, and the delay bench
then reads 3.643 to 3.886 V at ss_cold, tt and ff_hot without mismatch.

The first drawings, of one device of each kind and then of the core, failed
in five ways, each found by the kit's KLayout deck, by Magic's rules or by
LVS:

- A native FET drawn without its LVTN layer was read as an nfet_g5v0d10v5.
  The drawing now takes each device's kind from its model name.
- Gate contacts 0.19 um above a P diffusion broke Magic's licon.9 plus
  psdm.5a (0.235 um). They sit 0.24 um above every diffusion now.
- HV N implants drawn per device left 0.63 um gaps against a 0.7 um spacing.
  One implant now covers each NMOS row.
- Source stubs from the row above and drain stubs from the row below met in
  the channels, which joined the follower's sink node to ground. Stubs from
  above now come down on met3, and the script refuses any two stubs or
  spines that touch.
- Tap rings 0.31 um from the last diffusion broke Magic's 0.37 um
  diffusion-to-tap spacing. The rings now clear every device by 0.9 um.

2.28 Flag delay on the extracted core
-------------------------------------

With the core extracted, the flag delays rose from 130 to 155 ns (UV) and 125
to 166 ns (OV) on the schematic to 311 and 599 ns at tt. Scaling the wiring
capacitance of one net at a time to a tenth in the tt delay deck showed the
gain node c as the cause. Its tenth took the OV delay from 322 to 220 ns and
the UV delay from 221 to 166 ns. dp came next (322 to 288 ns), and dn, kd,
pl, m2 and dcas each moved it by less than 10 ns. c's coupling to out and to
dp is multiplied by the gain stage. The table gives each step, all with DRC
and LVS clean, from the delay bench at ff_hot, tt and ss_cold without
mismatch (the first at tt alone).

=================================================  ===========  ===========
Attempt                                            UV delay ns  OV delay ns
=================================================  ===========  ===========
1 spines at the right margin, tracks across        311 (tt)     599 (tt)
2 met4 spines beside the detector, rows reordered  205 to 255   271 to 372
3 c on the lowest track, under bias lines          202 to 249   271 to 369
4 trim switches in a row of their own              190 to 233   243 to 331
5 full copy against 4 Iu in the comparator         169 to 202   204 to 270
6 load, copies and gain PMOS facing down           163 to 193   189 to 253
7 hyst and out moved off c's neighbour tracks      162 to 193   191 to 246
8 a's spine beside the native row, its 1 pF first  165 to 194   158 to 207
=================================================  ===========  ===========

The comparator is now a full copy (W 8) against 4 Iu (W 40), which doubles
the current that slews c for the same trip and adds about 2 uA to the rail
current (49.3 uA at tt). The detector's load diode, its two copies and the
gain PMOS are drawn facing down, so dp, c and out are wired in the one
channel between the PMOS and small NMOS rows and need no spine. After attempt
7, c carries 10.9 fF against 14.0 fF after attempt 4 and 3 fF estimated, and the largest
coupling left is to dp (1.8 fF) and out (1.3 fF), inside the devices.

The same scaling at ss_cold then showed node a second only to c: a tenth of
a's wiring took the OV delay from 246 to 197 ns. The clamp holds a through
about 40 kOhm, so a's capacitance sets how far a rises on the OV step before
the clamp catches it. a climbed the right margin to its 1 pF capacitor at
the far end of the capacitor row, with tracks across the whole core. The
capacitor is now first in its row, over the detector's column, and a climbs
one spine beside the native row, which takes a from 180 to 122 fF. The OV
delay then kept 43 ns to spare and the UV delay 56 ns at ss_cold.

2.29 Bias step through the drawn core
-------------------------------------

The crossings run on the drawn core read a bias step of 1.086% at ff_cold
(-40 C, 3.4 V, low passives) against the 1% row, where the schematic had read
0.79%. The same deck with the schematic core and the new comparator read
0.80%, so the drawing added about 0.3%. nbias had 10.8 fF to l, whose track
ran beside it across the unit row to a spine at the right margin, and ncas
lay beside vdd. The tracks are now typed from the bottom of each channel:
nbias beside vss, ncas beside cg and cr, pbias and pcas beside vdd. The
coupling from nbias to l is gone, and the bench reads 1.015% at ff_cold and
0.66 to 0.75% at ss_cold, tt and ff_hot. The flag delays then read 166 to 196
ns (UV) and 164 to 208 ns (OV) at the three corners. A reference with a quarter of the
gate area (W 20, L 1 against W 40, L 2) took ff_cold only to 1.008% and moved
the OV trip at ff_hot up by 59 mV, so it was dropped. What is left lies in
the unit row, where each sink's drain strip runs beside its nbias gate, and
the ff_cold crossing stays a recorded miss outside the sign-off corners.

2.30 Drift after trim
---------------------

The records hold the code calibrated at 27 C (47 at tt) and run the core at
-40 to 125 C. The UV trip then falls from 2.956 V at -40 C to 2.818 V at
125 C, about 0.83 mV/K, and leaves the 2.86 to 2.94 V window below about
-25 C and above about 69 C. The trip lies near S / (g kU - kL). With the
code held, S falls from 426 to 356 mV (16%) and the slope from 0.145 to
0.128 (11%), so the follower's PTAT overdrive cancels most of the two native
thresholds' drift in S but leaves about 0.42 mV/K, and the detector's gain g
takes back only part of it. The specification's trip rows hold, because the
search runs at each enable at the temperature of use, and the OV trip stays
inside its limits (3.643 to 3.877 V). No fix is made. A steeper PTAT
coefficient in the follower's current, or a smaller share of S carried by
its overdrive, would flatten the trip after trim, and the datasheet states
the drift as it stands.

2.31 Seven-bit search in three cycles a bit
-------------------------------------------

The UV trim search has seven bits and starts from code 64. The enable passes
a two-stage synchroniser. On the next edge, cal, hold and the first trial code
(64, which is also the reset code) are asserted together. Each bit then takes
three cycles. Its trial code is set on edge k, and det is sampled on edge k+2,
which leaves the detector 2 us. The decision is applied on edge k+3 together
with the next trial code. The last decision restores the divider and raises
ready on the same edge, 24 edges after enable. The settle state and the
separate restore cycle of the six-bit search are removed. A search_ok that
falls before ready restores the divider on the third edge after it falls, and
the search starts again from code 64 once search_ok returns. A search_ok that
falls after ready leaves the code and ready unchanged.

search_ok arrives after the first clock edge on the 1 us rail ramp, which
costs one edge, so the trip bench reads 25 cycles against the 37 of the
six-bit search. The logic bench checks every edge of each search against a
comparator that answers 1.9 us after each code change. The edge codes 0 to
128 make every code from 0 to 127 the result of one search (15393 checks, no
errors, logic bench on commit 10fbb71). The first version of the bench's
after-ready case checked the code only while search_ok was low, and a
sequencer that restarted on any lost permit passed it. The case now also
checks the five edges after search_ok returns. Section 2.47 later moved the
first trial to code 79 and made the first step redundant.

2.32 One-flop sample of det
---------------------------

det is read by a single flop (sky130_fd_sc_hd__dfrtp_1 in the routed
netlist), and its sample is used one clock later. A det edge inside the flop's
aperture can leave it metastable. It then has the period less its own
clock-to-Q, the decision logic and the next flop's setup, about 990 ns, to
resolve. The kit gives setup and clock-to-Q for this flop but no metastability
figures, so the time constant was measured on the kit's transistor netlist
with falling D, 50 ps edges and a 5 fF load. The D edge was bisected to within
0.07 as of the balance point, and clock-to-Q was read at offsets from 10 ps
down to 10 as. The table below gives the curves (scripts/flop_resolution.py on
commit 8144b0e).

=====================  ===================  ===================  ===========================
Corner                 clk-to-Q at 10 ps    clk-to-Q at 10 as    Time constant
=====================  ===================  ===================  ===========================
tt, 27 C, 1.80 V       0.24 ns              0.81 ns              43 ps
ss, 125 C, 1.62 V      0.43 ns              1.49 ns              77 ps
ss, -40 C, 1.62 V      0.62 ns              3.87 ns              267 ps fitted, 429 ps steepest
=====================  ===================  ===================  ===========================

With 429 ps the chance that a sample is still unresolved after 990 ns is about
e^-2300 for each det edge that falls in the aperture, and a search has at most
seven such edges. A second flop would cost a cycle a bit for nothing at 1 MHz.
A sample that resolves either way is the same as a detector that answered
just before or just after its 2 us, which the detector's own decision time
covers (section 2.34).

2.33 Enable at a high rail
--------------------------

The enable-rail bench calibrates at 3.3 V, drops en, moves the rail to 3.0,
4.5 or 5.5 V and calibrates again. On the six-bit design at commit 35c9ad2 the
code moved by one at most at tt and ss_cold, and at ff_hot by three at 5.5 V
(46 against 49). Three things followed the rail, found from DC operating
points of the bias alone and of the core held in calibration at ff_hot:

- the bias's ratio-8 cascode sat at 4 V with a 5.5 V rail, and its
  impact-ionisation current lifted the unit current by 4.8% between 3.25 and
  5.5 V;
- the L-sink copy's drain followed the rail, and the sink ratio rose from
  0.955 to 0.988 at 4 Iu;
- the follower's drain sat on the rail, and its DIBL moved the detector's edge
  by 1.1 codes between 3.4 and 5.5 V once the first two were mended.

The bias now has two cascodes of L 4 under pbias, the upper one native on
pcas, and moves the unit current by 0.2% from 3.3 to 5.5 V. The detector's
diode and its L-sink copy sit under equal cascodes on pcas, and the ratio
moves from 0.935 to 0.940 over the same range. A native cascode on dcas holds
the follower's drain near 1.4 V. With a thick-oxide upper cascode on pcas the
bias starved its lower cascode below 3.0 V at ff_hot, and the UV trip at
ff_hot fell to 2.857 V in the trip bench, because the trip at 2.86 V then sat
1% of X below the calibrated edge at 3.4 V. The native device leaves the lower
cascode 0.3 V there, and the edge moves by less than 0.1 mV between 2.86 and
3.4 V. The enable-rail bench then reads no code change at 5.5 V at tt and
ff_hot (schematic core, commit c386940).

2.34 Decisions near the edge
----------------------------

A 3-cycle bit leaves the detector 2 us, and the worst trial is one that lands
just beyond the edge after a trial far on the other side. Near its edge the
detector's node c has about 0.1 uA to climb from ground to the gain stage's
threshold, 1 V below the rail, and after a trial far above the edge dp had
collapsed to 0.4 V and took a microsecond to return. At ss_cold with a 5.5 V
rail a trial 0.35 of a code above the edge after one 32 codes below took
1.73 us, and one 0.35 of a code below after one 32 codes above 1.86 us, with
the cascodes of section 2.33 in place (DC-found edge and transient of the
schematic core). Two native followers on pcas now catch c and dp about 1 V
below their working levels. c then climbs about 1 V, and dp no longer
collapses. Both are off by 0.6 V or more at their working levels, so neither
moves the edge.

The decision bench holds the core in calibration, finds the kept code and the
reference offset of the edge at it, and steps to a point 0.35 of a code beyond
the edge, by the code through the level shifters and by the offset alone. The
table below gives the times at ss_cold with a 5.5 V rail (decision bench,
schematic core, commit c386940, code 85, one code 3.3 mV at U).

===========================  ============  ==============  ==============  ================
Start                        Code step up  Code step down  Offset step up  Offset step down
===========================  ============  ==============  ==============  ================
nearest code on other side   0.03 us       0.45 us         0.37 us         0.33 us
32 codes on other side       1.11 us       1.12 us         1.01 us         1.01 us
===========================  ============  ==============  ==============  ================

Every case decides within 1.2 us, inside the 2 us of a 3-cycle bit.

2.35 Trip bench without a running clock
---------------------------------------

The logic is static once ready is high, so the trip bench stops its clock at
32 us, 7 us after ready, and runs its ramps without one. The code is read
0.5 us after ready rises and again at the end, and the run fails if they
differ. A copy of the logic patched to raise ready at the start of the search
failed there. The first version read the code as ready rose, and failed at tt
with 61 against 60, because ready crosses half its rail before the slower
trim shifters settle on the same edge. On the six-bit design a run took 25.6,
22.0 and 22.7 s of CPU at tt, ss_cold and ff_hot without mismatch, against
105.3, 100.0 and 105.3 s with the clock running (commit 705f5d7), and the
trips moved by at most 0.6 mV, about one time step of the ramp. The bands were
kept, because each already covers the specification's limits by 10 mV beyond
the bench's own 10 mV edge guard.

2.36 Loaded benches
-------------------

The bias-step bench now drives the flag's Schmitt inverter from out and takes
the core's hysteresis state from the flag. On the six-bit design it read
0.91% at tt, 0.65% at ss_cold and 1.21% at ff_hot, against 0.69%, 0.66% and
0.75% with out unloaded and hyst tied (commit 7673266), and with the Schmitt
load alone 0.76% at ff_hot. On the seven-bit design it reads 0.80% at tt and
1.94% at ff_hot (schematic core, commit c386940). The worst deviation is in
the nbias copy within 3 us of the step down to 2.8 V, where the detector turns
off. It stayed near 1.9% with the first bias, without the catches of section
2.34, without the cascodes of section 2.33, and with hysteresis inverters of a
tenth of the drive (2.7%), so its path is not yet found, and the row is
listed as open. The core bench loads out with 76 fF, the Schmitt gate (24 um2
at 2.98 fF/um2) plus 5 fF of wire, and feeds the rail through 1 Ohm.

2.37 Range and room under x
---------------------------

On the six-bit ladder the search needed codes 10 to 86 over the passive
crossings, and at fs with low passives the tap U at the edge lay above x less
40 mV. A seventh bit gives the range. The room comes from kL, which lowers L
by 2.9 V times its change and U by that over g. kL went from 0.090 to 0.061,
which lowers U at the edge by about 140 mV, and the clamp's tap went from
vref/4 to vref/6 to keep the OV trip near 3.8 V. A smaller kL raises each
millivolt at the detector to more millivolts of rail at the OV edge, so M2
went from W 15 to W 10.5, which brought the OV hysteresis at ff_hot from 184
to 128 mV. The UV hysteresis segments went from 1190 to 1785 Ohm, since M2's
share of the UV hysteresis fell with it. The trip bench then reads the
figures in the table below (schematic core without mismatch, commit c386940).

===========================  ====  ==========  ============  ==========  ============
Corner                       Code  UV trip V   UV hyst mV    OV trip V   OV hyst mV
===========================  ====  ==========  ============  ==========  ============
tt                           74    2.8995      89.2          3.7735      93.4
ss_cold                      85    2.9109      74.2          3.6780      71.5
ff_hot                       73    2.8963      112.8         3.9843      127.8
fs, 27 C, low passives       121   2.8967      71.9          3.7650      93.8
sf, 27 C, high passives      31    2.9013      112.3         3.7876      93.2
===========================  ====  ==========  ============  ==========  ============

2.38 Calibrated point
---------------------

The UV trip after calibration lies near 1.2 V over kX, moved by four terms
(trip bench and DC operating points at tt, schematic core, commit c386940):

- the detector's net current into l, 6.5% of its 4 Iu through the string's
  29 kOhm, lifts x in operation but not in calibration, so kX reads 0.4164
  against 0.4148 drawn, -11 mV;
- the string's 6 uA through the 200 Ohm reference and the 100 Ohm switch
  lowers x in calibration by 1.8 mV, -4.4 mV;
- the rail falls from 3.3 V in calibration to 2.87 V at the trip, which moves
  the edge by -0.2% of x, -5.7 mV;
- the search keeps the highest code that leaves the detector off, so the trip
  lies up to one step above the point, +8 mV on average.

kX was then set to 0.4119, which put the trip at tt at 2.8995 V without
mismatch. Over 30 mismatch samples at tt the calibrated mean then read
2.9036 V with a sigma of 5.1 mV (records on commit bc1035a). kX moved to
0.4124, which lowered the trip without mismatch by 3.4 mV, but the mean of a
new set of 30 samples read 2.9035 V (records on d51785f), and 0.4129 read
2.8969 V. A 30-sample mean has a standard error of about 1 mV, and between
these runs it moved by more than the trip without mismatch did. kX is now 0.41265, and the 30-sample mean at tt reads 2.9000 V with a sigma
of 5.8 mV over codes 69 to 78 (calibrate bench with 30 samples, commit
82f4d1b).

2.39 Drawing the seven-bit divider
----------------------------------

Rtop, R_XU, R_UL and R_L are 58, 1, 19 and 6 units of one res_high_po strip,
W 1.41 and L 20, so their ratios are set by count. Rtop's count sets the total
at 482.3 kOhm. One code is sized at 539.9 Ohm so that the ladder takes what
the units leave of kX, which is drawn as 0.41266. The rounding of R_UL places
code 64 0.2 codes from the code for 2.94 V, and the rounding of R_L sets kL at
0.0608. cells/gen_divider.py tries unit lengths from 20 to 45.76 um, of which
those that hold the total and the code within 3%, kL within 2% and the mid
code within four codes are ranked by the dummies they need, then by their
margin to those freedoms, then by their units. The large bits cannot be whole
units, because every segment also carries its switch's 105 Ohm, so they are
drawn as equal strips close to the unit's length. The first solution drawn had
kX at 0.4148, and the second, with kX at 0.4119, had no unit length that met
every freedom until the mid code moved to 3.04 V, since R_XU cannot fall below
one unit. The planted missing-LSB fault first failed to simulate, because the
divider's ports followed the generator's bits, so the ports now list every
line the logic drives.

2.40 Trim segments in the unit array
------------------------------------

Every trim segment is split into an even number of equal strips, which sit in
mirrored columns about the centre of the unit array. Every strip is centred on
one line, so each segment, and each group of units, has its centroid at the
array's centre. R_XU's one unit holds the centre, and R_UL's odd unit lies
next to it against a dummy, which puts R_UL's centroid 0.1 um off the centre.
The two bit-0 segments, which are too short to halve, lie two columns either
side of the centre. The kit's res_high_po model gives a
body mismatch of 0.0206 over the square root of W L, and a head mismatch of
0.063 over the square root of W on the heads' resistance (345.83 Ohm per
square over W + 0.155 um). The UV trip moves by V_UV (1 - kX) times the
relative error of the string against Rtop. Over every code, the trim segments
then give at most 2.16 mV of UV trip at 3 sigma, and Rtop against the whole
string 4.63 mV. The kit models no gradient, and with the drawn centroids the
string's centroid lies at most 59 nm from Rtop's, which is 1.0 uV of UV trip
for a sheet gradient of 1% per mm (scripts/divider_match.py on commit
ac3a15c).
Runs of 300 and 1500 repeated instances in ngspice at tt_mm gave 25.4 and
13.17 Ohm for the unit and bit-0 strips of the first drawing against 26.3 and
13.15 Ohm computed.

2.41 Redrawn core
-----------------

The clamp's tap units are 15 over 3, both odd, so no mirrored order exists. A
dummy holds the tap's centre, and B's units sit 5 and 2 columns left of it and
7 right, which puts both centroids on the centre. The L sink has a dummy at
both ends, and the clamp sits on the centroid of the four detector units with
M2 at the end of the group. The follower's native cascode sits beside the
follower, the two catches in a guard ring of their own left of the PMOS row,
and the detector's PMOS cascodes face down beside their devices.

The first complete drawing gave the OV flag 250.1 ns at ss_cold and the UV
flag 252.4 ns at tt. Each net's wiring was removed in turn from the extracted
netlist, and the delay bench was rerun. At ss_cold c's 14.5 fF accounted for
53 ns (UV) and 108 ns (OV), the 95 fF of dp, dm, km and kd for 19 and 60 ns,
and out's 6.8 fF for 5 and 25 ns. The NMOS that drive dp, c and out were
raised to the top of the small NMOS row, and c was given the top track of the
detector's channel, next to its PMOS pins, which brought c to 9.9 fF. Two
spines in one column on adjacent tracks met end to end, which gave a met4
spacing error and an LVS short, because the spine check ignored the met3
pads, and spines now keep 0.5 um apart end to end, pads included. With 58
Rtop units the first unit's rail end moved to its lower head, so the planted
layout fault now takes Rtop's rail-end net from the netlist.

The drawn core measures 287.2 by 290.9 um, 83,561 um2 by the LVS figure,
against 168.9 by 378.1 um before, and carries 4019 fF of wiring. DRC and LVS
are clean with 213 devices and 26 ports, and the core's row, the UV trip at
code 64, reads 3.0367 to 3.2258 V over tt, ss_cold and ff_hot (signoff run of
signoff/core.toml on commit 9b69797). The delay bench on the extracted core
reads 149.1, 162.7 and 157.7 ns for the UV step and 181.3, 225.6 and 136.7 ns
for the OV step at tt, ss_cold and ff_hot, without mismatch. The smaller kL
of section 2.37 leaves the OV step less overdrive at the detector, and the OV
flag at ss_cold, which read 205.8 ns on the drawing at kL 0.0675, has 24 ns
to spare.

2.42 Model through the low rail
-------------------------------

With the thick-oxide upper cascode of section 2.33, U at the detector's trip
fell with the rail below about 3.0 V, by 4.2 mV at 2.8 V at tt and 13 mV at
ff_hot, and the model's straight trip relation between 2.8 and 3.6 V put the
mid code's trip 12.9 and 46.3 mV below the schematic core. The relation is
now taken at seven rails from 2.8 to 3.6 V and read piecewise, and the model
agrees within 0.04 to 0.18 mV over the three corners on the schematic core
(model bench, commit c386940). A model run costs about 61 s of CPU against
25 s with two rails. The native upper cascode removed the bend, but the
seven rails are kept, since they cost little and follow the rail where the
trip is taken.

2.43 Room under x
-----------------

The crossings record reads X less U at the detector's edge in the last trial
of the search. The least room is 83 mV, at fs with low passives and code 120,
and the next 109 mV, at ss, 125 C, with low passives (crossings record on
commit d51785f). That is 43 mV above the 40 mV floor at the highest code any
crossing needs. A cancelling term for the drift after trim that takes 30 mV
of U's level still fits, and one that takes 57 mV would leave 26 mV, so the
follower's own level shift must give up part of its share as that term
grows.

2.44 Step at the low-S crossings
--------------------------------

The step between neighbouring codes grows as S falls, and S is least at sf
with high passives, where the search keeps code 31. Operating points of the
core alone, with the bias block, the trim gates at 2.9 V and the hysteresis
state of a falling rail, with the rail swept down to the detector's edge at
codes 29 to 33, read 2.9385, 2.9205, 2.9013, 2.8884 and 2.8697 V (schematic
core, commit d51785f). The steps of 18.0, 19.3, 12.8 and 18.8 mV show a code
of about 18.0 mV there, with about 1.3 mV added at each bit that toggles,
since each segment carries 105 Ohm for a switch that gives a little less at
that gate. The model's step at the sign-off corners is 13.2 to 14.7 mV, and
at the six full crossings at most 17.6 mV. The code must shrink by about 11%
to hold 18 mV with the bit error at sf, which the unit arithmetic of section
2.39 allows only with another unit length, so the trim window stays listed
as open with these figures.

2.45 Flag chatter at the trip crossings
---------------------------------------

The edges bench crosses each trip at 2 mV/us on a 5 ns time grid and counts
fault's edges. On the drawn core of commit aacb74e a crossing gave up to 3
edges at the UV trip and 69 (tt) and 79 (ss_cold) at the OV trip, and the
schematic core 3 at the OV trip at tt. Two causes added up.

- hyst ran its track beside xdiv_p0 across the switch row to a spine at the
  right margin beside u's. The drawn core had 21.7 fF from hyst to xdiv_p0,
  8.9 fF to u, 3.4 fF to pcas and 1.7 fF to dn, where hyst_n had 1.9 fF to u.
- The hysteresis switches kick their channel charge and overlap into the
  nodes they touch, and hyst_n switched one stage after hyst. At the OV
  trip at tt (schematic core) xsw pulled dn down by 76 mV within 1 ns, and
  the divider's switches pulled u down by 87 mV and l by 15 mV until hyst_n
  followed. Through the load, dp fell 38 mV and c rose 110 mV while it sat in
  the gain stage's linear range, and out fell back through the Schmitt
  inverter before the hysteresis had taken hold.

hyst and hyst_n now climb beside their own switches in the detector and run
among the trim gates under the array, and the hysteresis switch sits at the
top of its row. hyst's coupling is 1.8 fF to xdiv_p0, 1.5 fF to u and 0.3 fF
to dn. A half-width dummy on hyst_n takes xsw's charge back at dn, and
hyst_n now drives hyst, so the switches on hyst_n, whose charge pushes the
way the flag has gone, act first in both directions. The edges bench then
reads one edge at every crossing at tt, ss_cold and ff_hot, on the schematic
and on the extracted core.

Three other fixes failed. Drivers of L 8, sized for edges of about 15 ns,
left the detector at its edge for longer, and the OV crossing at tt gave 27 edges (schematic).
M2 switched at its gate drew its gate charge from a on entering the window,
which gave 3 to 15 edges at the UV rising and OV falling crossings
(schematic). A dummy with both ends on dn worked, but the extraction gave it
the whole of dn's junction area a second time (22.0 against 44.9 um2), and
the UV flag took 2.2 ns longer at ss_cold, so its drain is left open.

The delay bench held each trip at the flag's last rise in its band, which at
ss_cold put the OV step 5.7 mV further beyond the first-rise trip that times
it (3.6903 against 3.6847 V). It now holds the first rise, and reads the
delay at fault's last rise, with fault still high where the step ends. On
commit aacb74e it then reads 148.8 and 162.8 ns (UV) and 229.0 and 321.8 ns
(OV) at tt and ss_cold, and 158.3 and 176.1 ns at ff_hot. The repaired
design reads 150.2, 163.7 and 160.3 ns (UV) and 186.4, 228.2 and 139.5 ns
(OV) at tt, ss_cold and ff_hot (commit d2ebb7a, as are the edges and bias
step figures here). The UV flag lost 1 to 2 ns, because hyst, held at the
rail in the window, had coupled part of each rail step into u and xdiv_p0.
The bias step reads 0.906, 1.0038 and 1.8426% at the three corners, against
1.06 and 2.59% at tt and ff_hot in the clean-clone CI run on 527e4f0 and
1.0042% at ss_cold on aacb74e. hyst's coupling to pcas fell from 3.4 to
0.15 fF.

2.46 False in-window reading at the hand-over
---------------------------------------------

The enable bench reads fault from ready on. With the logic of commit aacb74e,
enable raised at 5.5 V at tt gave 4 edges after ready, two false in-window
pulses, and at 3.3 V fault returned high once after falling. ready rose on
the edge that restored the divider, and the taps took some hundreds of ns to
move from the calibration point to the rail's own, passing through the
window on the way. The divider is now restored on the edge that samples the
last bit, and ready rises with the last decision one cycle later, so the
count from enable to ready is unchanged. The bench reads no wrong reading
at tt, ss_cold and ff_hot with enable at 3.0, 4.5 and 5.5 V (commit
2eb8c68). At ff_hot 3.0 V lies below the UV rising trip (3.008 V), and
fault stays high, as it should for a rail that has not yet crossed it.

2.47 Trim span above the middle code at ss_cold
-----------------------------------------------

The model's span rows are read at tt alone, from the model. The span bench
reads both spans on the extracted core with the bias, the hysteresis held in
the window, at tt, ss_cold and ff_hot. It finds the lowest code with a window
by bisection over codes 0 to 64, each code scanned up in 5 mV steps, so a
narrower window that is missed reads the span short, never long. At ss_cold
the trip against code lies about 175 mV above tt's, and the window shut
against the OV trip (3.679 V) at code 42, 424.4 mV above code 64's 3.2217 V,
against the 480 mV that the span needs (span bench, divider of commit
aacb74e).

One unit moved from R_XU to R_UL, which leaves the total, the code's
resistance, kX and kL as they were and moves code 64 by 9.05 codes. R_UL's
odd unit sits beside the centre of the array against a dummy (section 2.40).
The table below gives the spans before and after (span bench, commits c6b7989
and 482c7e5).

=========  ===============  ===========  ==============  ==============
Corner     Code 64 trip V   Open from    Above 64, mV    Below 64, mV
=========  ===============  ===========  ==============  ==============
tt         3.0466 / 2.9102  30 / 21      673.7 / 810.9   733.3 / 671.8
ss_cold    3.2217 / 3.0780  42 / 33      424.4 / 570.1   776.0 / 710.5
ff_hot     3.0318 / 2.8913  23 / 14      890.0 / 1030.7  753.0 / 703.7
=========  ===============  ===========  ==============  ==============

The move alone failed the UV trip row. At ff_hot, sample 3, the search kept
code 64, whose trip is 2.8439 V (trip bench with ten samples, commit
e04c3e8), and at tt, sample 3, it kept 64 for 2.8681 V, inside the row (trip
bench with four samples, divider of commit ac3a15c). The cause was found on
those samples' decks, run for 30 us with en raised at 3.0 V on the 1 us ramp
and again with en raised at 20 us, once the bias had settled. Settled, the
search keeps 61 at ff_hot and 62 at tt. The first bit is sampled 2 us after
cal rises, about 5 us into the bias's start. The start-up kick leaves every
current high, and the excess decays with a time constant of about 0.9 us at
ff_hot, set by pbias's decoupling and its diode. At the first sample a - l
lay 2.4 to 2.9 mV (tt and ss_cold) and 4.6 to 4.7 mV (ff_hot) below its
settled value, and pbias 1.7 to 2.8 mV low, which raises the detector's
reference by about 5%, over samples 1 to 3 at tt and ss_cold and 1 to 4 at
ff_hot. Together
that reads about three codes too far off at the first trial, and always off.
With the code three codes too high at ff_hot, sample 3, the detector turned
on 0.6 us after the sample. On the old ladder every corner calibrates above
code 64, where off is the right reading, so the same settling did no harm
there.

Three changes to the bias were tried and left out, each with the moved
divider, whose bias step reads 0.956, 1.003 and 1.605% at tt, ss_cold and
ff_hot (biasstep bench). A quarter of the decoupling on pbias and on pcas
settled the bias within 0.3 mV by 5 us and kept code 61 at ff_hot, sample 3,
but read 1.50, 1.99 and 1.68%, since the share of a rail step that pbias
misses grows as its capacitance to the rail shrinks. Half the decoupling on
pbias alone read 1.15, 1.49 and 1.61%. A native follower driving pbias from
the diode's drain, with 2 Iu under it and 1.5 pF on the drain, settled to 1.6
mV by 5 us and kept code 61, but read 12.3 to 21.0%. One of W/L 10 at 5 Iu
with 1 pF settled the ss_hot crossing to 1.5 mV by 5 us, and read 15.5 to
26.0%. Its body lies on the substrate, so its gate-source voltage moved 30 mV
with each 200 mV rail step at tt, and pbias with it.

The search instead makes its first step redundant. With the first trial at
code 72 and halves of codes 8 to 71 and 64 to 127, overlapping by eight
codes, the sign-off corners with ten samples kept codes 56 to 81 for UV trips
of 2.8766 to 2.9101 V (trip bench, commit 482c7e5). The trip bench at the
crossings then failed at ss_hot (ss, 125 C, 3.1 V, high passives), where the
search kept 64 for 2.8526 V and a settled bias keeps 61. There the bias
settles with a time constant of about 1.2 us. At the first sample nbias lay
8.3 mV high and pbias 11.7 mV low, the follower's sink ran about 20% high,
and a lay 25.5 mV below its settled value, so the detector read off about 20
codes early.

The first trial is now code 79. A conducting detector there leaves codes 15
to 78 and one that does not leaves 55 to 118, each searched on six bits above
its base, so a detector that reads off up to 24 codes early at the first
trial still ends at the right code, and the count of cycles is unchanged. The
search reaches codes 15 to 118, and the crossings keep codes 22 to 111, so 7
codes are left at each end. The sign-off corners with ten samples keep codes
56 to 81, and the UV trip lies within 2.8832 to 2.9101 V. The 26 crossings of
benches/crossings.toml keep codes 22 to 111 for UV trips of 2.8880 to 2.9084
V, with ss_hot at code 61 and 2.8973 V. The enable bench reads no code error
at 3.0, 4.5 and 5.5 V, and the re-power bench none after a rail-off or a dip
(commit f966b2f).

At code 64 six of the seven closed trim switches lie below u, against three
at code 73, and their gates sit at the rail. The UV flag slowed from 150.2,
163.7 and 160.3 ns to 156.9, 171.3 and 174.5 ns at tt, ss_cold and ff_hot,
and the OV flag sped up from 186.4, 228.2 and 139.5 ns to 176.4, 216.7 and
124.1 ns (delay bench, commits d2ebb7a and 114bbe8, and 482c7e5 at ss_cold).
The cause of the UV change was not isolated by a run.

2.48 Gate cuts and the nitride poly cut
---------------------------------------

The gate contact row filled its cuts from 0.08 um inside each gate's ends and
centred them, so on the 16 um gates the end cuts lay 0.095 um inside the npc,
whose edge is the gate's. The kit's manufacturing deck, which signoff runs,
has no rule for it, and Magic's rules passed it. The kit's other KLayout deck
has it among its front-end rules, which are off as the kit ships them, and
with them on it reported licon.15 (0.1 um) twice. The cuts now keep 0.1 um
from each gate end, and that deck with front-end rules on reports no
licon.15 (commit 40cc449).

3 Simulation Notes
==================

ngspice's reset followed by a second transient does not restart the d_cosim
logic, whose state carries over, so every bench runs one transient. XSPICE
lowers trtol to 1 once an A device is present, which tripled the time points;
the benches set xtrtol back to 7. Inline comments in netlists use a semicolon,
since an asterisk starts a comment only at the start of a line. The model
bench sweeps the divider from 1.8 to 5.5 V, because code 63 trips at 2.289 V
at ff with high passives and code 0 above 4.5 V at ss with low ones. It
searches the middle code's UV trip from 2.0 V, since on the moved ladder code
64 trips at 2.508 V at ff with high passives (model bench at the ff_res_high
crossing, crossings record on commit 46135be).

The model's OV edge was first searched by raising L from 0.20 V with U held
high. Every search found out already high at the start, because the
detector's current limit also lifts out when its gate-source voltage is
large, and none found the OV edge. The search now lowers L from 0.50 V, where
the window is shut, until the detector conducts. The .noise analysis keeps
each device's contribution only when its line carries the summary interval
(the last field), so the noise bench gives one. A deck's .param value is not
visible in its control section, so the steps bench carries its trip levels
as node voltages and measures them.
