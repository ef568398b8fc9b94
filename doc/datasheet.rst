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

The characteristics are the specification's rows, measured by the sign-off
run named at the end of section 6. Every figure is from the schematic with
estimated wire loads, and worst means furthest towards the limit over the
corners and samples.

============================================  ==========================  ==========  ========  ==========================
Row                                           Limit                       Worst       Unit      Status
============================================  ==========================  ==========  ========  ==========================
UV falling trip after calibration             at least 2.86, at most      2.9208      V         met on the schematic
                                              2.94
OV rising trip, untrimmed                     at least 3.45, at most      3.5503      V         met on the schematic
                                              4.15
hysteresis at the UV trip                     at least 60, at most 150    75.845      mV        met on the schematic
hysteresis at the OV trip                     at least 60, at most 150    68.875      mV        met on the schematic
clock cycles from enable to calibration done  at most 40                  36          cycles    met on the schematic
fault flag after a step from 100 mV above to  at most 250                 558.7       ns        missed on the schematic
100 mV below the UV trip
fault flag after a step from 100 mV below to  at most 250                 141.8       ns        met on the schematic
100 mV above the OV trip
stretch goal for the UV flag delay            at most 100                 558.7       ns        missed on the schematic
                                                                                                (stretch)
stretch goal for the OV flag delay            at most 100                 141.8       ns        missed on the schematic
                                                                                                (stretch)
rail current at 3.3 V after calibration       at most 60                  44.768      uA        met on the schematic
wrong flag readings over a 0 to 5.5 V rail    at most 0                   0                     met on the schematic
sweep, typical corner
wrong flag readings over a 0 to 5.5 V rail    at most 0                   0                     met on the schematic
sweep
PTAT current 20 us after a 1 us rail ramp,    at least 0.98, at most      1                     met on the schematic
over its settled value                        1.02
PTAT current 20 us after a 1 ms rail ramp,    at least 0.98, at most      1                     met on the schematic
over its settled value                        1.02
model against transistors, UV falling trip    at most 15                  0.70236     mV        met on the schematic
at trim code 32
UV trip at code 32 less the trip at code 63   at least 480                489.68      mV        met on the schematic
UV trip at code 0 less the trip at code 32    at least 480                820.19      mV        met on the schematic
UV trip step between the two trim codes       at most 18                  16.702      mV        met on the schematic
around the calibrated point
self-checking logic bench around the analog   at most 0                   0                     met
model
outputs unknown after reset in Icarus         at most 0                   0                     met
violations after detailed routing of the      at most 0                   0                     met
logic
on-chip variation derate applied in timing    at least 5                  5           %         met
worst setup slack at the slow corner          at least 0                  598.01      ns        met
worst hold slack at the slow corner           at least 0                  0.694       ns        met
worst setup slack at the fast corner          at least 0                  599.28      ns        met
worst hold slack at the fast corner           at least 0                  0.2133      ns        met
checks made by the logic bench, at least one  at least 64                 4326                  met
for every trim code
tap U error 2 us after the 31/32 trim step,   at most 0.1                 0.0031                met on the schematic
in codes
============================================  ==========================  ==========  ========  ==========================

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
uvov_divider    480 kOhm res_high_po string, six complementary binary segment
                pairs and a hysteresis pair with W 40 switches, kit capacitors
                compensating every section to 96 ns
uvov_follower   native follower at 8 Iu with a 9 Iu drain limit from the same
                row of NMOS units, both cascoded, 1 pF at a
uvov_clamp      native diode at 1 Iu from a to a 32 kOhm vref tap at 0.251
                vref
uvov_detector   four native units and a switched fifth, cascoded current-mode
                load, half copy against a 2 Iu reference from a local diode,
                0.96 mirror of the detector's own current into l
uvov_bias       weak-inversion beta multiplier with every mirror cascoded, the
                cascode biases, a start-up branch and a bias good output
uvov_flag       Schmitt inverter, hysteresis gate, low-rail guard, search
                permit and fault gate
uvov_lsup       1.8 V to rail level shifter, both polarities
==============  ===============================================================

6 Verification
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

The figures of section 4 come from ``make test`` (signoff run of signoff/uvov.toml) on commit ea417f4, 2026-12-25, ending SIGNOFF OPEN with the UV flag delay open. Trip rows take ten fixed-seed mismatch samples at each of tt, ss_cold and ff_hot.
