import math
import re
from pathlib import Path

import pytest

DECK = "benches/noise.sp"
CIRCUIT = "measure_noise.sp"
ROOT = Path(__file__).resolve().parents[1]

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
BAND_HZ = 499
# ngspice's default, which every junction conductance carries
GMIN = 1e-12

# stand-in defaults: 1 nF input capacitors, 26 nA stack and 2.6 nA tee junctions, 1 nA and -3 nA held, 27 C
CIN = 1e-9
SATURATION = 26e-9
SWITCH_SATURATION = 2.6e-9
HOLD_XP = 1e-9
HOLD_XN = -3e-9

# the deck's own noise sources, which the stand-in repeats
SOURCES = ("VSTACKP", "RSTACKP", "FSTACKP", "VSTACKN", "RSTACKN", "FSTACKN",
           "VHELDP", "RHELDP", "FHELDP", "VHELDN", "RHELDN", "FHELDN", "BTEMP",
           "VSWITCHP", "RSWITCHP", "FSWITCHP", "VSWITCHN", "RSWITCHN", "FSWITCHN")


def kelvin(celsius):
    return celsius + 273.15


def resistor_squared(ohms, celsius=27):
    """Mean square over 1 to 500 Hz of a resistor in series with the input."""
    return 4 * BOLTZMANN * kelvin(celsius) * ohms * BAND_HZ


def behind_input(current_density):
    """Mean square over 1 to 500 Hz of a white noise current into a node behind CIN, at the input."""
    return current_density * (1 - 1 / 500) / (2 * math.pi * CIN) ** 2


def stack_ohms(saturation=SATURATION, celsius=27):
    """Eight elements in series, each is/vt plus gmin.

    BSIM3 takes k/q as 8.617087e-5 V/K, 3e-5 below the value here, which the tolerances absorb.
    """
    return 8 / (saturation * CHARGE / (BOLTZMANN * kelvin(celsius)) + GMIN)


def switch_ohms(saturation=SWITCH_SATURATION, celsius=27):
    """One tee's inner device, its source junction alone."""
    return 1 / (saturation * CHARGE / (BOLTZMANN * kelvin(celsius)) + GMIN)


def thermal_squared(xp_ohms, xn_ohms, celsius=27):
    """4kT/R into xp and into xn, both at the input."""
    return sum(behind_input(4 * BOLTZMANN * kelvin(celsius) / ohms) for ohms in (xp_ohms, xn_ohms))


def held_squared(xp_amps=HOLD_XP, xn_amps=HOLD_XN):
    return sum(behind_input(2 * CHARGE * abs(amps)) for amps in (xp_amps, xn_amps))


ADDED = thermal_squared(stack_ohms(), stack_ohms()) + held_squared()
SWITCHES = thermal_squared(switch_ohms(), switch_ohms())


def microvolts(squared):
    return 1e6 * math.sqrt(squared)


def test_elements_and_total(measure):
    figures = measure(DECK, CIRCUIT)
    assert figures["vn_pseudo_uvrms"] == pytest.approx(microvolts(resistor_squared(16e6) + ADDED), rel=1e-4)
    assert figures["vn_uvrms"] == pytest.approx(microvolts(resistor_squared(20e6) + ADDED + SWITCHES), rel=1e-4)


def test_one_element_larger(measure):
    figures = measure(DECK, CIRCUIT, first_squares=50, other_res="1e6")
    assert figures["vn_pseudo_uvrms"] == pytest.approx(microvolts(resistor_squared(25e6) + ADDED), rel=1e-4)
    assert figures["vn_uvrms"] == pytest.approx(microvolts(resistor_squared(26e6) + ADDED + SWITCHES), rel=1e-4)


def test_other_noise_left_out_of_the_share(measure):
    figures = measure(DECK, CIRCUIT, other_res="64e6")
    assert figures["vn_pseudo_uvrms"] == pytest.approx(microvolts(resistor_squared(16e6) + ADDED), rel=1e-4)
    assert figures["vn_uvrms"] == pytest.approx(microvolts(resistor_squared(80e6) + ADDED + SWITCHES), rel=1e-4)


def test_stack_and_held_terms(measure):
    figures = measure(DECK, CIRCUIT)
    assert figures["stack_xp_ohm"] == pytest.approx(stack_ohms(), rel=1e-4)
    assert figures["stack_xn_ohm"] == pytest.approx(stack_ohms(), rel=1e-4)
    assert figures["vn_stack_uvrms"] == pytest.approx(microvolts(thermal_squared(stack_ohms(), stack_ohms())),
                                                      rel=1e-4)
    assert figures["vn_held_uvrms"] == pytest.approx(microvolts(held_squared()), rel=1e-4)


@pytest.mark.parametrize("xp_saturation, xn_saturation", [(26e-9, 104e-9), (104e-9, 26e-9), (13e-9, 13e-9)])
def test_stack_term_follows_resistance(measure, xp_saturation, xn_saturation):
    figures = measure(DECK, CIRCUIT, xp_saturation=xp_saturation, xn_saturation=xn_saturation)
    xp_ohms, xn_ohms = stack_ohms(xp_saturation), stack_ohms(xn_saturation)
    assert figures["stack_xp_ohm"] == pytest.approx(xp_ohms, rel=1e-4)
    assert figures["stack_xn_ohm"] == pytest.approx(xn_ohms, rel=1e-4)
    assert figures["vn_stack_uvrms"] == pytest.approx(microvolts(thermal_squared(xp_ohms, xn_ohms)), rel=1e-4)
    assert figures["vn_held_uvrms"] == pytest.approx(microvolts(held_squared()), rel=1e-4)


def test_terms_at_another_temperature(measure):
    # 4kT/R of the stacks and tees follows the run's temperature, and 2qI does not
    figures = measure(DECK, CIRCUIT, temperature=127)
    ohms = stack_ohms(celsius=127)
    tee_ohms = switch_ohms(celsius=127)
    assert figures["stack_xp_ohm"] == pytest.approx(ohms, rel=1e-4)
    assert figures["switch_xp_ohm"] == pytest.approx(tee_ohms, rel=1e-4)
    assert figures["vn_stack_uvrms"] == pytest.approx(microvolts(thermal_squared(ohms, ohms, celsius=127)), rel=1e-4)
    assert figures["vn_held_uvrms"] == pytest.approx(microvolts(held_squared()), rel=1e-4)
    switches = thermal_squared(tee_ohms, tee_ohms, celsius=127)
    assert figures["vn_switch_uvrms"] == pytest.approx(microvolts(switches), rel=1e-4)
    added = thermal_squared(ohms, ohms, celsius=127) + held_squared() + switches
    assert figures["vn_uvrms"] == pytest.approx(microvolts(resistor_squared(20e6, celsius=127) + added), rel=1e-4)


@pytest.mark.parametrize("hold_xp, hold_xn", [(2e-9, -5e-9), (-5e-9, 2e-9), (0, 4e-9)])
def test_held_currents_both_sides(measure, hold_xp, hold_xn):
    figures = measure(DECK, CIRCUIT, hold_xp=hold_xp, hold_xn=hold_xn)
    assert figures["vn_held_uvrms"] == pytest.approx(microvolts(held_squared(hold_xp, hold_xn)), rel=1e-4)


def test_channel_conduction_counted(measure):
    figures = measure(DECK, CIRCUIT, gate_level=3)
    xp_ohms, xn_ohms = figures["stack_xp_ohm"], figures["stack_xn_ohm"]
    assert xp_ohms < stack_ohms() / 100 and xn_ohms < stack_ohms() / 100
    assert figures["vn_stack_uvrms"] == pytest.approx(microvolts(thermal_squared(xp_ohms, xn_ohms)), rel=1e-4)


@pytest.mark.parametrize("xp_saturation, xn_saturation", [(2.6e-9, 10.4e-9), (10.4e-9, 2.6e-9), (5.2e-9, 5.2e-9)])
def test_switch_term_both_sides(measure, xp_saturation, xn_saturation):
    figures = measure(DECK, CIRCUIT, switch_xp_saturation=xp_saturation, switch_xn_saturation=xn_saturation)
    xp_ohms, xn_ohms = switch_ohms(xp_saturation), switch_ohms(xn_saturation)
    switches = thermal_squared(xp_ohms, xn_ohms)
    assert figures["switch_xp_ohm"] == pytest.approx(xp_ohms, rel=1e-4)
    assert figures["switch_xn_ohm"] == pytest.approx(xn_ohms, rel=1e-4)
    assert figures["vn_switch_uvrms"] == pytest.approx(microvolts(switches), rel=1e-4)
    assert figures["vn_uvrms"] == pytest.approx(microvolts(resistor_squared(20e6) + ADDED + switches), rel=1e-4)
    assert figures["vn_pseudo_uvrms"] == pytest.approx(microvolts(resistor_squared(16e6) + ADDED), rel=1e-4)


def test_switch_channel_counted(measure):
    figures = measure(DECK, CIRCUIT, gate_level=3)
    xp_ohms, xn_ohms = figures["switch_xp_ohm"], figures["switch_xn_ohm"]
    assert xp_ohms < switch_ohms() / 100 and xn_ohms < switch_ohms() / 100
    assert figures["vn_switch_uvrms"] == pytest.approx(microvolts(thermal_squared(xp_ohms, xn_ohms)), rel=1e-4)


@pytest.mark.parametrize("element", ["xswp_b", "xswn_b"])
def test_missing_switch_fails(measure, element):
    figures = measure(DECK, CIRCUIT, replace={element: ""})
    for name in ("vn_switch_uvrms", "vn_uvrms"):
        assert figures.failed(name)
        assert figures.number(name) is None


@pytest.mark.parametrize("source", ["FSWITCHP", "FSWITCHN", "RSWITCHP", "RSWITCHN"])
def test_missing_switch_source_fails(measure, source):
    figures = measure(DECK, CIRCUIT, replace={source: ""})
    for name in ("vn_switch_uvrms", "vn_uvrms"):
        assert figures.failed(name)
        assert figures.number(name) is None


@pytest.mark.parametrize("element, line", [
    ("xrfp_0a", "rrfp_0a in n1 1e6"),
    ("xrfn_3b", "rrfn_3b n15 n16 1e6"),
])
def test_missing_element_fails(measure, element, line):
    figures = measure(DECK, CIRCUIT, replace={element: line})
    for name in ("vn_pseudo_uvrms", "vn_stack_uvrms", "vn_uvrms"):
        assert figures.failed(name)
        assert figures.number(name) is None


@pytest.mark.parametrize("hold", ["LH_rfp_xp", "LH_rfn_xn"])
def test_missing_hold_fails(measure, hold):
    figures = measure(DECK, CIRCUIT, replace={hold: ""})
    for name in ("vn_held_uvrms", "vn_pseudo_uvrms", "vn_uvrms"):
        assert figures.failed(name)
        assert figures.number(name) is None


@pytest.mark.parametrize("source, figure", [
    ("FSTACKP", "vn_stack_uvrms"), ("FSTACKN", "vn_stack_uvrms"), ("RSTACKN", "vn_stack_uvrms"),
    ("FHELDP", "vn_held_uvrms"), ("FHELDN", "vn_held_uvrms"), ("RHELDP", "vn_held_uvrms"),
    ("BTEMP", "vn_held_uvrms"),
])
def test_missing_noise_source_fails(measure, source, figure):
    figures = measure(DECK, CIRCUIT, replace={source: ""})
    for name in (figure, "vn_pseudo_uvrms", "vn_uvrms"):
        assert figures.failed(name)
        assert figures.number(name) is None


def source_lines(path):
    lines = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in SOURCES:
            lines[fields[0]] = line
    return lines


def test_stand_in_sources_are_the_decks():
    deck = source_lines(ROOT / DECK)
    assert sorted(deck) == sorted(SOURCES)
    assert source_lines(ROOT / "tests" / "cases" / CIRCUIT) == deck


def test_negative_share_fails(measure):
    assert measure(DECK, CIRCUIT, first_multiplier=-1).failed("vn_pseudo_uvrms")


def test_negative_total_fails(measure):
    figures = measure(DECK, CIRCUIT, first_multiplier=-0.01)
    assert figures.failed("vn_uvrms")
    assert figures.failed("vn_pseudo_uvrms")


@pytest.mark.xfail(strict=True, reason="a device outside the named ones with negative noise lowers inoise_total "
                                       "without making it NaN, and the core's devices cannot be named")
def test_negative_noise_elsewhere_voids_the_total(measure):
    assert measure(DECK, CIRCUIT, other_res="-4e6").failed("vn_uvrms")


def test_missing_input_source_fails(measure):
    figures = measure(DECK, CIRCUIT, replace={"VSP": "VSP sp 0 dc 1.0"})
    assert figures.failed("vn_uvrms")
    assert figures.failed("vn_pseudo_uvrms")


def test_tee_devices_are_the_netlists():
    # every MOSFET with a drain, source or body on xp or xn is a stack element or a named tee device
    netlist = (ROOT / "spice" / "raife_input.spice").read_text()
    on_inputs = {}
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].startswith("X") and "fet" in fields[5]:
            drain, _, source, body = fields[1:5]
            for terminal, node in (("drain", drain), ("source", source), ("body", body)):
                if node in ("xp", "xn"):
                    on_inputs[fields[0].lower()] = (terminal, node)
    stacks = {name for name in on_inputs if name.startswith(("xrfp_", "xrfn_"))}
    tees = {name: place for name, place in on_inputs.items() if name not in stacks}
    assert tees == {"xswp_b": ("source", "xp"), "xswn_b": ("source", "xn")}

    # the deck reads each tee device's channel and its source junction, never its drain junction
    deck = (ROOT / DECK).read_text()
    for name in tees:
        read = set(re.findall(rf"@m\.xin\.{name}\.msky130_fd_pr__pfet_01v8_lvt\[(\w+)\]", deck))
        assert read == {"gds", "gbs"}
