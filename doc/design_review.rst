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

==  ==========================================  ========  =========================================  ==========================================
#   Failing case                                Severity  Fix                                        Covered by
==  ==========================================  ========  =========================================  ==========================================
1   With code 32 at 2.90 V, 1/V is linear in    high      Code 32 placed above the target (3.155 V   trim_span_down, trim_span_up, trim_step
    the code, so the ladder either spans too              at tt), calibration near code 46.          (model bench); calibrated code printed
    little downwards or steps over 18 mV.                                                           by the trip bench
2   A clamp referenced to a transistor's own    high      Native diode clamp from A to a vref tap,   ov_trip at three corners with 10
    threshold moves the OV trip by up to                  matched in density to the detector.        samples
    0.8 V over corners.
3   A constant-gm bias lets S fall 21% at ff    high      Weak-inversion beta multiplier; follower   uv_trip at three corners; crossings not
    with high resistors, beyond the trim.                 sized so the code-63 trip is 5.7% above    yet run (pending)
                                                          tt at ss_cold and 0.9% below at ff_hot.
4   The OV step gives 10 mV of overdrive        high      Kit capacitor at L with the string         flag_delay_ov
    and L at 105 kOhm: too little drive                   compensated around it; the L sink now
    for 130 ns.                                           mirrors the detector's own current.
5   A load and a sink at L that drift apart     medium    Sink taken from the detector's current     uv_trip at ff_hot
    move L by 17 to 22 mV over the rail.                  (ratio 0.92), string cut to 480 kOhm.
6   Switch on-resistance subtracts from each    medium    Each segment carries the switch's          settle bench (31 to 32 step 0.73 code at
    segment, so carry steps reach 23 mV.                  nominal on-resistance (W 40, 105 Ohm).     tt); trim_step
7   The follower's gain is below one and a      medium    Gain fitted from the core and built into   uv_hysteresis; model_agreement
    soft clamp inflates the UV hysteresis.                the ladder; clamp at 1 Iu against a
                                                          follower at 8 Iu.
8   At 3.3 V A is already clamped, so the       medium    Current budget counts the follower at its  rail_current
    follower runs at its drain limit.                     limit of 9 Iu.
==  ==========================================  ========  =========================================  ==========================================

2 Second Review
===============

A second reading of the plan found four more cases, each checked here by the
shortest run that would show it.

==  ==========================================  ========  =========================================  ==========================================
#   Failing case                                Severity  Status and fix                             Covered by
==  ==========================================  ========  =========================================  ==========================================
1   Enable at 3.0 V on a 1 us rail ramp lets    high      Checked. The trip bench ramps the rail     trip bench (all rows); startup bench
    the search judge bit 5 on a bias that has             in 1 us and enables at 3.0 V, and          prints the bias settling time
    not settled.                                          calibrates to 2.900 V at tt.
2   A capacitor at L with a 1.2 MOhm string     high      Fixed. The string is 480 kOhm and every    settle_codes (settle bench): 0.001 code
    gives the taps 1.4 us, so a trim step is              section is compensated to 96 ns.           left 2 us after the 31/32 step at tt
    23% unsettled after 2 us.
3   A VM tap of 255 kOhm turns clamp current    high      Fixed. VM is a 30 kOhm tap and the clamp   ov_trip and ov_hysteresis at three
    changes into a 0.5 to 0.9 V OV shift.                 runs at 1 Iu, 30 mV of fixed offset.       corners with 10 samples
4   Current into L at 105 kOhm costs 11 to      high      Fixed in part. L sees 39 kOhm (34 kOhm     uv_trip at three corners with 10
    19 mV of UV trip, beyond the budget.                  during calibration); the sink returns      samples
                                                          0.92 of the detector's current, and the
                                                          remaining difference is a fixed offset
                                                          taken into kX at tt.
==  ==========================================  ========  =========================================  ==========================================
