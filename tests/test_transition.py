# ------------------------------------------------------------------------------
# test_transition.py   transition fit, bench pattern and loop term
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from telemetry import loop, netlist, sizing, spectrum, transition

PERIOD = transition.PERIOD
FULL_SCALE = -0.19                # V per period at a decision of 1
EDGE = 0.56                       # share of the period before the DAC edge


def synthetic(held, transition_ps, earlier=-1e-4, leak=-8e-5, constant=3e-6, start=0.05, noise=0.0):
    """Samples of an integrator driven by the held decisions."""
    levels = 2.0 * np.asarray(held, dtype=float) - 1.0
    kick = FULL_SCALE * transition_ps * 1e-12 / PERIOD
    rng = np.random.default_rng(5)
    samples = [start, start + FULL_SCALE * levels[0]]
    for k in range(1, len(levels) - 1):
        old, new = levels[k], levels[k + 1]
        step = (FULL_SCALE - earlier) * (EDGE * old + (1 - EDGE) * new) + earlier * levels[k - 1]
        step += kick * (old != new) + constant + leak * samples[-1]
        samples.append(samples[-1] + step + noise * rng.normal())
    return np.array(samples)


def pattern():
    return transition.held_decisions()[transition.SETTLE - 2:]


@pytest.mark.parametrize("transition_ps", [40.0, -25.0, 3.0])
def test_known_transition_is_recovered(transition_ps):
    held = pattern()
    result = transition.fit(synthetic(held, transition_ps), held)
    assert result.transition_time(PERIOD) * 1e12 == pytest.approx(transition_ps, abs=0.05)
    assert result.full_scale == pytest.approx(FULL_SCALE, rel=1e-6)
    assert result.earlier == pytest.approx(-1e-4, rel=1e-3)


def test_sign_follows_the_charge_of_a_decision_of_one():
    # extra charge in the direction of a decision of 1 moves the output the same way
    held = pattern()
    samples = synthetic(held, 0.0, earlier=0.0, leak=0.0)
    steps = np.diff(samples)
    changed = np.flatnonzero(np.diff(2 * np.array(held)) != 0)
    steps[changed] += 1e-3 * FULL_SCALE
    moved = np.concatenate([[samples[0]], samples[0] + np.cumsum(steps)])
    result = transition.fit(moved, held)
    assert result.transition_time(PERIOD) == pytest.approx(1e-3 * PERIOD, rel=1e-6)


def test_small_noise_leaves_the_term_close():
    held = pattern()
    result = transition.fit(synthetic(held, 20.0, noise=2e-7), held)
    assert result.transition_time(PERIOD) * 1e12 == pytest.approx(20.0, abs=2.0)
    assert 1e-7 < result.residual < 4e-7


def test_no_transition_is_refused():
    held = [1] * 40
    with pytest.raises(transition.FitError, match="no transition"):
        transition.fit(synthetic(held, 10.0), held)


def test_no_run_is_refused():
    held = [1, 0] * 20
    with pytest.raises(transition.FitError, match="no run"):
        transition.fit(synthetic(held, 10.0), held)


def test_fewer_steps_than_unknowns_are_refused():
    held = [1, 1, 0, 1, 0, 0, 1]
    with pytest.raises(transition.FitError, match="unknowns"):
        transition.fit(synthetic(held, 10.0), held)


@pytest.mark.parametrize("bad", [
    lambda samples, held: (samples[:-1], held),
    lambda samples, held: (np.where(np.arange(len(samples)) == 7, np.nan, samples), held),
    lambda samples, held: (samples, [2 if k == 3 else bit for k, bit in enumerate(held)]),
    lambda samples, held: (samples, np.array(held, dtype=float) + 0.5),
    lambda samples, held: (samples, np.array(["1"] * len(held))),
    lambda samples, held: (np.vstack([samples, samples]), held),
])
def test_garbled_input_fails(bad):
    held = pattern()
    with pytest.raises(transition.FitError):
        transition.fit(*bad(synthetic(held, 10.0), held))


def test_steps_that_ignore_the_decisions_fail():
    held = pattern()
    samples = np.random.default_rng(2).normal(0.0, 0.1, len(held))
    with pytest.raises(transition.FitError):
        transition.fit(samples, held)


# ------------------------------------------------------------------------------
# Bench pattern and deck
# ------------------------------------------------------------------------------

def test_pattern_is_bounded_with_both_transitions_and_runs():
    bits = np.array([int(bit) for bit in transition.PATTERN])
    running = np.cumsum(2 * bits - 1)
    assert running[-1] == 0 and np.max(np.abs(running)) <= 2
    rising = np.sum((bits[:-1] == 0) & (bits[1:] == 1))
    falling = np.sum((bits[:-1] == 1) & (bits[1:] == 0))
    runs = np.sum(bits[:-1] == bits[1:])
    assert min(rising, falling) >= 12 and runs >= 24


def test_input_follows_the_held_decisions():
    held = transition.held_decisions()
    words = transition.input_source(held, 1).split()
    times = np.array([float(word) for word in words[0::2]])
    values = np.array([float(word) for word in words[1::2]])
    assert np.all(np.diff(times) > 0)

    # level just before each rising edge is the decision held after it
    edges = transition.FIRST_EDGE + np.arange(len(held)) * PERIOD
    levels = np.interp(edges - 1e-9, times, values)
    assert np.allclose(levels, 0.9 + np.where(np.array(held) == 1, 0.05, -0.05))


CELLS = """
.subckt integrator_second INP INN D2P D2N OUTP OUTN VCM IBIAS VDD VSS
XR9 XP INP VSS sky130_fd_pr__res_high_po_0p35 L=356.44 mult=1 m=1
XR4 XP D2P VSS sky130_fd_pr__res_high_po_0p35 L=686.85 mult=1 m=1
XR5 XN D2N VSS sky130_fd_pr__res_high_po_0p35 L=686.85 mult=1 m=1
.ends
"""


def test_second_dac_load_is_found_by_its_net():
    assert transition.second_dac_load(CELLS) == ("sky130_fd_pr__res_high_po_0p35", [pytest.approx(686.85)])
    assert "xr0 a b body sky130_fd_pr__res_high_po_0p35 l=686.85 mult=1 m=1" in transition.second_dac_line(CELLS)


def test_missing_second_dac_load_fails():
    with pytest.raises(netlist.NetlistError):
        transition.second_dac_load(CELLS.replace("D2P VSS", "D2X VSS"))


# ------------------------------------------------------------------------------
# Loop term
# ------------------------------------------------------------------------------

POINTS = 16384


@pytest.fixture(scope="module")
def chosen():
    return sizing.chosen_design().real


def hd2(real, transition_periods):
    cycles = spectrum.tone_cycles(POINTS)
    run = loop.simulate(real, loop.tone(POINTS, loop.MINUS_6_DBFS, cycles), loop.Conditions(transition=transition_periods))
    return spectrum.harmonic_dbc(2.0 * run.bits - 1.0, cycles, 2)


def test_no_transition_term_leaves_hd2_at_the_floor(chosen):
    assert hd2(chosen, 0.0) < -95


@pytest.mark.parametrize("sign", [1, -1])
def test_hd2_grows_with_the_transition_term(chosen, sign):
    small, large = hd2(chosen, sign * 5e-4), hd2(chosen, sign * 2e-3)
    assert -85 < small < large
    assert large - small == pytest.approx(12.0, abs=2.5)


def test_transition_charge_has_the_sign_of_a_decision_of_one():
    # with no second stage the decision stays at 0 from a start at w < 0, so
    # the only transition is 1 -> 0 in the first period; the charge of a
    # decision of 1 lowers the first integrator by a1 Vr t
    real = loop.Realisation(a1=0.25, k21=0.0, kd2=0.0, tau_z=0.0)
    plain = loop.simulate(real, np.zeros(4), loop.Conditions(), start=(0.0, -1.0))
    kicked = loop.simulate(real, np.zeros(4), loop.Conditions(transition=0.01), start=(0.0, -1.0))
    assert plain.bits.tolist() == kicked.bits.tolist() == [0, 0, 0, 0]
    assert kicked.peak_first - plain.peak_first == pytest.approx(-0.25 * loop.DAC_VOLTS * 0.01, rel=1e-9)


# ------------------------------------------------------------------------------
# Bound search
# ------------------------------------------------------------------------------

def fake_hd2(failing):
    def worst(real, cases, transition_ps, **options):
        if transition_ps in failing:
            return -85.0
        return -110.0 if transition_ps == 0 else -90.0 + 20 * np.log10(transition_ps / 20.5)
    return worst


def test_bound_is_the_last_time_below_the_limit(monkeypatch):
    monkeypatch.setattr(transition, "worst_hd2", fake_hd2(set()))
    limit, rows = transition.bound(None, [loop.Conditions()])
    assert limit == 20.0
    assert rows[-1][0] == 21.0 and rows[-1][1] > -90


def test_bound_stops_at_the_first_failure(monkeypatch):
    monkeypatch.setattr(transition, "worst_hd2", fake_hd2({12.0}))
    assert transition.bound(None, [loop.Conditions()])[0] == 11.0


def test_bound_refuses_a_loop_that_fails_without_the_term(monkeypatch):
    monkeypatch.setattr(transition, "worst_hd2", lambda *args, **options: -80.0)
    with pytest.raises(transition.FitError):
        transition.bound(None, [loop.Conditions()])


@pytest.mark.parametrize("order", [(-91.0, -95.0, -99.0, -97.0, -98.0, -96.0),
                                   (-96.0, -98.0, -97.0, -99.0, -95.0, -91.0)])
def test_worst_hd2_takes_the_highest_record(monkeypatch, order):
    values = iter(order)
    monkeypatch.setattr(loop, "simulate", lambda real, inputs, conditions: loop.Run(np.zeros(len(inputs)), 0.0, 0.0))
    monkeypatch.setattr(spectrum, "harmonic_dbc", lambda samples, cycles, order: next(values))
    assert transition.worst_hd2(None, [loop.Conditions()], 10.0, points=1024, levels=(-6.1, -6.0, -5.9)) == -91.0
