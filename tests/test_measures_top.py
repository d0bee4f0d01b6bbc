import math

import pytest

DECK = "benches/top.sp"
CIRCUIT = "measure_top.sp"


def test_known_tone(measure):
    figures = measure(DECK, CIRCUIT)
    assert figures["out_amplitude_mv"] == pytest.approx(200.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(40.0, abs=0.001)


@pytest.mark.parametrize("phase", [37, 90, 180, 271])
def test_phase_leaves_amplitude(measure, phase):
    figures = measure(DECK, CIRCUIT, phase=phase)
    assert figures["out_amplitude_mv"] == pytest.approx(200.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(40.0, abs=0.001)


def test_amplitude_doubled(measure):
    figures = measure(DECK, CIRCUIT, amplitude=0.4, phase=90)
    assert figures["out_amplitude_mv"] == pytest.approx(400.0, abs=0.02)
    assert figures["gain_db"] == pytest.approx(40.0 + 20 * math.log10(2), abs=0.001)


def test_offset_and_second_harmonic_rejected(measure):
    figures = measure(DECK, CIRCUIT, offset=0.3, second=0.05, phase=37)
    assert figures["out_amplitude_mv"] == pytest.approx(200.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(40.0, abs=0.001)


@pytest.mark.parametrize("element", ["VOUTN", "VOUTP"])
def test_missing_output_fails(measure, element):
    figures = measure(DECK, CIRCUIT, replace={element: ""})
    assert figures.failed("out_amplitude_mv")
    assert figures.failed("gain_db")
