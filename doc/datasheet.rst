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
runs a six-bit successive-approximation search on the upper tap. The OV
trip is set by the clamp, referenced to a tap of vref, and is not trimmed.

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

3 Operation
===========

3.1 Calibration
---------------

While en is low the trim code is 32 and fault is held high. The sequence
below runs on each rising en once the search permit is high. The permit,
search_ok, is the flag block's low-rail guard and the bias good output taken
together on vccd.

=====================================================  ======
Step                                                    Cycles
=====================================================  ======
enable and permit through two-stage synchronisers       2
cal and hold asserted                                   1
taps settle at code 32                                  2
six bits, each set, settled three cycles and judged     30
through a two-stage synchroniser of det
divider restored and hold released, then ready          1
=====================================================  ======

The sequence takes 36 cycles from en to ready when the permit is already high
at en, and one more when the bias good output rises in the cycle after en, as
on a 1 us rail ramp with en raised at 3.0 V. A bit is cleared when det shows
the detector conducting, because the code is then too high. A falling en
returns every output to its reset value.

3.2 Lost rail during calibration
--------------------------------

When the permit falls before the divider is restored, the logic drops cal
and hold at once and starts the search again from code 32 when the permit
returns. The bias good output falls when the bias stops, and the guard when
the rail falls below about 2.5 V. A dip that stays above the guard lets the
search run on, and it still ends at the cold-start code (re-power bench,
2.75 V dip). After calibration a lost permit leaves the code as it is, and
fault is held high by the flag while the bias or the rail is low.

3.3 Fault flag
--------------

fault is low only while the rail lies inside the window, ready is high and
the bias is running. A low-rail guard in the flag holds fault high below
about 2.6 V, where the rail-level nodes cannot be trusted. It is referenced to
the difference of a thick-oxide and a native threshold over a resistor ratio,
so it follows neither vccd nor one threshold, and it releases at 2.57 to
2.63 V over the corners, the crossings and vccd from 1.62 to 1.98 V.

4 Characteristics
=================

The characteristics are the specification's rows, followed by the project's
own rows from logic_checks on, measured by the sign-off run named at the end
of section 7. The core is simulated as drawn and extracted (capacitance only)
in every bench that contains it, which the Core column marks. The bias, flag
and level shifters keep estimated wire loads, so signoff itself names these
figures schematic ones. Worst means furthest towards the limit over the
corners and samples.

==================  ==================================  ================  =========  ======  ================  ===========  ======
Row                 Description                         Limit             Worst      Unit    Where             Core         Status
==================  ==================================  ================  =========  ======  ================  ===========  ======
uv_trip             UV falling trip after calibration   at least 2.86,    2.877427   V       ff_hot sample 1   extracted    met
                                                        at most 2.94
ov_trip             OV rising trip, untrimmed           at least 3.45,    3.540137   V       ss_cold sample    extracted    met
                                                        at most 4.15                         10
uv_hysteresis       hysteresis at the UV trip           at least 60, at   65.906     mV      ss_cold sample 3  extracted    met
                                                        most 150
ov_hysteresis       hysteresis at the OV trip           at least 60, at   66.33      mV      ss_cold sample 2  extracted    met
                                                        most 150
cal_cycles          clock cycles from enable to         at most 40        37         cycles  tt sample 1       extracted    met
                    calibration done
flag_delay_uv       fault flag after a step from 100    at most 250       195.9      ns      ss_cold           extracted    met
                    mV above to 100 mV below the UV
                    trip
flag_delay_ov       fault flag after a step from 100    at most 250       207.6      ns      ss_cold           extracted    met
                    mV below to 100 mV above the OV
                    trip
rail_current        rail current at 3.3 V after         at most 60        49.29011   uA      tt                extracted    met
                    calibration
function_tt         wrong flag readings over a 0 to     at most 0         0                  tt                extracted    met
                    5.5 V rail sweep, typical corner
function            wrong flag readings over a 0 to     at most 0         0                  tt                extracted    met
                    5.5 V rail sweep
startup_fast        PTAT current 20 us after a 1 us     at least 0.98,    1                  ss_cold           extracted    met
                    rail ramp, over its settled value   at most 1.02
startup_slow        PTAT current 20 us after a 1 ms     at least 0.98,    1                  tt                extracted    met
                    rail ramp, over its settled value   at most 1.02
model_agreement     model against transistors, UV       at most 15        1.85406    mV      ff_hot            extracted    met
                    falling trip at trim code 32
trim_span_down      UV trip at code 32 less the trip    at least 480      483.345    mV      tt                extracted    met
                    at code 63
trim_span_up        UV trip at code 0 less the trip at  at least 480      809.522    mV      tt                extracted    met
                    code 32
trim_step           UV trip step between the two trim   at most 18        16.0029    mV      ff_hot            extracted    met
                    codes around the calibrated point
logic_bench         self-checking logic bench around    at most 0         0                  tt                not in the   met
                    the analog model                                                                           bench
logic_reset         outputs unknown after reset in      at most 0         0                  tt                not in the   met
                    Icarus                                                                                     bench
flow_violations     violations after detailed routing   at most 0         0                  tt                not in the   met
                    of the logic                                                                               bench
flow_derate         on-chip variation derate applied    at least 5        5          %       tt                not in the   met
                    in timing                                                                                  bench
setup_slack_slow    worst setup slack at the slow       at least 0        597.8657   ns      tt                not in the   met
                    corner                                                                                     bench
hold_slack_slow     worst hold slack at the slow        at least 0        0.693      ns      tt                not in the   met
                    corner                                                                                     bench
setup_slack_fast    worst setup slack at the fast       at least 0        599.2281   ns      tt                not in the   met
                    corner                                                                                     bench
hold_slack_fast     worst hold slack at the fast        at least 0        0.2128     ns      tt                not in the   met
                    corner                                                                                     bench
logic_checks        checks made by the logic bench, at  at least 64       5467               tt                not in the   met
                    least one for every trim code                                                              bench
bias_step           worst PTAT current change through   at most 1         0.7517113  %       ff_hot            extracted    met
                    200 mV, 10 ns rail steps at 2.9
                    and 3.8 V
repower_code        calibrated code after a rail-off,   at most 1         0          codes   tt t_off=5u       extracted    met
                    against a cold start
dip_code            calibrated code after the rail      at most 1         0          codes   tt                extracted    met
                    falls to 0 V or 2.75 V during the
                    search, against a cold start
settle_codes        tap U error 2 us after the 31/32    at most 0.1       0.0043803          ss_cold           extracted    met
                    trim step, in codes                                   14
guard_release       rising rail at which the low-rail   at least 1, at    2.626001   V       ff_hot            not in the   met
                    guard releases the fault            most 2.75                            vlogic=1.98       bench
guard_assert        falling rail at which the low-rail  at least 1, at    2.56226    V       ff_hot            not in the   met
                    guard asserts the fault             most 2.75                            vlogic=1.98       bench
guard_hold          wrong fault or rail_ok readings at  at most 0         0                  tt vlogic=1.62    not in the   met
                    a 1.0 V rail                                                                               bench
==================  ==================================  ================  =========  ======  ================  ===========  ======

The figure below shows the UV falling trip against the trim code at the
three corners, with the hysteresis state of calibration held. It comes from
DC sweeps of the core and bias without mismatch, drawn by
scripts/plot_trip.py.

.. image:: trip_vs_code.png

5 Blocks
========

Each block is one SPICE subcircuit in cells/. The currents are multiples of
the bias unit Iu, about 1 uA at tt and PTAT over the resistor.

==============  ===============================================================
Block           Contents
==============  ===============================================================
uvov_divider    480 kOhm res_high_po string with Rtop, R_UL and R_L in units
                of l 45.76, six complementary binary segment pairs and a
                hysteresis pair with W 40 switches, kit capacitors
                compensating every section to 96 ns
uvov_follower   native follower at 8 Iu with a 9 Iu drain limit from the same
                row of NMOS units, both cascoded, 1 pF at a
uvov_clamp      native diode at 1 Iu from a to a 32 kOhm vref tap at vref / 4,
                12 divider units over 4
uvov_detector   four native units and a switched fifth, cascoded current-mode
                load, full copy against a 4 Iu reference from a local diode,
                0.96 mirror of the detector's own current into l
uvov_bias       weak-inversion beta multiplier with every mirror cascoded, the
                cascode biases, a start-up branch and a bias good output
uvov_flag       Schmitt inverter, hysteresis gate, low-rail guard, search
                permit and fault gate
uvov_lsup       1.8 V to rail level shifter, both polarities
==============  ===============================================================

6 Layout
========

The core (divider, follower, clamp and detector) is drawn by
layout/uvov_core.py and measures 168.9 by 378.1 um, 63,855 um2 by the
sign-off's LVS figure. The blocks outside it (bias, flag and level shifters)
are schematics with estimated wire loads. The drawing has eight rows, shown
below from the bottom.

=============  ================================================================
Row            Contents
=============  ================================================================
native         M1's four units, M2 and the clamp unit in one orientation with a
               dummy at each end, then the follower, in one guard ring
unit NMOS      the L sink as ABBA halves, then the nine drain-limit units
               alternating with the eight sinks about one centre, dummies at
               both ends
small NMOS     the detector's load, reference and gain devices over the native
               row, and the follower's cascodes
PMOS           the detector's load mirror and limit, the follower's mirror and
               the calibration switch, in one well; the load diode, its copies
               and the gain PMOS face down, next to their NMOS
switches       the fourteen trim switches in ladder order and the reference
               switch
unit array     26 Rtop, 9 R_UL and 4 R_L units interleaved about one centre
               with R_XU and R_UL's piece beside it, then the clamp's 12 over 4
               units about their own centre, dummies between and at both ends
trim           the fourteen trim segments in ladder order
capacitors     the 1 pF at a over the detector's column, then the four divider
               capacitors
=============  ================================================================

Each row has a channel below it with one met2 track a net. Pins reach their
track on met1 from below and on met3 from above, and nets that span channels
climb met4 spines, beside the detector for its own nets and for a. DRC is clean in the
kit's KLayout deck and in Magic, and LVS matches 142 devices and 24 ports
(signoff/core.toml). The benches of the supervisor simulate the core as
extracted, capacitance only.

.. image:: layout.png

7 Verification
==============

The benches below run at tt (3.3 V, 27 C), ss_cold (3.1 V, -40 C, high
resistors and capacitors) and ff_hot (3.4 V, 125 C, low), with ten fixed-seed
mismatch samples for the trip rows.

========  ======================================================================
Bench     What it does
========  ======================================================================
trip      1 us ramp, enable at 3.0 V, calibration, then 2 mV/us ramps through
          each trip band
delay     trips found by slow ramp, then 10 ns steps from 100 mV inside to
          100 mV beyond each trip
current   rail current averaged over 20 clock periods after calibration
function  0 to 5.5 V with a dip to 1.0 V, flag checked at levels clear of
          every trip band
startup   rail ramped in 1 us and in 1 ms, PTAT current 20 us after each
biasstep  200 mV rail steps with 10 ns edges about 2.9 and 3.8 V, PTAT
          currents against their settled values
repower   calibrated code after a rail-off of 5 us or 1 ms and after rail
          dips to 0 V and 2.75 V during the search, against a cold start
guard     rail ramped at 10 mV/us, the guard's release and assert levels
settle    tap u 2 us after the 31 to 32 trim step, reference forced
model     block simulations, behavioural model of the UV trip against code
logic     Verilator bench of the logic around a behavioural comparator
reset     Icarus test that no output is unknown after reset
========  ======================================================================

The figures of section 4 come from ``bash .ci/run`` (``make test``, the
signoff runs of signoff/core.toml and signoff/uvov.toml) on a clean clone of
commit 10db0a2, 2026-12-25, which both ended SIGNOFF PASS. Trip rows take ten
fixed-seed mismatch samples at each of tt, ss_cold and ff_hot, and the guard
rows run at vccd 1.62 and 1.98 V. The same run gave the drawn core's own row,
the UV trip at code 32, as 3.1425 to 3.3296 V over tt, ss_cold and ff_hot.

The benches were also run once at six crossings of process, temperature,
rail, vccd and passives by ``make crossings`` on the drawn core, and
doc/crossings.rst records every figure and miss. Every bench works at every
crossing, except that at ss, 27 C with low passives the trim runs out at code
63 and the UV trip lies at 3.088 V. That case, the code of 21 with a 17.7 mV
step at ff with high passives, and ss_cold samples reaching code 60 in the
sign-off run keep the trim window open in signoff/pending. The flag delays
stay within 141 to 215 ns at the crossings where the trim works. The bias
step exceeds its 1% row at ff_cold, at 1.015%, which signoff/pending lists
as well, and the rows judged at tt alone
read 403 to 474 mV of down span (ff with high passives, ss_hot) and 63.0 uA
of rail current (ff, 125 C, 3.1 V).
