import pytest

CIRCUIT = "measure_supply.sp"


# power bench, averaged from 150 us, after the stand-in steps to its run currents at 120 us
def test_running_power(measure):
    figures = measure("benches/power.sp", CIRCUIT, run_at="120u")
    assert figures["analog_ua"] == pytest.approx(10.0, rel=1e-4)
    assert figures["iref_ua"] == pytest.approx(1.5, rel=1e-4)
    assert figures["logic_na"] == pytest.approx(50.0, rel=1e-4)
    assert figures["power_uw"] == pytest.approx(1.8 * (10 + 1.5) + 1.8 * 0.05, rel=1e-4)


def test_running_power_at_other_supplies(measure):
    figures = measure("benches/power.sp", CIRCUIT, run_at="120u", supply=1.62, logic_supply=1.98,
                      analog_run="20u", logic_run="1u", iref_run="3u")
    assert figures["analog_ua"] == pytest.approx(20.0, rel=1e-4)
    assert figures["iref_ua"] == pytest.approx(3.0, rel=1e-4)
    assert figures["logic_na"] == pytest.approx(1000.0, rel=1e-4)
    assert figures["power_uw"] == pytest.approx(1.62 * (20 + 3) + 1.98 * 1, rel=1e-4)


# pd bench, averaged from 110 to 150 us, before the stand-in steps to its run currents at 200 us
def test_power_down_currents(measure):
    figures = measure("benches/pd.sp", CIRCUIT)
    assert figures["ipd_analog_na"] == pytest.approx(50.0, rel=1e-4)
    assert figures["ipd_logic_na"] == pytest.approx(0.2, rel=1e-4)
    assert figures["ipd_iref_na"] == pytest.approx(0.001, rel=1e-3)


def test_power_down_window_ends_at_150us(measure):
    # run currents from halfway up their 0.1 us edge at 149.05 us fill 0.95 us of the 40 us window
    figures = measure("benches/pd.sp", CIRCUIT, run_at="149u", analog_run="4.05u")
    assert figures["ipd_analog_na"] == pytest.approx(50.0 + (4050 - 50) * 0.95 / 40, rel=1e-3)


@pytest.mark.parametrize("deck, replace, names", [
    ("power", {"VSENSE": "RSENSE out iref 1"}, ["iref_ua", "power_uw"]),
    ("power", {"VDDD": "", "ILOGIC": ""}, ["logic_na", "power_uw"]),
    ("power", {"VDDA": "", "IANALOG": ""}, ["analog_ua", "power_uw"]),
    ("pd", {"VSENSE": "RSENSE out iref 1"}, ["ipd_iref_na"]),
    ("pd", {"VDDD": "", "ILOGIC": ""}, ["ipd_logic_na"]),
    ("pd", {"VDDA": "", "IANALOG": ""}, ["ipd_analog_na"]),
])
def test_missing_supply_fails(measure, deck, replace, names):
    figures = measure(f"benches/{deck}.sp", CIRCUIT, replace=replace, **({"run_at": "120u"} if deck == "power" else {}))
    for name in names:
        assert figures.failed(name)
