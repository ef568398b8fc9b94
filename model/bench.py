#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench.py  trip model against the mid-code transistor run
# ------------------------------------------------------------------------------

import sys

import extract
from uvov_model import CODES, MID_CODE, TARGET_V, ModelError


def figures(folder):
    model = extract.fit(folder)
    measured = extract.core_trip(folder)
    predicted = model.trip(MID_CODE)
    level = model.trip_level(MID_CODE, predicted)

    mid, top = MID_CODE, CODES - 1
    return {
        "error_mv":                  1e3 * abs(predicted - measured),
        "trim_down_mv":              model.trim_down_mv(),
        "trim_up_mv":                model.trim_up_mv(),
        "trim_step_mv":              model.trim_step_mv(TARGET_V),
        f"trip{mid}_model_v":        predicted,
        f"trip{mid}_transistor_v":   measured,
        "trip0_v":                   model.trip(0),
        f"trip{top}_v":              model.trip(top),
        "calibrated_code":           model.calibrated_code(TARGET_V),
        "s_v":                       model.s(level, predicted),
        "gain":                      model.g(level, predicted),
        "i_net_na":                  1e9 * model.i_net(level, predicted),
        f"ku{mid}":                  model.ku(mid, predicted),
        f"kl{mid}":                  model.kl(mid, predicted),
        "r_tap_l_kohm":              1e-3 * model.r_l(mid, predicted),
        "r_tap_u_kohm":              1e-3 * model.r_u(mid, predicted),
        "top_level_v":               model.levels[-1],
    }


if __name__ == "__main__":
    sys.exit(extract.run_bench("model", figures, (ModelError,)))
