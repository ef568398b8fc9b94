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
below runs once on each rising en.

=====================================================  ======
Step                                                    Cycles
=====================================================  ======
enable through a two-stage synchroniser                 2
cal and hold asserted, taps settle                      2
six bits, each set, settled 2 us, judged through a      24
two-stage synchroniser of det
divider restored, hold released                         1
ready asserted                                          1
=====================================================  ======

A bit is cleared when det shows the detector conducting, because the code
is then too high. A falling en returns every output to its reset value.

3.2 Fault flag
--------------

fault is low only while the rail lies inside the window, ready is high and
the bias is running. A rail sense in the flag holds fault high below about
2.6 V, where the rail-level nodes cannot be trusted.

4 Characteristics
=================

The characteristics are the specification's rows, measured by the sign-off
run of section 6. Every figure is from the schematic with estimated wire
loads.

CHARACTERISTICS-TABLE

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
                row of NMOS units, 1 pF at a
uvov_clamp      native diode at 1 Iu from a to a 30 kOhm vref tap
uvov_detector   four native units and a switched fifth, cascoded current-mode
                load, 0.96 mirror of the detector's own current into l
uvov_bias       weak-inversion beta multiplier with a start-up branch and a
                bias good output
uvov_flag       Schmitt inverter, hysteresis gate, rail sense and fault gate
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
settle    tap u 2 us after the 31 to 32 trim step, reference forced
model     block simulations, behavioural model of the UV trip against code
logic     Verilator bench of the logic around a behavioural comparator
reset     Icarus test that no output is unknown after reset
========  ======================================================================

RUN-NAME
