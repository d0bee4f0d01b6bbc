import math

import pytest

DECK = "benches/noise.sp"
CIRCUIT = "measure_noise.sp"

# thermal noise at 27 C, 1 to 500 Hz
FOUR_KT = 4 * 1.380649e-23 * 300.15
BAND_HZ = 499


def microvolts(ohms):
    return 1e6 * math.sqrt(FOUR_KT * ohms * BAND_HZ)


def test_elements_and_total(measure):
    figures = measure(DECK, CIRCUIT)
    assert figures["vn_pseudo_uvrms"] == pytest.approx(microvolts(16e6), rel=1e-4)
    assert figures["vn_uvrms"] == pytest.approx(microvolts(20e6), rel=1e-4)


def test_one_element_larger(measure):
    figures = measure(DECK, CIRCUIT, first_squares=50, other_res="1e6")
    assert figures["vn_pseudo_uvrms"] == pytest.approx(microvolts(25e6), rel=1e-4)
    assert figures["vn_uvrms"] == pytest.approx(microvolts(26e6), rel=1e-4)


def test_other_noise_left_out_of_the_share(measure):
    figures = measure(DECK, CIRCUIT, other_res="64e6")
    assert figures["vn_pseudo_uvrms"] == pytest.approx(microvolts(16e6), rel=1e-4)
    assert figures["vn_uvrms"] == pytest.approx(microvolts(80e6), rel=1e-4)


@pytest.mark.parametrize("element, line", [
    ("xrfp_0a", "rrfp_0a in n1 1e6"),
    ("xrfn_3b", "rrfn_3b n15 n16 1e6"),
])
def test_missing_element_fails(measure, element, line):
    figures = measure(DECK, CIRCUIT, replace={element: line})
    assert figures.failed("vn_pseudo_uvrms")
    assert figures.number("vn_pseudo_uvrms") is None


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
