# ------------------------------------------------------------------------------
# test_loop.py   NTF, impulse-invariant mapping and RC spread
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from telemetry import kit, loop


def test_plain_loop_coefficients():
    filter_ = loop.impulse_invariant(0.0, 0.0, 0.5)
    assert (filter_.k1, filter_.k2, filter_.k0) == pytest.approx((1.0, 2.0, 0.875))


def test_oob_gain_1p5_coefficients():
    a, b = loop.ntf_denominator(1.5)
    assert (a, b) == pytest.approx((-1.225, 0.4415), abs=5e-4)
    filter_ = loop.impulse_invariant(a, b, 0.5)
    assert (filter_.k1, filter_.k2, filter_.k0) == pytest.approx((0.2165, 0.775, 0.360), abs=1e-3)


@pytest.mark.parametrize("oob_gain", [None, 1.5, 1.8])
@pytest.mark.parametrize("delay", [0.3, 0.5, 0.57])
def test_pulse_response_equals_discrete_filter(oob_gain, delay):
    a, b = (0.0, 0.0) if oob_gain is None else loop.ntf_denominator(oob_gain)
    filter_ = loop.impulse_invariant(a, b, delay)
    assert np.allclose(loop.pulse_response(filter_, delay, 40), loop.discrete_response(a, b, 40), atol=1e-12)


def test_pulse_response_by_numerical_integration():
    # integrate K1/s^2 + K2/s + K0 driven by the DAC pulse on a fine grid
    a, b = loop.ntf_denominator(1.5)
    delay = 0.5
    filter_ = loop.impulse_invariant(a, b, delay)
    step = 1e-4
    time = np.arange(0, 6 + step / 2, step)
    pulse = ((time >= delay) & (time < delay + 1)).astype(float)
    first = np.cumsum(pulse) * step
    second = np.cumsum(first) * step
    response = filter_.k1 * second + filter_.k2 * first + filter_.k0 * pulse
    samples = [response[int(round(n / step))] for n in range(1, 6)]
    assert np.allclose(samples, loop.discrete_response(a, b, 6)[1:], atol=2e-3)


def test_oob_gain_is_met():
    for gain in (1.5, 1.7, 2.0):
        a, b = loop.ntf_denominator(gain)
        assert 4 / (1 - a + b) == pytest.approx(gain, rel=1e-9)


def test_mapping_rejects_delay_outside_period():
    with pytest.raises(ValueError):
        loop.impulse_invariant(0.0, 0.0, 1.2)


# RC of a 0.35 x 376 um res_high_po and a 10 x 10 um MIM, as ngspice gave them
# with the kit's models at each corner (ohm, farad)
NGSPICE = {
    "tt":      (3.7506e5, 2.0605e-13),
    "ss_cold": (4.0131e5, 2.3406e-13),
    "ss_hot":  (4.3840e5, 2.3406e-13),
    "ff_hot":  (3.5113e5, 1.7996e-13),
    "ff_cold": (3.2142e5, 1.7996e-13),
}


@pytest.mark.parametrize("corner", sorted(NGSPICE))
def test_passives_per_corner(corner):
    ohms, farads = NGSPICE[corner]
    assert kit.resistance(0.35, 376, corner) == pytest.approx(ohms, rel=2e-4)
    assert kit.mim_capacitance(10, 10, 1, corner) == pytest.approx(farads, rel=2e-4)


def test_rc_ratio_per_corner():
    expected = {corner: NGSPICE[corner][0] * NGSPICE[corner][1] / (NGSPICE["tt"][0] * NGSPICE["tt"][1])
                for corner in NGSPICE}
    for corner, ratio in expected.items():
        assert kit.rc_ratio(corner) == pytest.approx(ratio, rel=5e-4)
    # fastest at ff_cold and slowest at ss_hot, inside the swept range
    assert min(expected, key=expected.get) == "ff_cold"
    assert max(expected, key=expected.get) == "ss_hot"
    assert min(loop.SPREAD) <= min(expected.values()) and max(expected.values()) <= max(loop.SPREAD)


def test_ideal_loop_tracks_dc_input():
    filter_ = loop.impulse_invariant(*loop.ntf_denominator(1.5), 0.5)
    real = loop.realise(filter_, 0.25, 0.5)
    for vin, expected in ((0.4, 0.75), (-0.4, 0.25)):
        run = loop.simulate(real, np.full(4096, vin))
        assert run.bits[512:].mean() == pytest.approx(expected, abs=0.005)


def sweep_row(gain, worst):
    design = loop.Design(gain, 1.0, 0.5, None, None)
    return loop.SweepRow(design, worst, (1.0, 0.5), worst + 5, 0.5, 0.5, worst + 1)


def test_design_point_is_kept_within_one_db():
    rows = [sweep_row(1.9, 75.0), sweep_row(1.5, 75.9)]
    assert loop.keep_or_replace(rows, (1.9, 1.0, 0.5)).design.oob_gain == 1.9
    assert loop.keep_or_replace(list(reversed(rows)), (1.9, 1.0, 0.5)).design.oob_gain == 1.9


def test_design_point_is_replaced_beyond_one_db():
    rows = [sweep_row(1.9, 75.0), sweep_row(1.5, 76.2), sweep_row(1.7, 76.1)]
    assert loop.keep_or_replace(rows, (1.9, 1.0, 0.5)).design.oob_gain == 1.5
    assert loop.keep_or_replace(list(reversed(rows)), (1.9, 1.0, 0.5)).design.oob_gain == 1.5


def test_missing_design_point_is_refused():
    with pytest.raises(RuntimeError):
        loop.keep_or_replace([sweep_row(1.5, 76.0)], (1.9, 1.0, 0.5))


def test_levels_set_the_tone_amplitude():
    assert loop.level_amplitude(-6.0) == pytest.approx(loop.MINUS_6_DBFS)
    assert loop.level_amplitude(-5.8) / loop.level_amplitude(-6.2) == pytest.approx(10 ** (0.4 / 20))
