# ------------------------------------------------------------------------------
# test_flag.py  flag block function, delays, hysteresis and low-rail fault
# ------------------------------------------------------------------------------

import pytest

from spice import CORNERS, run

DELAY_LIMIT_NS = 40
HYST_RANGE     = (0.10, 0.20)
# the flag's share of 2 uA, with 0.1 uA for each of nine shifters
IDLE_LIMIT_UA  = 1.1
FAULT_FLOOR    = 0.9
LOW_RAIL       = (1.0, 2.4)
RELEASE_RAIL   = 2.8
SWEEP_US       = 10

PORTS = "vccd {out} {hold} {ready} {in_window} {hyst} {hyst_n} {det} {fault} {bias_ok} {rail_ok} {search_ok} uvov_flag"

# ------------------------------------------------------------------------------
# Switching bench
# ------------------------------------------------------------------------------

# out enters the window at 100 ns and leaves it at 300 ns, and hold pulses at
# 500 ns. On a rail of their own, two static copies sit in the window with
# ready or bias_ok low, and a third has out swept both ways for its trips.
SWITCHING = """
vdd   vdd  0 {{vdd}}
vaux  aux  0 {{vdd}}
vcc   vccd 0 {{vlogic}}
vrdy  rdy  0 {{vlogic}}
vout  out  0 pwl(0 {{vdd}} 100n {{vdd}} 120n 0 300n 0 320n {{vdd}})
vhold hold 0 pwl(0 0 500n 0 501n {{vdd}} 700n {{vdd}} 701n 0)
xdut vdd 0 {ports_dut}
chyst   hyst   0 100f
chyst_n hyst_n 0 100f
cdet    det    0 5f
cfault  fault  0 50f

xnrdy aux 0 {ports_nrdy}
cfault_nrdy fault_nrdy 0 50f
xnbias aux 0 {ports_nbias}
cfault_nbias fault_nbias 0 50f

vsweep swept 0 0
xswept aux 0 {ports_swept}

.control
set num_threads=1
dc vsweep 0 {rail} 1m
meas dc trip_rise when v(in_window_swept)={half_rail} fall=1
dc vsweep {rail} 0 -1m
meas dc trip_fall when v(in_window_swept)={half_rail} rise=1
tran 1n 1u
meas tran out_in_window   find v(in_window) at=90n
meas tran out_hyst        find v(hyst)      at=90n
meas tran out_hyst_n      find v(hyst_n)    at=90n
meas tran out_det         find v(det)       at=90n
meas tran out_fault       find v(fault)     at=90n
meas tran in_in_window    find v(in_window) at=290n
meas tran in_hyst         find v(hyst)      at=290n
meas tran in_hyst_n       find v(hyst_n)    at=290n
meas tran in_det          find v(det)       at=290n
meas tran in_fault        find v(fault)     at=290n
meas tran hold_in_window  find v(in_window) at=690n
meas tran hold_hyst       find v(hyst)      at=690n
meas tran hold_hyst_n     find v(hyst_n)    at=690n
meas tran hold_fault      find v(fault)     at=690n
meas tran no_ready_fault  find v(fault_nrdy)  at=290n
meas tran no_bias_fault   find v(fault_nbias) at=290n
meas tran t_out_fall   when v(out)={half_rail} fall=1
meas tran t_out_rise   when v(out)={half_rail} rise=1
meas tran t_fault_fall when v(fault)={half_logic} fall=1
meas tran t_fault_rise when v(fault)={half_logic} rise=1
meas tran t_hyst_rise  when v(hyst)={half_rail} rise=1
meas tran t_hyst_fall  when v(hyst)={half_rail} fall=1
meas tran i_in  avg i(vdd) from=200n to=290n
meas tran i_out avg i(vdd) from=400n to=490n
let fault_fall_ns = (t_fault_fall - t_out_fall) * 1e9
let fault_rise_ns = (t_fault_rise - t_out_rise) * 1e9
let hyst_rise_ns  = (t_hyst_rise - t_out_fall) * 1e9
let hyst_fall_ns  = (t_hyst_fall - t_out_rise) * 1e9
let idle_in_ua    = -i_in * 1e6
let idle_out_ua   = -i_out * 1e6
echo "fault_fall_ns = $&fault_fall_ns"
echo "fault_rise_ns = $&fault_rise_ns"
echo "hyst_rise_ns = $&hyst_rise_ns"
echo "hyst_fall_ns = $&hyst_fall_ns"
echo "idle_in_ua = $&idle_in_ua"
echo "idle_out_ua = $&idle_out_ua"
.endc
"""

# ------------------------------------------------------------------------------
# Low-rail bench
# ------------------------------------------------------------------------------

# The rail runs 0 to 5.5 V and back in 20 us. The first copy has out, hold,
# bias_ok and in_window itself held at the rail. The second has out at 0, so
# its Schmitt inverter drives in_window to the rail.
LOW_RAIL_DECK = """
vrail rail 0 pwl(0 0 {sweep}u 5.5 {sweep2}u 0)
vcc   vccd 0 {{vlogic}}
vrdy  rdy  0 {{vlogic}}
xtied rail 0 {ports_tied}
vforce in_window_tied rail 0
cfault_tied fault_tied 0 50f
xzero rail 0 {ports_zero}
cfault_zero fault_zero 0 50f

.control
set num_threads=1
tran 2n {sweep2}u
{measures}
.endc
"""

SWEEP_MEASURES = """
meas tran {copy}_low_up   min v(fault_{copy}) from={up_start}u to={up_stop}u
meas tran {copy}_low_down min v(fault_{copy}) from={down_start}u to={down_stop}u
meas tran {copy}_high_up   max v(fault_{copy}) from={release_up}u to={top}u
meas tran {copy}_high_down max v(fault_{copy}) from={top}u to={release_down}u
meas tran {copy}_t_release when v(fault_{copy})={half_logic} fall=1
meas tran {copy}_t_assert  when v(fault_{copy})={half_logic} rise=1
let {copy}_release_v = {copy}_t_release * {slope}
let {copy}_assert_v  = 5.5 - ({copy}_t_assert - {sweep}e-6) * {slope}
echo "{copy}_low_up_v = $&{copy}_low_up"
echo "{copy}_low_down_v = $&{copy}_low_down"
echo "{copy}_high_up_v = $&{copy}_high_up"
echo "{copy}_high_down_v = $&{copy}_high_down"
echo "{copy}_release_v = $&{copy}_release_v"
echo "{copy}_assert_v = $&{copy}_assert_v"
"""


def ports(suffix, out, bias_ok, ready="rdy", hold="0"):
    names = dict(out=out, hold=hold, ready=ready, bias_ok=bias_ok)
    for port in ("in_window", "hyst", "hyst_n", "det", "fault", "rail_ok", "search_ok"):
        names[port] = port + suffix
    return PORTS.format(**names)


def switching_deck(corner):
    spec = CORNERS[corner]
    return SWITCHING.format(
        ports_dut=ports("", "out", "vdd", hold="hold"),
        ports_nrdy=ports("_nrdy", "0", "vdd", ready="0"),
        ports_nbias=ports("_nbias", "0", "0"),
        ports_swept=ports("_swept", "swept", "vdd"),
        rail=spec["vdd"], half_rail=spec["vdd"] / 2, half_logic=spec["vlogic"] / 2)


def low_rail_deck(corner):
    half_logic = CORNERS[corner]["vlogic"] / 2
    slope = 5.5 / (SWEEP_US * 1e-6)
    at = lambda rail: rail / 5.5 * SWEEP_US
    measures = ""
    for copy in ("tied", "zero"):
        measures += SWEEP_MEASURES.format(
            copy=copy, half_logic=half_logic, slope=slope, sweep=SWEEP_US, top=SWEEP_US,
            up_start=at(LOW_RAIL[0]), up_stop=at(LOW_RAIL[1]),
            down_start=2 * SWEEP_US - at(LOW_RAIL[1]), down_stop=2 * SWEEP_US - at(LOW_RAIL[0]),
            release_up=at(RELEASE_RAIL), release_down=2 * SWEEP_US - at(RELEASE_RAIL))
    return LOW_RAIL_DECK.format(
        sweep=SWEEP_US, sweep2=2 * SWEEP_US, measures=measures,
        ports_tied=ports("_tied", "rail", "rail", hold="rail"),
        ports_zero=ports("_zero", "0", "rail"))


@pytest.fixture(scope="module", params=list(CORNERS))
def corner(request):
    return request.param


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def test_switching(corner, tmp_path):
    fig = run(switching_deck(corner), corner, cells=["uvov_flag"], keep=tmp_path)
    vdd, logic = CORNERS[corner]["vdd"], CORNERS[corner]["vlogic"]
    high = lambda value, top: value > 0.95 * top
    low = lambda value, top: value < 0.05 * top

    # levels out of the window, in it, and with hold
    assert low(fig["out_in_window"], vdd) and low(fig["out_hyst"], vdd)
    assert high(fig["out_hyst_n"], vdd) and low(fig["out_det"], logic) and high(fig["out_fault"], logic)
    assert high(fig["in_in_window"], vdd) and high(fig["in_hyst"], vdd)
    assert low(fig["in_hyst_n"], vdd) and high(fig["in_det"], logic) and low(fig["in_fault"], logic)
    assert low(fig["hold_in_window"], vdd) and high(fig["hold_hyst"], vdd)
    assert low(fig["hold_hyst_n"], vdd) and high(fig["hold_fault"], logic)
    assert high(fig["no_ready_fault"], logic) and high(fig["no_bias_fault"], logic)

    for name in ("fault_fall_ns", "fault_rise_ns", "hyst_rise_ns", "hyst_fall_ns"):
        print(f"{corner}_{name} = {fig[name]:.3f}")
        assert 0 < fig[name] < DELAY_LIMIT_NS, name

    hysteresis = fig["trip_rise"] - fig["trip_fall"]
    print(f"{corner}_schmitt_rise_v = {fig['trip_rise']:.3f}")
    print(f"{corner}_schmitt_fall_v = {fig['trip_fall']:.3f}")
    print(f"{corner}_schmitt_hyst_pct = {hysteresis / vdd * 100:.1f}")
    assert HYST_RANGE[0] < hysteresis / vdd < HYST_RANGE[1]

    for name in ("idle_in_ua", "idle_out_ua"):
        print(f"{corner}_{name} = {fig[name]:.4f}")
        assert abs(fig[name]) < IDLE_LIMIT_UA, name


def test_fault_held_at_low_rail(corner, tmp_path):
    fig = run(low_rail_deck(corner), corner, cells=["uvov_flag"], keep=tmp_path)
    logic = CORNERS[corner]["vlogic"]
    for copy in ("tied", "zero"):
        worst = min(fig[f"{copy}_low_up_v"], fig[f"{copy}_low_down_v"])
        print(f"{corner}_{copy}_low_rail_fault_v = {worst:.4f}")
        print(f"{corner}_{copy}_release_v = {fig[f'{copy}_release_v']:.3f}")
        print(f"{corner}_{copy}_assert_v = {fig[f'{copy}_assert_v']:.3f}")
        assert worst > FAULT_FLOOR * logic, copy
        assert max(fig[f"{copy}_high_up_v"], fig[f"{copy}_high_down_v"]) < 0.1 * logic, copy
        assert LOW_RAIL[1] < fig[f"{copy}_release_v"] < RELEASE_RAIL, copy
        assert LOW_RAIL[1] < fig[f"{copy}_assert_v"] < RELEASE_RAIL, copy
