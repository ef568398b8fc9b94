#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench.py  trip model against the code-32 transistor run
# ------------------------------------------------------------------------------

import math
import sys

import extract
from uvov_model import MID_CODE, TARGET_V, ModelError


def figures(folder):
    model = extract.fit(folder)
    measured = extract.core_trip(folder)
    predicted = model.trip(MID_CODE)
    level = model.trip_level(MID_CODE, predicted)

    return {
        "error_mv":            1e3 * abs(predicted - measured),
        "trim_down_mv":        model.trim_down_mv(),
        "trim_up_mv":          model.trim_up_mv(),
        "trim_step_mv":        model.trim_step_mv(TARGET_V),
        "trip32_model_v":      predicted,
        "trip32_transistor_v": measured,
        "trip0_v":             model.trip(0),
        "trip63_v":            model.trip(63),
        "calibrated_code":     model.calibrated_code(TARGET_V),
        "s_v":                 model.s(level, predicted),
        "gain":                model.g(level, predicted),
        "i_net_na":            1e9 * model.i_net(level, predicted),
        "ku32":                model.ku(MID_CODE, predicted),
        "kl32":                model.kl(MID_CODE, predicted),
        "r_tap_l_kohm":        1e-3 * model.r_l(MID_CODE, predicted),
        "r_tap_u_kohm":        1e-3 * model.r_u(MID_CODE, predicted),
        "top_level_v":         model.levels[-1],
    }


def main():
    try:
        results = figures(extract.folder())
    except (extract.SimulationError, ModelError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        if not math.isfinite(value):
            print(f"model bench failed: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
