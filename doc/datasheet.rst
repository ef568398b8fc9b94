..
   ---------------------------------------------------------------------------
   datasheet.rst  UV/OV window supervisor datasheet
   ---------------------------------------------------------------------------

=================================
UV/OV Window Supervisor Datasheet
=================================

1 Description
=============

The supervisor watches a 3.3 V rail, which also powers it, and drives a
1.8 V fault flag. A single native NMOS conducts only while the rail lies
inside the window. Its gate follows a buffered upper divider tap (a) and its
source sits on a lower tap (l). Below the UV trip its gate-source voltage is
too small, above it the voltage grows with the rail until a diode clamp
holds a, after which l keeps rising and the detector turns off again at the
OV trip. A parallel device and a pair of divider segments, both switched by
the flag's state, give each trip its hysteresis.

The UV trip is trimmed once after enable. The logic opens the top resistor
and drives node x from the 1.2 V reference, which puts every tap where a
2.90 V rail would put it, holds the hysteresis state of a falling rail and
runs a seven-bit successive-approximation search on the upper tap. The OV trip
is set by the clamp, referenced to a tap of vref, and is not trimmed.

2 Ports
=======

The top cell uvov_top has the ports listed below.

=======  =========  ===========================================================
Port     Direction  Function
=======  =========  ===========================================================
vdd      supply     monitored rail and analog supply, 0 to 5.5 V
vss      supply     ground
vccd     supply     1.8 V logic supply
vref     input      1.2 V reference
clk      input      1 MHz calibration clock, 1.8 V logic
en       input      enable, 1.8 V logic; raise once the rail is above 3.0 V
fault    output     1.8 V logic, high outside the window or before ready
ready    output     1.8 V logic, high once calibration is done
=======  =========  ===========================================================

vref draws about 12 uA at tt while the search runs, 6 uA into the string
below x (UV/OV Supervisor Design Notes, section 2.38) and 6 uA into the
clamp's tap of 194.7 kOhm, and the tap's 6 uA alone in operation. The
characteristics in section 4 hold for a 200 Ohm reference source, as the
benches drive vref, and the present design was not run with a higher one. On
the six-bit design a 2 kOhm source moved the calibrated code by three (UV/OV
Supervisor Review, section 4, finding 4).

3 Operation
===========

3.1 Calibration
---------------

While en is low the trim code is 64 and fault is held high. The sequence
below runs on each rising en once the search permit is high. The permit,
search_ok, is the flag block's low-rail guard and the bias good output taken
together on vccd.

=====================================================  ======
Step                                                    Cycles
=====================================================  ======
enable and permit through two-stage synchronisers       2
cal, hold and trial code 79 asserted                    1
seven trials, each set and judged three cycles later    21
from a one-flop sample of det
=====================================================  ======

The edge that samples the last bit also restores the divider and releases
hold, and ready rises with the last decision on the next edge. The taps take
some hundreds of ns to move from the calibration point to the rail's own, so
they have settled before fault follows the detector. The sequence takes 24
cycles from en to ready when the permit is already high at en, and one more
when the bias good output rises in the cycle after en, as on a 1 us rail
ramp with en raised at 3.0 V. Each trial code holds for two cycles before
det is sampled. A trial is judged too high when det shows the detector
conducting.

The first trial is code 79. A conducting detector there leaves codes 15 to
78, and one that does not leaves codes 55 to 118. The other six trials then
search six bits above the base of that half, so the search reaches codes 15
to 118. The halves overlap by 24 codes because the first trial is judged
about 5 us after a 1 us rail ramp starts, while the bias currents still run
high from the start-up. The detector can then read off up to about 20 codes
early at ss, 125 C, never the other way, and a code in the overlap is still
found from the upper half (UV/OV Supervisor Design Notes, section 2.47).

A falling en returns every output to its reset value, and the clock may stop
once ready is high, since the logic is then static.

3.2 Fault flag
--------------

fault is low only while the rail lies inside the window, ready is high and
the bias is running. Once ready is high, fault follows the detector with one
edge at each crossing of a trip. A rail that lies inside the UV hysteresis
band when ready rises may read either side, and keeps it until the rail
leaves the band. A low-rail guard in the flag holds fault high below
about 2.6 V, where the rail-level nodes cannot be trusted. It is referenced
to the difference of a thick-oxide and a native threshold over a resistor
ratio, so it follows neither vccd nor one threshold, and it releases at 2.57
to 2.63 V over the corners, the crossings and vccd from 1.62 to 1.98 V.

3.3 Lost rail during calibration
--------------------------------

When the permit falls before the divider is restored, the logic drops cal and
hold at once and starts the search again from its first trial when the permit
returns. The bias good output falls when the bias stops, and the guard when
the rail falls below about 2.5 V. A dip that stays above the guard lets the
search run on, and it still ends at the cold-start code (re-power bench, 2.75
V dip). After calibration a lost permit leaves the code as it is, and fault
is held high by the flag while the bias or the rail is low.

4 Characteristics
=================

The table below gives every row of the specification with its limit and the
worst figure over the corners and mismatch samples, at the corner where it
was found. The Source column says what was simulated. Extracted core means
the whole supervisor with its drawn core extracted (capacitance only) and
the bias, flag and level shifters as schematics with estimated wire loads.
Model means the behavioural model fitted from block simulations, and the
logic rows come from the RTL or the routed netlist. Every figure is from the
sign-off run named at the end of this section.

==================  ==============================  ==============  =========  ======  =================  ==============  ========
Row                 Description                     Limit           Worst      Unit    Corner             Source          Status
==================  ==============================  ==============  =========  ======  =================  ==============  ========
uv_trip             UV falling trip after           at least 2.86,  2.8832     V       ff_hot sample 7    extracted core  met
                    calibration                     at most 2.94
ov_trip             OV rising trip, untrimmed       at least 3.45,  3.5209     V       ss_cold sample 5   extracted core  met
                                                    at most 4.15
uv_hysteresis       hysteresis at the UV trip       at least 60,    72.34      mV      ss_cold sample 2   extracted core  met
                                                    at most 150
ov_hysteresis       hysteresis at the OV trip       at least 60,    69.405     mV      ss_cold sample 4   extracted core  met
                                                    at most 150
cal_cycles          clock cycles from enable to     at most 40      25         cycles  tt sample 1        extracted core  met
                    calibration done
flag_delay_uv       fault flag after a step from    at most 250     174.5      ns      ff_hot             extracted core  met
                    100 mV above to 100 mV below
                    the UV trip
flag_delay_ov       fault flag after a step from    at most 250     216.7      ns      ss_cold            extracted core  met
                    100 mV below to 100 mV above
                    the OV trip
flag_delay_uv_fast  stretch goal for the UV flag    at most 100     174.5      ns      ff_hot             extracted core  stretch,
                    delay                                                                                                 missed
flag_delay_ov_fast  stretch goal for the OV flag    at most 100     216.7      ns      ss_cold            extracted core  stretch,
                    delay                                                                                                 missed
rail_current        rail current at 3.3 V after     at most 60      46.244     uA      tt                 extracted core  met
                    calibration
function_tt         wrong flag readings over a 0    at most 0       0                  tt                 extracted core  met
                    to 5.5 V rail sweep, typical
                    corner
function            wrong flag readings over a 0    at most 0       0                  tt                 extracted core  met
                    to 5.5 V rail sweep
startup_fast        PTAT current 20 us after a 1    at least 0.98,  1                  tt                 extracted core  met
                    us rail ramp, over its settled  at most 1.02
                    value
startup_slow        PTAT current 20 us after a 1    at least 0.98,  1                  tt                 extracted core  met
                    ms rail ramp, over its settled  at most 1.02
                    value
model_agreement     model against transistors, UV   at most 15      1.6084     mV      ff_hot             model against   met
                    falling trip at the middle                                                            extracted core
                    trim code
trim_span_down      UV trip at the middle code      at least 480    676.43     mV      tt                 model           met
                    less the trip at the highest
                    code
trim_span_up        UV trip at the lowest code      at least 480    1419.6     mV      tt                 model           met
                    less the trip at the middle
                    code
trim_step           UV trip step between the two    at most 18      17.132     mV      ff_hot             model           met
                    trim codes around the
                    calibrated point
logic_bench         self-checking logic bench       at most 0       0                  tt                 RTL, Verilator  met
                    around the analog model
logic_reset         outputs unknown after reset in  at most 0       0                  tt                 RTL, Icarus     met
                    Icarus
flow_violations     violations after detailed       at most 0       0                  tt                 routed logic    met
                    routing of the logic
flow_derate         on-chip variation derate        at least 5      5          %       tt                 routed logic    met
                    applied in timing
setup_slack_slow    worst setup slack at the slow   at least 0      598.68     ns      tt                 routed logic    met
                    corner
hold_slack_slow     worst hold slack at the slow    at least 0      0.6782     ns      tt                 routed logic    met
                    corner
setup_slack_fast    worst setup slack at the fast   at least 0      599.53     ns      tt                 routed logic    met
                    corner
hold_slack_fast     worst hold slack at the fast    at least 0      0.2068     ns      tt                 routed logic    met
                    corner
==================  ==============================  ==============  =========  ======  =================  ==============  ========

The two stretch rows print the same delays against 100 ns and gate nothing.
The flag delays are read at fault's last rise while the rail stays beyond the
trip. The model's trim_span_up is its trip at code 0, where the transistors
have no window at any of the three corners. Their own span above code 64 is
the span_up row below, taken at the lowest code that still has a window. The
project adds the rows below, for the logic's coverage, the trim span on
transistors, the calibration time of the UV search alone, the code and the
flag at enable on a high rail, the flag's edges at slow crossings, the bias,
the re-power and dip cases, the trim settling and the flag's low-rail guard.

==================  ==============================  ==============  =========  ======  =================  ==============  ========
Row                 Description                     Limit           Worst      Unit    Corner             Source          Status
==================  ==============================  ==============  =========  ======  =================  ==============  ========
logic_checks        checks made by the logic        at least 128    17529              tt                 RTL, Verilator  met
                    bench, at least one for every
                    one of the 128 trim codes
span_up             UV trip at the lowest code      at least 480    570.14     mV      ss_cold            extracted core  met
                    with a window less the trip at
                    the middle code, on
                    transistors
span_down           UV trip at the middle code      at least 480    671.84     mV      tt                 extracted core  met
                    less the trip at the highest
                    code, on transistors
uv_cal_cycles       clock cycles from enable to     at most 25      25         cycles  tt sample 1        extracted core  met
                    calibration done, UV search
                    alone
enable_code         calibrated code with enable     at most 1       0          codes   tt vcal=3.0        extracted core  met
                    raised at a 3.0 to 5.5 V rail,
                    against enable at 3.3 V
handover_flag       wrong fault readings from       at most 0       0                  tt vcal=3.0        extracted core  met
                    ready on, with enable raised
                    at a 3.0 to 5.5 V rail
flag_edges          fault edges in one 2 mV/us      at most 1       1                  tt                 extracted core  met
                    crossing of a trip, worst of
                    the four crossings
bias_step           worst PTAT current change       at most 1       1.6049     %       ff_hot             extracted core  missed,
                    through 200 mV, 10 ns rail                                                                            pending
                    steps at 2.9 and 3.8 V
repower_code        calibrated code after a rail-   at most 1       0          codes   tt t_off=5u        extracted core  met
                    off, against a cold start
dip_code            calibrated code after the rail  at most 1       0          codes   tt                 extracted core  met
                    falls to 0 V or 2.75 V during
                    the search, against a cold
                    start
settle_codes        tap U error 2 us after the      at most 0.1     0.0047975          ss_cold            extracted core  met
                    63/64 trim step, in codes
guard_release       rising rail at which the low-   at least 1, at  2.626      V       ff_hot             schematic       met
                    rail guard releases the fault   most 2.75                          vlogic=1.98
guard_assert        falling rail at which the low-  at least 1, at  2.5623     V       ff_hot             schematic       met
                    rail guard asserts the fault    most 2.75                          vlogic=1.98
guard_hold          wrong fault or rail_ok          at most 0       0                  tt vlogic=1.62     schematic       met
                    readings at a 1.0 V rail
==================  ==============================  ==============  =========  ======  =================  ==============  ========

The figures above come from ``bash .ci/run`` (``make test``, the signoff
runs of signoff/core.toml and signoff/uvov.toml) on a clean clone of commit
680a095, 2026-12-26. signoff/core.toml ended SIGNOFF PASS. In
signoff/uvov.toml every row above was judged as the tables give it, the bias
step missed with its planted fault on the pending list (section 11), and the
pending list of that commit still held the span above code 64, which the run
met and which the list no longer holds. Trip rows take ten fixed-seed
mismatch samples at each of tt, ss_cold and ff_hot, and the guard rows run
at vccd 1.62 and 1.98 V. The same run gave the drawn core's own row, the UV
trip at code 64, as 2.8903 to 3.0765 V over tt, ss_cold and ff_hot.

The figure below shows the rail stepped by 200 mV across each trip at tt,
from 100 mV inside to 100 mV beyond it with a 10 ns edge, and the fault flag
with its delay marked from the rail's crossing of the trip. It is drawn by
scripts/plot_records.py from the steps bench of the records
(doc/records.rst, section 7), which read 148.9 ns and 187.8 ns.

.. image:: steps.png

The figure below shows the flag over a rail swept at 2 mV/us after
calibration at tt, down through the UV trip, up through both trips and down
through the OV trip again, from the loop bench of the records. The loop
reads 88.7 mV of UV hysteresis and 92.3 mV at the OV trip.

.. image:: loop.png

5 Trim, Drift and Spread
========================

The figures in this section come from ``make records`` on commit d51785f,
whose kX of 0.4124 the present 0.41265 replaced. The change lowers every
calibrated UV trip by about 1.8 mV and moves no code, since the search runs
with x forced. The calibration spread at tt was run again on commit 82f4d1b.
The ladder has since moved one unit, 9.05 codes, from above u to below it
(UV/OV Supervisor Design Notes, section 2.47), and the records were not run
again. A code in this section therefore reads about 9 codes higher than the
code with the same trip on the present ladder.

5.1 Trim against code
---------------------

The UV trip falls with the trim code. The figure below gives the model's
trip at every code at the three corners and the extracted core's trip at
codes 0, 32, 63, 64, 65, 96 and 127, which the model matches within 2.0 mV
wherever the transistors have a trip. Near code 0 the clamp has shut the
window, and near code 127 at tt and ff_hot the window stays open down to
2.4 V, so only the model is drawn there. The trip falls at every step, by
7.7 to 43.8 mV, and the step at the code calibrated by the model is 13.2 to
14.7 mV.

.. image:: trip_vs_code.png

5.2 Calibration spread
----------------------

The table below gives the codes kept by the search and the calibrated UV
trip over 30 fixed-seed mismatch samples at each corner, for the whole
supervisor with the extracted core and the logic in d_cosim.

===============  ==========  =============  ==========  =========  ============
Corner           Codes kept  Trip mean (V)  Sigma (mV)  Least (V)  Greatest (V)
===============  ==========  =============  ==========  =========  ============
tt (82f4d1b)     69 to 78    2.9000         5.78        2.8883     2.9101
tt (d51785f)     68 to 76    2.9035         5.73        2.8936     2.9135
ss_cold          80 to 88    2.9058         4.76        2.8962     2.9143
ff_hot           66 to 76    2.8942         5.83        2.8831     2.9042
===============  ==========  =============  ==========  =========  ============

5.3 Drift after trim
--------------------

The search runs at each enable, so the trip is trimmed at the temperature of
use. A supervisor enabled at 27 C that then warms or cools keeps its code,
and its trips move as shown below (tt, 3.3 V, code 74 kept from 27 C). The
model is fitted at each temperature, and the extracted core is run at every
point.

.. image:: drift.png

The table below gives the transistors' trips at the temperatures of
interest. The UV trip falls by about 0.80 mV/K. It lies near the detector's
offset S over the slope g kU - kL, and from -40 to 125 C S falls by 20%
while the slope falls by 15% (UV/OV Supervisor Design Notes, section 2.30).
It leaves the 2.86 to 2.94 V window below about -23 C and above about 83 C,
so an application that needs the UV trip held through a large temperature
change enables the supervisor again. The OV trip rises by about 1.7 mV/K and
stays inside its 3.45 to 4.15 V limits.

===============  ========  ============  ========  ============
Temperature (C)  UV (V)    UV model (V)  OV (V)    OV model (V)
===============  ========  ============  ========  ============
-40              2.9573    2.9567        3.6779    3.6831
27               2.8976    2.8969        3.7741    3.7791
85               2.8587    2.8579        3.8645    3.8692
125              2.8250    2.8253        3.9556    3.9612
===============  ========  ============  ========  ============

6 Rail Current
==============

The supervisor draws 46.2 uA from the rail at tt and 3.3 V after
calibration. The table below splits it by branch, each block on a 0 V source
of its own, with the core's blocks as schematics (records, section 6). The
clamp's current comes from node a and is part of the follower's branch. The
logic and the reference draw nothing from the rail.

========================  ============
Branch                    Current (uA)
========================  ============
divider                   6.82
follower and clamp        16.60
detector and comparator   17.84
bias                      4.36
flag                      0.60
level shifters            0.00
total, core as schematic  46.22
total, core extracted     46.23
========================  ============

7 Noise
=======

ngspice's devices are silent in transient, so the detector's noise is an
estimate from .noise, made at tt with the operating point on the UV trip.
Referred to the rail over 1 Hz to 1 GHz it is 819 uV rms on the extracted
core, 4.9 mV for six sigma, mostly from the bias block's PTAT current.
Against the 60 mV least hysteresis of the specification this leaves a factor
of 12 (records, section 5). The flag gives one edge at each crossing of
either trip at 2 mV/us, in both directions, at tt, ss_cold and ff_hot
(edges bench, section 10). The hysteresis switches kick their channel charge
into the divider and the detector's drain at each edge, and the switches on
hyst_n, whose charge pushes the way the flag has gone, act one stage before
those on hyst, whose charge a dummy takes back.

8 Blocks
========

Each block is one SPICE subcircuit in cells/. The currents are multiples of
the bias unit Iu, about 1 uA at tt and PTAT over the resistor.

==============  ===============================================================
Block           Contents
==============  ===============================================================
uvov_divider    482 kOhm res_high_po string with Rtop, R_XU, R_UL and R_L in
                units of l 20, seven complementary binary segment pairs and
                a hysteresis pair with W 40 switches, kit capacitors
                compensating every section to 96 ns
uvov_follower   native follower at 8 Iu with a 9 Iu drain limit from the same
                row of NMOS units, both cascoded, its drain held by a native
                cascode, 1 pF at a
uvov_clamp      native diode at 1 Iu from a to a 27 kOhm vref tap at vref / 6,
                15 units over 3
uvov_detector   four native units and a switched fifth, cascoded current-mode
                load, full copy against a 4 Iu reference from a local diode,
                0.94 mirror of the detector's own current into l with the
                diode and copy cascoded alike, native catches on c and dp
uvov_bias       weak-inversion beta multiplier with every mirror cascoded and
                two cascodes under pbias, the cascode biases, a start-up
                branch and a bias good output
uvov_flag       Schmitt inverter, hysteresis gate, low-rail guard, search
                permit and fault gate
uvov_lsup       1.8 V to rail level shifter, both polarities
==============  ===============================================================

9 Layout
========

The core (divider, follower, clamp and detector) is drawn by
layout/uvov_core.py and measures 288.3 by 291.5 um, 84,051 um2 by the
sign-off's LVS figure. The blocks outside it (bias, flag and level shifters)
are schematics with estimated wire loads. The drawing has seven rows, listed
below from the bottom.

==============  ===============================================================
Row             Contents
==============  ===============================================================
native          M1's four units, M2 and the clamp unit in one orientation with a
                dummy at each end, then the follower facing down and its native
                cascode, in one guard ring
unit NMOS       the L sink as ABBA halves, then the nine drain-limit units
                alternating with the eight sinks about one centre, dummies at
                both ends
small NMOS      the detector's load, reference and gain devices, those driving
                dp, c and out and the hysteresis switch and its dummy at the
                row's top, and the follower's cascodes
PMOS            the two native catches in a guard ring of their own, then one
                well with the detector's load mirror, cascodes, limit and
                cascode bias, the follower's mirror and the calibration switch;
                the load diode, its copies, their cascodes and the gain PMOS
                face down
switches        the sixteen trim switches in ladder order and the reference
                switch
unit array      58 Rtop, 1 R_XU, 19 R_UL and 6 R_L units and the trim strips in
                mirrored pairs of columns about one centre, R_XU's unit at the
                centre and R_UL's odd unit beside it against a dummy, then the
                clamp's 15 over 3 units about a centre dummy, dummies between
                and at both ends
capacitors      the 1 pF at a over the detector's column, then the four divider
                capacitors
==============  ===============================================================

Each row has a channel below it with one met2 track a net. Pins reach their
track on met1 from below and on met3 from above. Nets that span channels climb
met4 spines, beside the detector for its own nets, a, pcas, hyst and hyst_n.
hyst and hyst_n run under the array between trim gate lines, which hold still
in operation, away from the ladder's nodes. DRC is clean in
the kit's KLayout manufacturing deck and in Magic, and LVS matches 214 devices
and 26 ports (signoff/core.toml, run on commit 40cc449). That deck has no rule
for the npc's 0.1 um past a gate cut (licon.15). The kit's other KLayout deck,
run on the same commit with its front-end rules on, reports no licon.15. The
trim segments' share of the Rtop-to-string mismatch is 2.16 mV of UV trip at 3
sigma, computed by scripts/divider_match.py. The benches of the supervisor
simulate the core as extracted, capacitance only.

.. image:: layout.png

10 Verification
===============

The sign-off benches run at tt (3.3 V, 27 C), ss_cold (3.1 V, -40 C, high
resistors and capacitors) and ff_hot (3.4 V, 125 C, low), with ten
fixed-seed mismatch samples for the trip rows. They are listed below.

========  ======================================================================
Bench     What it does
========  ======================================================================
trip      1 us ramp, enable at 3.0 V, calibration, then 2 mV/us ramps through
          each trip band with the clock stopped 7 us after ready; the code
          read after ready and at the end must agree
delay     trips found by slow ramp, then 10 ns steps from 100 mV inside to
          100 mV beyond each trip, the flag read at fault's last rise
edges     trips found on 10 mV/us ramps, then each crossed again at 2 mV/us
          in both directions on a 5 ns grid, fault's edges counted
current   rail current averaged over 20 clock periods after calibration
function  0 to 5.5 V with a dip to 1.0 V, flag checked at levels clear of
          every trip band
startup   rail ramped in 1 us and in 1 ms, PTAT current 20 us after each
biasstep  200 mV rail steps with 10 ns edges about 2.9 and 3.8 V, PTAT
          currents against their settled values, out on the flag's Schmitt
          inverter and the hysteresis state from the flag
enable    calibration at 3.3 V, then en dropped, the rail moved to 3.0, 4.5
          or 5.5 V and calibration repeated, code difference and fault read
          from each rise of ready on a 5 ns grid
repower   calibrated code after a rail-off of 5 us or 1 ms and after rail
          dips to 0 V and 2.75 V during the search, against a cold start
guard     rail ramped at 10 mV/us, the guard's release and assert levels
settle    tap u 2 us after the 63 to 64 trim step, reference forced
model     block simulations, behavioural model of the UV trip against code
span      UV trips on transistors at codes 64 and 127 and at the lowest code
          whose window is open, found by bisection, hysteresis held in the
          window
logic     Verilator bench of the logic around a behavioural comparator
reset     Icarus test that no output is unknown after reset
========  ======================================================================

The records (doc/records.rst) are made by ``make records`` outside CI, with
the benches below. They were run on commit d51785f, 2026-12-26, in 32
minutes with four jobs, and no run failed.

==========  ====================================================================
Bench       What it does
==========  ====================================================================
calibrate   the start of the trip bench alone, search and then the UV band,
            with 30 mismatch samples a corner
loop        after calibration, the rail swept at 2 mV/us through both trips
            and back, waveform written
steps       200 mV, 10 ns steps across the loop's trips, waveform written
linearity   model trip at all 128 codes, transistor trips at seven codes
drift       model and transistor UV and OV trips at the code kept from 27 C
noise       .noise with the operating point on the UV trip, referred to the
            rail
branches    rail current through a 0 V source for each block
==========  ====================================================================

``make crossings`` ran the trip and room benches at each of the 27 points
of the trim grid (tt, ss, ff, sf and fs with low, typical and high passives
at 27 C, ss and ff at -40 and 125 C with each), and every bench at six
further crossings of process, temperature, rail, vccd and passives, on
commit 46135be (doc/crossings.rst). The search kept codes 22 to 111, at
least 7 codes from either end of the 15 to 118 that it reaches, U lay at
least 95 mV under x, and every UV trip after calibration lay within 2.888
to 2.908 V. The flag delays at the six crossings are 135.1 to 176.6 ns (UV)
and 124.8 to 220.0 ns (OV). The bias step misses its 1% row at four of the
six, as at the sign-off corners. The rail current reads 61.9 uA at
ff_hot_low_rail (ff, 125 C, 3.1 V), above the 60 uA that the specification
sets at the typical corner, as it read 61.8 uA on commit d51785f.

11 Open Items
=============

The items below are not met yet, each with its reason as signoff/pending
gives it. They do not gate CI.

* trim_window: the seven-bit trim calibrates with 7 codes to spare or more at
  every crossing of the trim grid (codes 22 to 111 of the 15 to 118 that the
  search reaches, crossings record on 46135be) and keeps codes 56 to 81 at
  the sign-off corners with ten samples (clean-clone CI run on 680a095), and
  U stays 95 mV or more under x, but the step at the calibrated code is not
  under 18 mV everywhere: at sf, 27 C, high passives the search keeps code
  22, where the UV trips in operation give steps of 17.0, 19.5, 17.9, 19.0,
  15.0 and 18.5 mV over codes 19 to 25 (DC operating points of the schematic
  core with the trim gates at 2.9 V, divider of commit ac3a15c); the code
  needs to shrink by about 8% (UV/OV Supervisor Design Notes, section 2.44)
* uvov:spec:bias_step: with out on the flag's Schmitt inverter and the core's
  hysteresis state from the flag, the bias step reads 0.956, 1.0033 and
  1.6049% at tt, ss_cold and ff_hot against its 1% row (clean-clone CI run on
  680a095, extracted core); the worst deviation is the nbias copy 0.11 us
  after the step from 2.8 back to 3.0 V, 1.607% at ff_hot against 1.358%
  after the step down to 2.8 V (biasstep bench waveform at ff_hot, commit
  4dc32d6), and four changes tried (the first bias, no catches, no detector
  cascodes, weaker hysteresis inverters) and four times the nbias capacitance
  did not find its path (UV/OV Supervisor Design Notes, sections 2.36 and
  2.45)
* uvov:faults:detector_reference_on_nbias: the planted fault's row,
  bias_step, fails without the fault too (above), so the fault can catch
  nothing until bias_step is met; at tt alone, where the row is met, the
  fault lifts the step from 0.906 to 1.75% (biasstep bench, commit 2eb8c68)
* bias_step_crossing: the bias step is open at four of the six crossings that
  run every bench, with the row above: 1.246% at ff_cold (-40 C, 3.4 V, low
  passives), 1.584% at ff_hot_low_rail, 1.129% at ss_res_low and 1.003% at
  ss_cold_high_logic, with the flag loading the core (crossings record on
  46135be)
* flag_delay_stretch: the 100 ns stretch rows flag_delay_uv_fast and
  flag_delay_ov_fast, which gate nothing, read 174.5 ns at ff_hot and 216.7
  ns at ss_cold, each at fault's last rise (clean-clone CI run on 680a095,
  extracted core); the schematic core read 126 to 133 ns (UV) and 76 to 128
  ns (OV) on an earlier design, the smaller kL of the seven-bit trim left the
  OV step less overdrive, and the move of the ladder by 9 codes slowed the UV
  flag by 7 to 14 ns (UV/OV Supervisor Design Notes, sections 2.28, 2.41,
  2.45 and 2.47)
