# ------------------------------------------------------------------------------
# test_agreement.py   model agreement bench pieces
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from telemetry import agreement, model, sizing


def template():
    with open(agreement.DECK) as handle:
        return handle.read()


def test_deck_writes_states_at_its_input():
    text = agreement.deck_text(template(), -0.4, "/h.spice", "/c.spice", "/root", "/run/states.txt")
    assert ".param vin=-0.4\n" in text and ".include /h.spice\n.include /c.spice\n" in text
    assert "wrdata /run/states.txt v(dout) v(xdut.xint1.xp)" in text
    assert "v(xdut.xint2.zn)" in text.split("save ")[1].splitlines()[0]


def test_changed_deck_fails():
    with pytest.raises(agreement.AgreementError):
        agreement.deck_text(template().replace(".param vin=0.4", ".param vin=0.3"), 0.4, "h", "c", "r", "d")


def test_mean_read_once():
    assert agreement.read_mean("x\nmean = 7.5000000000e-01\npower_uw = 414\n") == 0.75
    with pytest.raises(agreement.AgreementError):
        agreement.read_mean("mean = 0.75\nmean = 0.5\n")
    with pytest.raises(agreement.AgreementError):
        agreement.read_mean("no figure\n")


def test_start_states_signs(tmp_path):
    period, first_edge = 195.3125e-9, 400e-9
    when = first_edge + agreement.START_CYCLE * period - agreement.SAMPLE_LEAD
    time = np.array([0.0, when, when + 1e-6])
    # dout, e1 p/n, v1 p/n, e2 p/n, v2 p/n, z2 p/n
    row = [1.8, 0.901, 0.899, 1.0, 0.8, 0.9, 0.9, 1.1, 0.6, 0.95, 0.85]
    data = np.column_stack([time] + [np.full(3, value) for value in row])
    path = tmp_path / "states.txt"
    np.savetxt(path, data)
    state, decision = agreement.read_start(str(path), 1.8, first_edge, period)
    assert decision == 1
    assert state == pytest.approx([0.002, 0.2, 0.2, 0.0, 0.5, 0.5, 0.6])

    np.savetxt(path, data[:, :-1])
    with pytest.raises(agreement.AgreementError):
        agreement.read_start(str(path), 1.8, first_edge, period)


def test_model_mean_counts_the_decision_in_force():
    parameters = model.ideal_parameters(sizing.chosen_design().real)
    record = model.simulate(parameters, np.full(agreement.CYCLES, 0.4), decision=0)
    expected = (0 + int(np.sum(record.bits[:-1]))) / agreement.CYCLES
    assert agreement.model_mean(parameters, 0.4, np.zeros(7), 0) == expected
    assert abs(expected - 0.75) < 0.02


def test_state_after_32_cycles_moves_with_the_delay():
    from dataclasses import replace

    from telemetry import loop

    real = sizing.chosen_design().real
    nominal = model.ideal_parameters(real, loop.Conditions(delay=0.5))
    late = model.ideal_parameters(real, loop.Conditions(delay=0.6))
    warm = model.simulate(nominal, np.full(64, 0.4))
    start, decision = warm.state, warm.decision

    # the model against itself reads zero, a tenth of a period more delay does not
    same = model.simulate(nominal, np.full(32, 0.4), start=start.copy(), decision=decision).state[model.V1]
    assert agreement.model_state(nominal, 0.4, start.copy(), decision) == pytest.approx(same, abs=1e-12)
    moved = agreement.model_state(late, 0.4, start.copy(), decision)
    assert abs(moved - same) > 0.01

    # and a wrong transition charge moves it too
    charged = replace(nominal, dac=replace(nominal.dac, transition_s=20e-12))
    assert abs(agreement.model_state(charged, 0.4, start.copy(), decision) - same) > 1e-4
