import math
import re
from pathlib import Path

import pytest

DECK = "benches/ac.sp"
CIRCUIT = "measure_ac.sp"
ROOT = Path(__file__).resolve().parents[1]

# the stand-in's high-pass is 1 fF into 1e17 ohm
CORNER_HZ = 1 / (2 * math.pi * 1e17 * 1e-15)

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
# ngspice's default gmin, which every junction conductance carries
JUNCTION_GMIN = 1e-12
# stand-in stack elements, 26 nA junctions at 27 C
SATURATION = 26e-9


def stack_ohms(saturation=SATURATION):
    """Eight elements in series, each is/vt plus gmin.

    BSIM3 takes k/q as 8.617087e-5 V/K, 3e-5 below the value here, which the tolerances absorb.
    """
    return 8 / (saturation * CHARGE / (BOLTZMANN * 300.15) + JUNCTION_GMIN)


def parallel(first, second):
    return first * second / (first + second)


def swept_crossing(corner_hz, gain=100, drop_db=3):
    """Where a first-order high-pass falls drop_db below its gain at 100 Hz, read as the decks read it.

    The decks sweep 20 points a decade from 1 uHz to 100 kHz and meas interpolates linearly between
    points, which puts the crossing up to 0.2 % off the exact one.
    """
    frequencies = [1e-6 * 10 ** (step / 20) for step in range(221)]
    levels = [20 * math.log10(gain / math.sqrt(1 + (corner_hz / frequency) ** 2)) for frequency in frequencies]
    target = levels[160] - drop_db
    for step in range(220):
        if levels[step] < target <= levels[step + 1]:
            share = (target - levels[step]) / (levels[step + 1] - levels[step])
            return frequencies[step] + share * (frequencies[step + 1] - frequencies[step])
    raise ValueError("no crossing in the sweep")


def test_gain_and_corner(measure):
    figures = measure(DECK, CIRCUIT)
    assert figures["gain_db"] == pytest.approx(40.0, abs=0.005)
    assert figures["hp_hz"] == pytest.approx(swept_crossing(CORNER_HZ), rel=1e-5)


def test_gain_doubled(measure):
    figures = measure(DECK, CIRCUIT, gain=200)
    assert figures["gain_db"] == pytest.approx(40.0 + 20 * math.log10(2), abs=0.005)
    assert figures["hp_hz"] == pytest.approx(swept_crossing(CORNER_HZ), rel=1e-5)


def test_corner_doubled(measure):
    figures = measure(DECK, CIRCUIT, corner_res="5e16")
    assert figures["hp_hz"] == pytest.approx(swept_crossing(2 * CORNER_HZ), rel=1e-5)


@pytest.mark.parametrize("hold_xp, hold_xn", [("3e-18", "-7e-18"), ("-7e-18", "3e-18"), ("7e-18", "3e-18")])
def test_stack_and_drifts(measure, hold_xp, hold_xn):
    figures = measure(DECK, CIRCUIT, hold_xp=hold_xp, hold_xn=hold_xn, hold_cms="-5e-18")
    assert figures["hold_xp_fa"] == pytest.approx(0.007, rel=1e-5)
    assert figures["hold_cms_fa"] == pytest.approx(0.005, rel=1e-5)
    assert figures["stack_ohm"] == pytest.approx(stack_ohms(), rel=1e-4)
    assert figures["sense_ohm"] == pytest.approx(stack_ohms() / 2, rel=1e-4)
    assert figures["xp_drift_mv"] == pytest.approx(7e-18 * stack_ohms() * 1e3, rel=1e-4)
    assert figures["cm_drift_mv"] == pytest.approx(5e-18 * stack_ohms() / 2 * 1e3, rel=1e-4)


@pytest.mark.parametrize("rfp, rfn", [(26e-9, 52e-9), (52e-9, 26e-9), (13e-9, 13e-9), (26e-9, 13e-9)])
def test_larger_feedback_stack(measure, rfp, rfn):
    figures = measure(DECK, CIRCUIT, hold_xp="7e-18", hold_cms="5e-18", rfp_saturation=rfp, rfn_saturation=rfn)
    stack_ohm = max(stack_ohms(rfp), stack_ohms(rfn))
    assert figures["stack_ohm"] == pytest.approx(stack_ohm, rel=1e-4)
    assert figures["xp_drift_mv"] == pytest.approx(7e-18 * stack_ohm * 1e3, rel=1e-4)
    assert figures["sense_ohm"] == pytest.approx(stack_ohms() / 2, rel=1e-4)


@pytest.mark.parametrize("rsp, rsn", [(26e-9, 52e-9), (52e-9, 26e-9), (13e-9, 13e-9)])
def test_sense_stacks_in_parallel(measure, rsp, rsn):
    figures = measure(DECK, CIRCUIT, hold_xp="7e-18", hold_cms="5e-18", rsp_saturation=rsp, rsn_saturation=rsn)
    sense_ohm = parallel(stack_ohms(rsp), stack_ohms(rsn))
    assert figures["sense_ohm"] == pytest.approx(sense_ohm, rel=1e-4)
    assert figures["cm_drift_mv"] == pytest.approx(5e-18 * sense_ohm * 1e3, rel=1e-4)
    assert figures["stack_ohm"] == pytest.approx(stack_ohms(), rel=1e-4)


def test_channel_conduction_counted(measure):
    figures = measure(DECK, CIRCUIT, gate_level=3, hold_xp="7e-18", hold_cms="5e-18")
    assert figures["stack_ohm"] < stack_ohms() / 100
    assert figures["sense_ohm"] < stack_ohms() / 200
    assert figures["xp_drift_mv"] == pytest.approx(7e-18 * figures["stack_ohm"] * 1e3, rel=1e-5)


def test_stack_apart_from_the_corner(measure):
    figures = measure(DECK, CIRCUIT, corner_res="5e16", corner_cap="4f", hold_xp="7e-18", hold_cms="5e-18")
    assert figures["hp_hz"] == pytest.approx(swept_crossing(CORNER_HZ / 2), rel=1e-5)
    assert figures["stack_ohm"] == pytest.approx(stack_ohms(), rel=1e-4)


def test_op_levels_echoed(measure):
    figures = measure(DECK, CIRCUIT, bias_en_level=1.75, amp_rst_level=0.02, xp_level=0.86, xn_level=0.83)
    assert figures["v_bias_en"] == pytest.approx(1.75, abs=1e-9)
    assert figures["v_amp_rst"] == pytest.approx(0.02, abs=1e-9)
    assert figures["v_xp"] == pytest.approx(0.86, abs=1e-9)
    assert figures["v_xn"] == pytest.approx(0.83, abs=1e-9)


# stand-in thresholds are 0.5 V (n) and -0.6 V (p), so V_DS,sat is 0.2 V at the default gates
@pytest.mark.parametrize("levels, fold_mv, tail_mv", [
    ({}, 150, 400),
    ({"fn_level": 0.45, "fp_level": 0.35}, 150, 400),
    ({"fn_level": 0.15}, -50, 400),
    ({"vbn_level": 0.8}, 50, 400),
    ({"vbt_level": 1.1}, 150, 500),
    ({"tail_level": 1.65}, 150, -50),
])
def test_fold_and_tail_margins(measure, levels, fold_mv, tail_mv):
    figures = measure(DECK, CIRCUIT, **levels)
    assert figures["fold_margin_mv"] == pytest.approx(fold_mv, abs=1e-3)
    assert figures["tail_margin_mv"] == pytest.approx(tail_mv, abs=1e-3)


def test_corner_below_sweep_fails(measure):
    figures = measure(DECK, CIRCUIT, corner_res="1e21", hold_xp="1e-18", hold_cms="1e-18")
    assert figures.failed("hp_hz")
    assert figures.number("hp_hz") is None


@pytest.mark.parametrize("element, line, names", [
    ("LH_rfp_xp", "RH_rfp_xp hxp 0 1", ["hold_xp_fa", "xp_drift_mv"]),
    ("LH_rsp_cms", "RH_rsp_cms hcms 0 1", ["hold_cms_fa", "cm_drift_mv"]),
    ("VFP", "", ["fold_margin_mv"]),
    ("VTAIL", "", ["tail_margin_mv"]),
    ("EOUTN", "", ["gain_db", "hp_hz"]),
])
def test_missing_input_fails(measure, element, line, names):
    figures = measure(DECK, CIRCUIT, replace={element: line})
    for name in names:
        assert figures.failed(name)


@pytest.mark.parametrize("element", ["xrfp_0a", "xrfn_3b", "xrsp_2a", "xrsn_1b"])
def test_missing_stack_element_fails(measure, element):
    figures = measure(DECK, CIRCUIT, hold_xp="7e-18", hold_cms="5e-18", replace={element: ""})
    for name in ["stack_ohm", "sense_ohm", "xp_drift_mv", "cm_drift_mv"]:
        assert figures.failed(name)
        assert figures.number(name) is None


# gmin bench, 1e-19 and then 1e-21 across the stand-in's two diodes
GMIN = (1e-19, 1e-21)


def gmin_shifts(xp_conductance, corner_conductance):
    xp_volts = [1e-17 / (xp_conductance + gmin) for gmin in GMIN]
    corners = [swept_crossing((corner_conductance + gmin) / (2 * math.pi * 1e-15)) for gmin in GMIN]
    return 100 * abs(xp_volts[1] / xp_volts[0] - 1), 100 * abs(corners[1] / corners[0] - 1)


@pytest.mark.parametrize("xp_res, corner_res", [("1e17", "5e16"), ("5e16", "1e17")])
def test_gmin_shifts(measure, xp_res, corner_res):
    xp_pct, hp_pct = gmin_shifts(1 / float(xp_res), 1 / float(corner_res))
    figures = measure("benches/gmin.sp", "measure_gmin.sp", xp_res=xp_res, corner_res=corner_res)
    assert figures["xp_shift_pct"] == pytest.approx(xp_pct, abs=1e-4)
    assert figures["hp_shift_pct"] == pytest.approx(hp_pct, abs=1e-3)
    assert figures["gmin_shift_pct"] == pytest.approx(max(xp_pct, hp_pct), abs=1e-3)
    assert figures["gain_db"] == pytest.approx(40.0, abs=0.005)


def test_gmin_shift_of_a_negative_node(measure):
    # the diode turns round with the node, so that it stays reverse biased
    figures = measure("benches/gmin.sp", "measure_gmin.sp", xp_current="-1e-17", corner_res="5e16",
                      replace={"DXP": "DXP xp 0 gmin_only"})
    xp_pct, hp_pct = gmin_shifts(1e-17, 2e-17)
    assert figures["xp_shift_pct"] == pytest.approx(xp_pct, abs=1e-4)
    assert figures["gmin_shift_pct"] == pytest.approx(xp_pct, abs=1e-4)


@pytest.mark.parametrize("parameters, replace", [
    # only gmin holds the corner, which falls below the sweep in the second run
    ({}, {"RHP": ""}),
    ({"corner_res": "1e21"}, {}),
    ({}, {"IXP": "", "RXP": "", "DXP": ""}),
    ({}, {"EOUTN": ""}),
])
def test_gmin_bad_input_fails(measure, parameters, replace):
    figures = measure("benches/gmin.sp", "measure_gmin.sp", replace=replace, **parameters)
    assert figures.failed("gmin_shift_pct")


def test_stacks_are_the_netlists():
    netlist = (ROOT / "spice" / "raife_input.spice").read_text()
    elements = {line.split()[0].lower() for line in netlist.splitlines()
                if line.startswith(("Xrfp_", "Xrfn_", "Xrsp_", "Xrsn_"))}
    deck = (ROOT / DECK).read_text()
    stacks = re.search(r"(?m)^foreach stack (.+)$", deck).group(1).split()
    positions = re.search(r"(?m)^  foreach element (.+)$", deck).group(1).split()
    assert elements and {f"x{stack}_{position}" for stack in stacks for position in positions} == elements
