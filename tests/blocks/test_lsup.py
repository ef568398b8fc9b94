# ------------------------------------------------------------------------------
# test_lsup.py  level shifter levels, delays and idle current
# ------------------------------------------------------------------------------

import pytest

from spice import CORNERS, KIT_LIB, run

CELL_LIB = KIT_LIB.parents[2] / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

RAILS          = {"low": 2.5, "nominal": None, "high": 5.5}
LOGIC          = (1.62, 1.98)
LOAD_FF        = 100
DELAY_LIMIT_NS = 10
LEVEL_MARGIN   = 0.01
# nine shifters take 0.9 uA of the 2 uA shared with the flag
IDLE_LIMIT_UA  = 0.1

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

# in falls at 50 ns and rises at 250 ns, from a kit driver for each rail
STIMULUS = """
.include {cells}
vcc vccd 0 {{vlogic}}
va  a    0 pulse(0 {{vlogic}} 50n 1n 1n 200n 1u)
"""

RAIL = """
v{name}  vdd_{name} 0 {vdd}
xdrv_{name} a 0 0 vccd vccd in_{name} sky130_fd_sc_hd__inv_1
xdut_{name} vdd_{name} 0 vccd in_{name} out_{name} out_n_{name} uvov_lsup
cout_{name}  out_{name}   0 {load}f
coutn_{name} out_n_{name} 0 {load}f
"""

MEASURES = """
meas tran {name}_out_high   find v(out_{name})   at=45n
meas tran {name}_out_n_low  find v(out_n_{name}) at=45n
meas tran {name}_out_low    find v(out_{name})   at=240n
meas tran {name}_out_n_high find v(out_n_{name}) at=240n
meas tran {name}_t_in_fall  when v(in_{name})={half_logic} fall=1
meas tran {name}_t_in_rise  when v(in_{name})={half_logic} rise=1
meas tran {name}_t_out_fall when v(out_{name})={half_rail} fall=1
meas tran {name}_t_out_rise when v(out_{name})={half_rail} rise=1
meas tran {name}_t_out_n_rise when v(out_n_{name})={half_rail} rise=1
meas tran {name}_t_out_n_fall when v(out_n_{name})={half_rail} fall=1
meas tran {name}_i_low  avg i(v{name}) from=150n to=240n
meas tran {name}_i_high avg i(v{name}) from=350n to=440n
echo "{name}_idle_low = $&{name}_i_low"
echo "{name}_idle_high = $&{name}_i_high"
"""


def rails(corner):
    return {name: vdd or CORNERS[corner]["vdd"] for name, vdd in RAILS.items()}


def deck(corner, logic):
    text = STIMULUS.format(cells=CELL_LIB)
    measures = ""
    for name, vdd in rails(corner).items():
        text += RAIL.format(name=name, vdd=vdd, load=LOAD_FF)
        measures += MEASURES.format(name=name, half_logic=logic / 2, half_rail=vdd / 2)
    control = "\n.control\nset num_threads=1\ntran 0.05n 450n\n" + measures + ".endc\n"
    return text + control


def cases():
    for corner, spec in CORNERS.items():
        for logic in sorted(set(LOGIC) | {spec["vlogic"]}):
            yield pytest.param((corner, logic), id=f"{corner}-{logic}")


@pytest.fixture(scope="module", params=cases())
def result(request, tmp_path_factory):
    corner, logic = request.param
    folder = tmp_path_factory.mktemp(f"lsup_{corner}_{logic}")
    figures = run(deck(corner, logic), corner, params={"vlogic": logic}, cells=["uvov_lsup"], keep=folder)
    return f"{corner}_vccd_{round(logic * 100)}", corner, figures


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def test_levels_and_delays(result):
    label, corner, figures = result
    for name, vdd in rails(corner).items():
        fig = {key[len(name) + 1:]: value for key, value in figures.items() if key.startswith(name + "_")}
        for level in ("out_high", "out_n_high"):
            assert fig[level] > vdd - LEVEL_MARGIN, f"{label} {vdd} V {level} = {fig[level]}"
        for level in ("out_low", "out_n_low"):
            assert fig[level] < LEVEL_MARGIN, f"{label} {vdd} V {level} = {fig[level]}"

        delays = {"out_fall":   fig["t_out_fall"] - fig["t_in_fall"],
                  "out_rise":   fig["t_out_rise"] - fig["t_in_rise"],
                  "out_n_rise": fig["t_out_n_rise"] - fig["t_in_fall"],
                  "out_n_fall": fig["t_out_n_fall"] - fig["t_in_rise"]}
        for edge, delay in delays.items():
            print(f"{label}_{name}_{edge}_delay_ns = {delay * 1e9:.3f}")
            assert 0 < delay * 1e9 < DELAY_LIMIT_NS, f"{label} {vdd} V {edge}"


def test_idle_current(result):
    label, corner, figures = result
    for name, vdd in rails(corner).items():
        for state in ("low", "high"):
            current = -figures[f"{name}_idle_{state}"] * 1e6
            print(f"{label}_{name}_idle_{state}_ua = {current:.5f}")
            assert abs(current) < IDLE_LIMIT_UA, f"{label} {vdd} V out {state}"
