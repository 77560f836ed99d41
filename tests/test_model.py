# ------------------------------------------------------------------------------
# test_model.py   behavioural model against known answers
# ------------------------------------------------------------------------------

import math
from dataclasses import replace

import numpy as np
import pytest

from telemetry import kit, loop, model, sizing, spectrum


@pytest.fixture(scope="module")
def real():
    return sizing.chosen_design().real


def synthetic_amplifier(transconductance=1e-3, tail=75e-6, unity_hz=15e6, gain=3000.0, rail=1.3, pole_hz=60e6):
    inputs = np.linspace(-0.4, 0.4, 801)
    transfer = np.linspace(-0.05, 0.05, 2001)
    output = rail * np.tanh(gain * transfer / rail) + 1e-7 * transfer
    return model.Amplifier(False, inputs, tail * np.tanh(transconductance * inputs / tail), transfer, output,
                           transconductance / (2 * math.pi * unity_hz), pole_hz, half_gain_v=0.8 * rail)


def with_amplifiers(parameters, **first):
    return replace(parameters,
                   first=replace(parameters.first, amplifier=synthetic_amplifier(**first), summing_f=0.2e-12),
                   second=replace(parameters.second, amplifier=synthetic_amplifier(unity_hz=25e6, pole_hz=80e6),
                                  summing_f=0.1e-12))


# ------------------------------------------------------------------------------
# Ideal loop
# ------------------------------------------------------------------------------

CASES = [
    loop.Conditions(),
    loop.Conditions(1.37, 0.55, 0.01, 0.02, 0.003),
    loop.Conditions(0.72, 0.45, 0.03, 0.005, -0.004),
]


@pytest.mark.parametrize("conditions", CASES)
def test_ideal_model_is_the_loop(real, conditions):
    points = 16384 if conditions != CASES[0] else 65536
    inputs = loop.tone(points, loop.MINUS_6_DBFS, spectrum.tone_cycles(points))
    expected = loop.simulate(real, inputs, conditions)
    found = model.simulate(model.ideal_parameters(real, conditions), inputs)
    assert np.array_equal(found.bits, expected.bits)
    assert found.peak_second == pytest.approx(expected.peak_second, rel=1e-6)


def test_dc_mean_of_a_fast_amplifier(real):
    parameters = with_amplifiers(model.ideal_parameters(real, loop.Conditions()), unity_hz=60e6, pole_hz=300e6)
    record = model.simulate(parameters, np.full(4096, 0.4))
    assert np.mean(record.bits[1024:]) == pytest.approx(0.75, abs=2 / 3072)
    record = model.simulate(parameters, np.full(4096, -0.4))
    assert np.mean(record.bits[1024:]) == pytest.approx(0.25, abs=2 / 3072)


def test_offset_and_hysteresis_signs(real):
    ideal = model.ideal_parameters(real)
    inputs = np.zeros(16)
    high = replace(ideal, quantiser=replace(ideal.quantiser, offset_v=1e6))
    low = replace(ideal, quantiser=replace(ideal.quantiser, offset_v=-1e6))
    assert not model.simulate(high, inputs).bits.any()
    assert model.simulate(low, inputs).bits.all()

    # a threshold far below the signal once the last decision was 1
    sticky = replace(ideal, quantiser=replace(ideal.quantiser, hysteresis_v=1e6))
    assert model.simulate(sticky, inputs, decision=1).bits.all()
    assert not model.simulate(sticky, inputs, decision=0).bits.any()


def test_slewing_first_stage_distorts(real):
    ideal = model.ideal_parameters(real)
    fast = model.tone_record(with_amplifiers(ideal), None, 16384)
    slow = model.tone_record(with_amplifiers(ideal, tail=10e-6), None, 16384)
    assert fast.sfdr_db > 80 and slow.sfdr_db < fast.sfdr_db - 20
    assert slow.hd3_dbc > slow.hd2_dbc + 10             # odd order from a symmetric pair


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_thermal_noise_variance():
    generator = np.random.default_rng(5)
    samples = model.thermal_noise(generator, 200000, 300e3, 125.0)
    expected = kit.thermal_density(300e3, 125.0) * model.CLOCK_HZ / 2
    assert np.var(samples) == pytest.approx(expected, rel=0.02)


def test_shaped_noise_follows_density():
    generator = np.random.default_rng(7)
    count = 2**20
    frequency = np.array([1.0, 1e3, 1e4, 1e5, 1e7])
    density = 1e-8 * np.sqrt(1e4 / frequency)                 # 1/f in power
    samples = model.shaped_noise(generator, count, frequency, density)
    spectrum_power = np.abs(np.fft.rfft(samples)) ** 2
    bins = np.fft.rfftfreq(count, 1 / model.CLOCK_HZ)
    low = spectrum_power[(bins > 2e3) & (bins < 4e3)].mean()
    high = spectrum_power[(bins > 2e5) & (bins < 4e5)].mean()
    assert low / high == pytest.approx(100.0, rel=0.15)

    white = model.shaped_noise(generator, count, [1.0, 1e7], [2e-8, 2e-8])
    assert np.var(white) == pytest.approx((2e-8) ** 2 * model.CLOCK_HZ / 2, rel=0.02)


def test_differential_resistor_noise(real):
    parameters = model.ideal_parameters(real)
    rows = model.noise_rows(parameters, 200000, 3)
    per_side = kit.thermal_density(parameters.first.input_ohm, parameters.temp) * model.CLOCK_HZ / 2
    assert np.var(rows[model.N_IN1]) == pytest.approx(2 * per_side, rel=0.02)
    assert np.var(rows[model.N_D2]) == pytest.approx(
        2 * kit.thermal_density(parameters.second.dac_ohm, parameters.temp) * model.CLOCK_HZ / 2, rel=0.02)


def test_noise_rows_off_without_seed(real):
    rows = model.noise_rows(model.ideal_parameters(real), 100, None)
    assert rows.shape == (6, 100) and not rows.any()


def test_garbled_noise_density_fails():
    generator = np.random.default_rng(1)
    with pytest.raises(model.ModelError):
        model.shaped_noise(generator, 64, [10.0, 1.0], [1e-8, 1e-8])
    with pytest.raises(model.ModelError):
        model.shaped_noise(generator, 64, [1.0, 10.0], [1e-8, -1e-8])


# ------------------------------------------------------------------------------
# Figures and inputs
# ------------------------------------------------------------------------------

def test_swing_margin():
    assert model.swing_margin_pct(0.5, 1.0) == pytest.approx(50.0)
    assert model.swing_margin_pct(1.2, 1.0) == pytest.approx(-20.0)
    with pytest.raises(model.ModelError):
        model.swing_margin_pct(0.5, 0.0)


def test_worst_record_is_taken(real):
    first = model.ToneFigures(72.0, 80.0, -90, -95, 0.5, 0.4, 0)
    second = model.ToneFigures(71.0, 85.0, -90, -95, 0.6, 0.3, 0)
    for order in ((first, second), (second, first)):
        assert model.worst(order) == (71.0, 80.0, 0.6, 0.4)


def test_bad_runs_fail(real):
    parameters = model.ideal_parameters(real)
    with pytest.raises(model.ModelError):
        model.simulate(parameters, np.zeros(10), noise=np.zeros((6, 9)))
    with pytest.raises(model.ModelError):
        model.simulate(parameters, np.zeros(10), start=np.zeros(6))
    with pytest.raises(model.ModelError):
        model.simulate(parameters, np.zeros(10), duty=0.3)
    with pytest.raises(model.ModelError):
        model.simulate(parameters, np.zeros(10), decision=2)
    flat = replace(synthetic_amplifier(), transfer_out_v=np.zeros(2001))
    with pytest.raises(model.ModelError):
        model.simulate(replace(parameters, first=replace(parameters.first, amplifier=flat)), np.zeros(10))


# ------------------------------------------------------------------------------
# Tables and overload
# ------------------------------------------------------------------------------

def test_monotone_cubic_known_answers():
    x = np.array([-1.0, -0.2, 0.5, 2.0])
    at = np.linspace(-1.0, 2.0, 301)
    assert np.allclose(model.monotone_cubic(x, 3 * x - 1, at), 3 * at - 1)
    assert np.allclose(model.monotone_cubic(x, x**2, x), x**2)

    # a step stays monotone and inside its data
    step = model.monotone_cubic([0, 1, 2, 3], [0, 0, 1, 1], at + 1)
    assert np.all(np.diff(step) >= -1e-12) and step.min() >= 0 and step.max() <= 1


def test_monotone_cubic_refuses_a_falling_axis():
    with pytest.raises(model.ModelError):
        model.monotone_cubic([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], [0.5])


def tabulated_amplifier(step, span=0.4, rail=1.0, gain=300.0, unity_hz=15e6, pole_hz=60e6):
    """Synthetic OTA whose DC transfer is tabulated every step volts of output."""
    output = np.arange(-0.98 * rail, 0.98 * rail + 1e-12, step)
    transfer = rail / gain * np.arctanh(output / rail)
    inputs = np.linspace(-span, span, 801)
    return model.Amplifier(False, inputs, 75e-6 * np.tanh(1e-3 * inputs / 75e-6), transfer, output,
                           1e-3 / (2 * math.pi * unity_hz), pole_hz, half_gain_v=0.8 * rail)


def tabulated(parameters, step, span=0.4):
    return replace(parameters,
                   first=replace(parameters.first, amplifier=tabulated_amplifier(step, span), summing_f=0.2e-12),
                   second=replace(parameters.second, amplifier=tabulated_amplifier(step, span, unity_hz=25e6,
                                                                                   pole_hz=80e6),
                                  summing_f=0.1e-12))


def test_figures_do_not_follow_the_table_step(real):
    # with straight-line tables these two moved SFDR by 4.5 dB
    ideal = model.ideal_parameters(real)
    coarse = model.tone_record(tabulated(ideal, 0.03), None, 16384)
    fine = model.tone_record(tabulated(ideal, 0.01), None, 16384)
    assert coarse.sfdr_db == pytest.approx(fine.sfdr_db, abs=0.3)
    assert coarse.sndr_db == pytest.approx(fine.sndr_db, abs=0.3)


def test_overload_saturates_at_the_measured_range(real):
    parameters = tabulated(model.ideal_parameters(real), 0.02, span=2.0)
    periods = np.arange(8192)
    record = model.simulate(parameters, loop.FULL_SCALE * 10 ** (3 / 20) * np.sin(2 * np.pi * 8 * periods / 8192))
    assert 0.9 < record.peak_first <= 0.981
    assert 0.9 < record.peak_second <= 0.981


def test_overload_past_the_tables_stops(real):
    parameters = tabulated(model.ideal_parameters(real), 0.02, span=0.05)
    periods = np.arange(8192)
    with pytest.raises(model.ModelError, match="left its measured tables"):
        model.simulate(parameters, loop.FULL_SCALE * 10 ** (3 / 20) * np.sin(2 * np.pi * 8 * periods / 8192))
