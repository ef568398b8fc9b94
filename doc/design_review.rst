..
   ---------------------------------------------------------------------------
   design_review.rst  review findings and the runs that cover them
   ---------------------------------------------------------------------------

==========================
UV/OV Supervisor Review
==========================

1 First Review
==============

The plan was reviewed before design by working concrete cases through it.
The table lists each finding, its severity, the fix that the design carries
and the row or run that covers it.

==  ==================================  ========  ====================================  ==================================
#   Failing case                        Severity  Fix                                   Covered by
==  ==================================  ========  ====================================  ==================================
1   With code 32 at 2.90 V, 1/V is      high      Code 32 placed above the target       trim_span_down, trim_span_up and
    linear in the code, so the ladder             (3.11 V at tt), calibration near      trim_step (model bench); code
    either spans too little downwards             code 44.                              printed by the trip bench
    or steps over 18 mV.
2   A clamp referenced to a             high      Native diode clamp from A to a vref   ov_trip at three corners with 10
    transistor's own threshold moves              tap, matched in density to the        samples
    the OV trip by up to 0.8 V over               detector.
    corners.
3   A constant-gm bias lets S fall 21%  high      Weak-inversion beta multiplier; code  uv_trip at three corners;
    at ff with high resistors, beyond             63 trips 5.7% above tt at ss_cold     crossings not yet run (pending)
    the trim.                                     and 0.9% below at ff_hot.
4   The OV step gives 10 mV of          high      Kit capacitor at L, string            flag_delay_ov
    overdrive and L at 105 kOhm: too              compensated around it; the L sink
    little drive for 130 ns.                      mirrors the detector's own current.
5   A load and a sink at L that drift   medium    Sink taken from the detector's own    uv_trip at ff_hot
    apart move L by 17 to 22 mV over              current (ratio 0.96); string cut to
    the rail.                                     480 kOhm.
6   Switch on-resistance subtracts      medium    Each segment carries its switch's     settle bench (31 to 32 step 0.73
    from each segment, so carry steps             nominal on-resistance (W 40, 105      code at tt); trim_step
    reach 23 mV.                                  Ohm).
7   The follower's gain is below one    medium    Gain fitted from the core and built   uv_hysteresis, model_agreement.
    and a soft clamp inflates the UV              into the ladder; clamp at 1 Iu        Open: the clamp carries 31% of its
    hysteresis.                                   against a follower at 8 Iu.           current at the UV trip (tt), not
                                                                                        under 5%
8   At 3.3 V A is already clamped, so   medium    Current budget counts the follower    rail_current
    the follower runs at its drain                at its limit of 9 Iu.
    limit.
==  ==================================  ========  ====================================  ==================================

2 Second Review
===============

A second reading of the plan found four more cases, each checked here by the
shortest run that would show it.

==  ==================================  ========  ====================================  ==================================
#   Failing case                        Severity  Status and fix                        Covered by
==  ==================================  ========  ====================================  ==================================
1   Enable at 3.0 V on a 1 us rail      high      Already handled. The bias is within   trip bench, all rows; startup
    ramp lets the search judge bit 5              0.1% by 7 us at every corner          bench
    on a bias that has not settled.               (startup bench); the trip bench
                                                  enables at 3.0 V on a 1 us ramp.
2   A capacitor at L with a 1.2 MOhm    high      Fixed. String of 480 kOhm with every  settle_codes: 0.003 code left 2 us
    string gives the taps 1.4 us, so a            section compensated to 96 ns; three   after the 31 to 32 step
    trim step is 23% unsettled after 2            settle cycles per bit.
    us.
3   A VM tap of 255 kOhm turns clamp    high      Fixed. VM is a 30 kOhm tap; the       ov_trip and ov_hysteresis at three
    current changes into a 0.5 to 0.9             clamp current comes from              corners with 10 samples
    V OV shift.                                   neighbouring NMOS units.
4   Current into L at 105 kOhm costs    high      Fixed in part. L sees 39 kOhm (34     uv_trip at three corners with 10
    11 to 19 mV of UV trip, beyond the            kOhm in calibration); the sink        samples
    budget.                                       returns 0.96 of the detector's
                                                  current and the rest is a fixed
                                                  offset taken into kX.
==  ==================================  ========  ====================================  ==================================

3 Review of the First Landing
=============================

The first landing was run outside CI at the corners and the crossings, with
internal nodes saved, and the fix direction was worked through by hand. The
table lists each failing case found there, its fix and the row or run that
covers it.

==  ====================================  ========  ====================================  ==============================
#   Failing case                          Severity  Fix                                   Covered by
==  ====================================  ========  ====================================  ==============================
1   UV step at tt, 2.994 to 2.794 V in    high      Every mirror on nbias and pbias       bias_step row, flag_delay_uv,
    10 ns: nbias fell 4 mV for about 2.5            under a cascode, the current limit    flag_delay_ov
    us through the overlap of mirror                and the comparator's reference fed
    drains that move with the rail, a               from local diodes; every PTAT
    was held high and the comparator's              current within 1% of its settled
    reference fell, so the flag took 443            value through the step.
    to 559 ns.
2   Re-power at tt and ff_hot after 5 us  high      Stiff bias, long kick sensor so       repower_code row at 5 us and 1
    at 0 V: bit 5 judged on a bias at 28            residual charge on nbias cannot hold  ms off, dip_code row, logic
    to 55% of its current, calibration              the start-up off, search gated by a   bench
    ended at code 31.                               synchronised search permit and
                                                    restarted when it falls.
3   ss at 27 C with low passives: the     high      Not fixed. The tap U needed at the    pending list; crossings record
    search ends at code 63 and the true             edge lies above x, so no ladder
    UV trip is 3.032 V; ff with high                reaches it; three changes were tried
    passives calibrates near code 20.               and dropped (design notes, section
                                                    2.20).
4   ss at -40 C with vccd 1.98 V: the     high      Low-rail guard from a difference of   guard_release, guard_assert
    flag's rail sense tripped at 3.020              two thresholds over a resistor        and guard_hold rows at vccd
    V, above the detector, and the UV               ratio, output on vccd, releasing at   1.62 and 1.98 V; crossings
    trip read 3.014 V with 5.9 mV of                2.57 to 2.63 V.                       record
    hysteresis.
5   ss with low passives: the UV trip     medium    The trip and delay benches fail when  trip and delay benches
    fell at the start of the trip                   a trip lies within 10 mV of either
    bench's slow band and the rising                end of its slow band, and the bands
    trip on a 45 mV/us segment, and the             cover every trip at the crossings.
    bench printed 201.8 mV without an
    error.
6   A comparator copy with a 40 um nbias  high      No nbias or pbias device has its      bias_step row,
    device on c, which swings about 3 V             drain on c; the reference is a local  detector_reference_on_nbias
    on every decision, kicked nbias by              diode's mirror under a narrow         fault
    1.8 to 6.6 mV.                                  cascode.
7   Decoupling alone would need 27 to 45  medium    The coupled charge is removed at its  bias_step row
    pF more on nbias and slow its                   source; the caps hold each gate to
    recovery in proportion.                         its own source.
8   A clamp share under 5% at the UV      medium    Accepted; the clamp carries 10 to     uv_hysteresis, model_agreement
    edge needs V_OV above 4.38 V or kL              30% at the UV edge, and the model
    above 0.156.                                    and the UV hysteresis carry the
                                                    follower's reduced gain.
9   Doubling the follower's gm adds       low       Not pursued; the stiff bias brings    rail_current, flag_delay_uv
    about 18 uA and saves 10 to 15 ns.              the UV flag to 130 to 155 ns on the
                                                    schematic and 162 to 193 ns on the
                                                    drawn core.
==  ====================================  ========  ====================================  ==============================

4 Review of the Second Landing
==============================

The second landing was run at the kit's five processes with three passive
corners and over temperature, and its netlists, benches and layout were read
again. The table lists each finding, its severity, what this revision does
and the row or run that covers it.

==  ====================================  ========  ====================================  ==============================
#   Failing case                          Severity  Fix                                   Covered by
==  ====================================  ========  ====================================  ==============================
1   fs at 27 and 125 C and ss with low    high      Seventh trim bit and kL 0.061, which  uv_trip; crossings record over
    passives: the six-bit search ended              lowers U at the edge about 140 mV;    the trim grid; trim_window
    at code 63 with UV trips of 3.037,              fs with low passives now keeps code   entry
    2.987 and 3.088 V; the kit's                    121.
    processes need codes 10 to 86.
2   Code kept from 27 C: the UV trip      high      Not in this revision; the room under  drift records; crossings
    moves +47/-46 (ss), +65/-73 (tt) and            x leaves about 108 mV at fs with low  record room column
    +88/-111 mV (ff) at -40/125 C.                  passives for the cancelling term.
3   Enable at 5.5 V at ff_hot: code 49    high      Two L 4 cascodes under pbias (the     enable_code row at 3.0, 4.5
    against 46, from the bias's ratio-8             upper native), the detector's diode   and 5.5 V
    cascode and the L-sink copy's drain.            and copy cascoded alike, a native
                                                    cascode on the follower's drain.
4   A 2 kOhm reference source moves the   high      Not in this revision; the clamp's     open with the OV trim
    calibrated code by three.                       tap now draws 6.0 uA against 6.9 uA.
5   The follower's cascodes run at        medium    Comment corrected; the circuit fix    open with the OV trim
    unequal density and its comment                 belongs with the OV trim.
    claimed the ratio exact.
6   The biasstep bench left out unloaded  medium    out drives the flag's Schmitt         bias_step row (open, pending
    and hyst tied, and the core bench               inverter and hyst comes from the      list); core_trip64 row
    loaded out with 5 fF and no rail                flag; the core bench loads out with
    source impedance.                               76 fF through a 1 Ohm rail.
7   Trim segments in a row of their own,  medium    Every group in whole units of one     scripts/divider_match.py and
    R_XU and R_UL as single non-unit                strip, trim segments in mirrored      its test; uv_trip with
    strips, no outer dummy on the L                 column pairs, dummies at both ends    mismatch on the extracted core
    sink, the clamp off the detector's              of the L sink, the clamp on the
    centroid.                                       centroid; trim share 2.16 mV at 3
                                                    sigma.
8   Power-up to 5.5 V in 1 us stresses    medium    Not in this revision.                 open with the drift after trim
    pcas's capacitor with 5.28 V.
9   A VM tap capped at 1.5 uA would put   high      No cap on the tap's load; the tap is  ov_trip, ov_hysteresis
    150 mV of PTAT clamp current on VM.             27 kOhm.
10  A PTAT current injected across U and  high      Not taken; the room for a term        crossings record room column
    L would be seen only in part by                 outside the divider is kept under x.
    calibration.
11  A 3-cycle bit gives the detector 2    high      Native catches on c and dp; the       uv_cal_cycles and cal_cycles
    us, which design notes 2.16                     detector decides at 0.35 of a code    rows; decision bench in design
    rejected.                                       within 1.2 us at ss_cold with a 5.5   notes 2.34
                                                    V rail.
12  The follower's gate on x during an    high      Not in this revision; U stays under   open with the OV trim
    OV search misses its drain limit                x less 40 mV.
    near the top of the ladder.
13  Plan figures that contradicted        medium    The trip bench stops its clock after  CI time in the closing note
    themselves, and no named way to 120             ready and reads the code twice; the
    CPU-minutes.                                    start-up bench runs without a clock.
==  ====================================  ========  ====================================  ==============================


5 Review of the Third Landing
=============================

Runs of the third landing at slow trip crossings, at enable on a high rail
and over the trim span showed the faults below. The table lists each
finding, its severity, the fix and the row that covers it.

==  ====================================  ========  ====================================  ==============================
#   Failing case                          Severity  Fix                                   Covered by
==  ====================================  ========  ====================================  ==============================
1   Slow trip crossings: up to 79 fault   high      hyst and hyst_n off the ladder, a     flag_edges row; delays read at
    edges at the OV trip (ss_cold), from            dummy at dn, hyst_n switched first.   the last rise
    hyst's 21.7 fF to xdiv_p0 and the
    switches' charge.
2   Enable above the OV trip: fault fell  high      Divider restored a cycle before       handover_flag row at 3.0, 4.5
    briefly after ready, while the taps             ready.                                and 5.5 V
    left the calibration point.
3   ss_cold: the window shut 424 mV       low       Ladder moved 9 codes. The first       span_up row; logic bench's
    above code 64's UV trip, short of               trial, code 79, overlaps the two      first-trial case; uv_trip with
    the 480 mV span.                                halves by 24 codes, since the first   ten samples; crossings record
                                                    bit is judged before the bias
                                                    settles.
==  ====================================  ========  ====================================  ==============================
