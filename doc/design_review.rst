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
