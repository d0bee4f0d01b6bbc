import math

import pytest


def two_pole_margin(gain, pole1_hz, pole2_hz):
    """Unity-gain frequency and phase margin of gain / ((1 + jf/pole1) (1 + jf/pole2))."""
    low, high = 1.0, 1e12
    for _ in range(200):
        frequency = math.sqrt(low * high)
        magnitude = gain / math.sqrt((1 + (frequency / pole1_hz) ** 2) * (1 + (frequency / pole2_hz) ** 2))
        low, high = (frequency, high) if magnitude > 1 else (low, frequency)
    margin = 180 - math.degrees(math.atan(frequency / pole1_hz) + math.atan(frequency / pole2_hz))
    return frequency, margin


# stb bench
LOOPS = {"dm_loop": 1000, "dm_pole1": 100, "dm_pole2": 1e5, "cm_loop": 300, "cm_pole1": 1e3, "cm_pole2": 1e6}


@pytest.mark.parametrize("changes", [{}, {"dm_loop": 2000, "cm_loop": 600}, {"dm_pole2": 3e4, "cm_pole1": 3e3}])
def test_phase_margins(measure, changes):
    loops = {**LOOPS, **changes}
    figures = measure("benches/stb.sp", "measure_stb.sp", **loops)
    for loop in ["dm", "cm"]:
        ugf, margin = two_pole_margin(loops[f"{loop}_loop"], loops[f"{loop}_pole1"], loops[f"{loop}_pole2"])
        assert figures[f"ugf_{loop}_hz"] == pytest.approx(ugf, rel=0.002)
        assert figures[f"pm_{loop}_deg"] == pytest.approx(margin, abs=0.05)


# positive feedback, and loops that never reach 0 dB
@pytest.mark.parametrize("loops, name", [
    ({"dm_loop": -1000}, "pm_dm_deg"),
    ({"cm_loop": -300}, "pm_cm_deg"),
    ({"dm_loop": 0.5}, "pm_dm_deg"),
    ({"cm_loop": 0.5}, "pm_cm_deg"),
])
def test_loop_without_margin_fails(measure, loops, name):
    assert measure("benches/stb.sp", "measure_stb.sp", **loops).failed(name)


@pytest.mark.parametrize("element, names", [
    ("VINJC", ["pm_cm_deg"]),
    ("VINJN", ["pm_dm_deg", "pm_cm_deg"]),
    ("ECMS", ["pm_cm_deg"]),
])
def test_stb_missing_input_fails(measure, element, names):
    figures = measure("benches/stb.sp", "measure_stb.sp", replace={element: ""})
    for name in names:
        assert figures.failed(name)


# cmrr bench
@pytest.mark.parametrize("differential, common, cmrr_db", [(100, 0.01, 80), (100, 0.02, 80 - 20 * math.log10(2)),
                                                           (200, 0.01, 80 + 20 * math.log10(2)), (-100, -0.01, 80)])
def test_cmrr(measure, differential, common, cmrr_db):
    figures = measure("benches/cmrr.sp", "measure_cmrr.sp", differential=differential, common=common)
    assert figures["dm_gain"] == pytest.approx(abs(differential), rel=1e-5)
    assert figures["cm_gain"] == pytest.approx(abs(common), rel=1e-5)
    assert figures["cmrr_db"] == pytest.approx(cmrr_db, abs=0.001)


@pytest.mark.parametrize("parameters, replace", [
    ({}, {"VSN": "VSN2 sn 0 dc 0.7 ac 0.5 180"}),
    ({"common": 0}, {}),
    ({}, {"VOUTN": ""}),
])
def test_cmrr_bad_input_fails(measure, parameters, replace):
    assert measure("benches/cmrr.sp", "measure_cmrr.sp", replace=replace, **parameters).failed("cmrr_db")


# core gain bench
@pytest.mark.parametrize("open_loop, drive, a0_db", [(1e4, 0.5, 80), (2e4, 0.5, 80 + 20 * math.log10(2)),
                                                     (1e4, 0.1, 80), (-1e4, 0.5, 80)])
def test_open_loop_gain(measure, open_loop, drive, a0_db):
    figures = measure("benches/core_gain.sp", "measure_core_gain.sp", open_loop=open_loop, drive=drive)
    assert figures["a0_db"] == pytest.approx(a0_db, abs=0.001)


@pytest.mark.parametrize("parameters, replace", [({"drive": 0}, {}), ({}, {"EOUTN": ""}), ({}, {"VDN": ""})])
def test_open_loop_bad_input_fails(measure, parameters, replace):
    assert measure("benches/core_gain.sp", "measure_core_gain.sp", replace=replace, **parameters).failed("a0_db")
