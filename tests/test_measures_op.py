import pytest

# every deck that checks its op, with the stand-in that runs its .control section
CONTROLS = [("ac", "measure_ac.sp"), ("noise", "measure_noise.sp"), ("stb", "measure_stb.sp")]
INPUTS = CONTROLS + [("cmrr", "measure_cmrr.sp"), ("core_gain", "measure_core_gain.sp")]


@pytest.mark.parametrize("deck, circuit", CONTROLS)
@pytest.mark.parametrize("bias_en, amp_rst, cm_rst, worst_mv", [
    (1.78, 0.012, -0.005, 20),
    (1.795, -0.03, 0.01, 30),
    (1.79, 0.01, 0.04, 40),
    (1.84, 0.0, 0.0, 40),
])
def test_control_levels(measure, deck, circuit, bias_en, amp_rst, cm_rst, worst_mv):
    figures = measure(f"benches/{deck}.sp", circuit, bias_en_level=bias_en, amp_rst_level=amp_rst, cm_rst_level=cm_rst)
    assert figures["ctl_err_mv"] == pytest.approx(worst_mv, abs=1e-6)


@pytest.mark.parametrize("deck, circuit", INPUTS)
@pytest.mark.parametrize("xp, xn", [(0.87, 0.84), (0.84, 0.87), (0.83, 0.86), (0.86, 0.83)])
def test_input_levels(measure, deck, circuit, xp, xn):
    figures = measure(f"benches/{deck}.sp", circuit, xp_level=xp, xn_level=xn, vcm_level=0.85)
    assert figures["xp_err_mv"] == pytest.approx(20, abs=1e-6)


@pytest.mark.parametrize("deck, circuit", CONTROLS)
@pytest.mark.parametrize("source", ["VBE", "VRST", "VCMR"])
def test_missing_control_fails(measure, deck, circuit, source):
    assert measure(f"benches/{deck}.sp", circuit, replace={source: ""}).failed("ctl_err_mv")


@pytest.mark.parametrize("deck, circuit", INPUTS)
def test_missing_reference_fails(measure, deck, circuit):
    assert measure(f"benches/{deck}.sp", circuit, replace={"VVCM": ""}).failed("xp_err_mv")
