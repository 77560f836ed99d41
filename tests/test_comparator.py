# ------------------------------------------------------------------------------
# test_comparator.py   readers, searches and decks of the comparator bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from telemetry import comparator

PERIOD = comparator.PERIOD
VDD = 1.8


# ------------------------------------------------------------------------------
# Crossings and decisions
# ------------------------------------------------------------------------------

def triangle():
    """0 V at 0, 1 V at 10 ns, 0 V at 20 ns, 1 V at 30 ns."""
    return np.array([0.0, 10e-9, 20e-9, 30e-9]), np.array([0.0, 1.0, 0.0, 1.0])


def test_crossing_times_and_directions():
    time, values = triangle()
    assert comparator.crossing(time, values, 0.25, 0.0, 40e-9, 1) == pytest.approx(2.5e-9)
    assert comparator.crossing(time, values, 0.25, 0.0, 40e-9, -1) == pytest.approx(17.5e-9)
    assert comparator.crossing(time, values, 0.75, 10e-9, 40e-9, 1) == pytest.approx(27.5e-9)


def test_crossing_outside_the_window_is_none():
    time, values = triangle()
    assert comparator.crossing(time, values, 0.25, 3e-9, 17e-9, 1) is None
    assert comparator.crossing(time, values, 1.5, 0.0, 40e-9, 1) is None


def test_decisions_follow_q():
    time = np.array([0.0, 10e-9, 11e-9, 20e-9])
    q = np.array([0.0, 0.0, VDD, VDD])
    qb = VDD - q
    assert comparator.decisions_at(time, q, qb, np.array([5e-9, 15e-9]), VDD).tolist() == [0, 1]


@pytest.mark.parametrize("q, qb", [(0.9, 0.9), (1.8, 1.8), (0.0, 0.0)])
def test_undecided_q_fails(q, qb):
    time = np.array([0.0, 20e-9])
    with pytest.raises(comparator.MeasureError):
        comparator.decisions_at(time, np.full(2, q), np.full(2, qb), np.array([5e-9]), VDD)


# ------------------------------------------------------------------------------
# Threshold
# ------------------------------------------------------------------------------

def approximation(level, steps=comparator.SEARCH_STEPS, first=comparator.FIRST_STEP):
    """Trials and decisions of the bench's search against an ideal threshold."""
    state, inputs, decided = 0.0, [], []
    for step in range(steps):
        inputs.append(state)
        decided.append(int(state > level))
        state += (-1 if decided[-1] else 1) * first * 2.0**-step
    return np.array(inputs), np.array(decided)


@pytest.mark.parametrize("level", [1.3452e-3, -4.7389e-3, 2.5e-8, -25e-3])
def test_threshold_is_found(level):
    assert comparator.threshold(*approximation(level)) == pytest.approx(level, abs=0.1e-6)


def test_threshold_beyond_the_search_fails():
    with pytest.raises(comparator.MeasureError, match="outside"):
        comparator.threshold(*approximation(40e-3))


def test_short_search_is_refused():
    with pytest.raises(comparator.MeasureError, match="bracketed"):
        comparator.threshold(*approximation(1e-3, steps=12))


def test_decisions_against_the_input_fail():
    inputs, decided = approximation(1e-3)
    with pytest.raises(comparator.MeasureError):
        comparator.threshold(inputs, 1 - decided)


@pytest.mark.parametrize("bad", [
    lambda inputs, decided: (inputs[:-1], decided),
    lambda inputs, decided: (np.where(np.arange(len(inputs)) == 4, np.nan, inputs), decided),
    lambda inputs, decided: (inputs, np.where(np.arange(len(decided)) == 2, 2, decided)),
])
def test_garbled_trials_fail(bad):
    with pytest.raises(comparator.MeasureError):
        comparator.threshold(*bad(*approximation(1e-3)))


def test_hysteresis_is_positive_when_it_favours_the_previous_decision():
    # after a 0 the input must rise further to give a 1
    offset, hysteresis = comparator.offset_and_hysteresis(1.2e-3, 0.8e-3)
    assert offset == pytest.approx(1.0e-3) and hysteresis == pytest.approx(0.2e-3)
    offset, hysteresis = comparator.offset_and_hysteresis(0.8e-3, 1.2e-3)
    assert offset == pytest.approx(1.0e-3) and hysteresis == pytest.approx(-0.2e-3)


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

class Waves:
    """Piecewise-linear signals, written on the union of their corners."""

    def __init__(self):
        self.signals = {}

    def add(self, name, corners):
        self.signals[name] = np.array(sorted(corners))

    def steps(self, name, start, changes, ramp=10e-12):
        """Level start, then each (time, level) reached over ramp centred on time."""
        corners, level = [(0.0, start)], start
        for time, new in changes:
            corners += [(time - ramp / 2, level), (time + ramp / 2, new)]
            level = new
        self.add(name, corners)

    def write(self, path, names, stop):
        time = np.unique(np.concatenate([[0.0, stop]] + [corners[:, 0] for corners in self.signals.values()]))
        time = time[time <= stop]
        columns = [np.interp(time, *self.signals[name].T) for name in names]
        np.savetxt(path, np.column_stack([time] + columns), fmt="%.12e")


def search_file(path, after_zero, after_one, steps=comparator.SEARCH_STEPS):
    """The search bench's waveforms for a comparator with the given thresholds."""
    edges = comparator.edge_times(4 * steps + 1)
    states = {0: 0.0, 1: 0.0}
    inputs, decisions = [], []
    previous = 1
    for index in range(4 * steps):
        kind, trial = index % 4, index // 4
        if kind in (0, 2):
            value = comparator.PRESET * (1 if kind == 2 else -1)
        else:
            which = 0 if kind == 1 else 1
            value = states[which]
        level = after_zero if previous == 0 else after_one
        decision = int(value > level)
        if kind in (1, 3):
            which = 0 if kind == 1 else 1
            states[which] += (-1 if decision else 1) * comparator.FIRST_STEP * 2.0**-trial
        inputs.append(value)
        decisions.append(decision)
        previous = decision

    waves = Waves()
    waves.steps("diff", inputs[0], [(edge - comparator.INPUT_LEAD, value) for edge, value in zip(edges[1:], inputs[1:])],
                ramp=1e-9)
    falls = [(edge + PERIOD / 2 + 0.5e-9, VDD * decision) for edge, decision in zip(edges, decisions)]
    waves.steps("q", VDD, falls, ramp=50e-12)
    waves.steps("qb", 0.0, [(time, VDD - level) for time, level in falls], ramp=50e-12)
    waves.write(path, ["diff", "q", "qb"], edges[-1])


@pytest.mark.parametrize("after_zero, after_one", [(1.35e-3, 1.25e-3), (-4.70e-3, -4.78e-3), (2e-3, 2.2e-3)])
def test_search_file_gives_both_thresholds(tmp_path, after_zero, after_one):
    search_file(tmp_path / "search.txt", after_zero, after_one)
    found = comparator.read_search(tmp_path / "search.txt", VDD)
    assert found == pytest.approx((after_zero, after_one), abs=0.1e-6)


def test_search_file_cut_short_fails(tmp_path):
    search_file(tmp_path / "search.txt", 1e-3, 1e-3)
    rows = (tmp_path / "search.txt").read_text().splitlines()
    (tmp_path / "search.txt").write_text("\n".join(rows[: len(rows) // 2]) + "\n")
    with pytest.raises(comparator.MeasureError):
        comparator.read_search(tmp_path / "search.txt", VDD)


def test_failed_preset_is_caught(tmp_path):
    # a threshold below the preset to 0 leaves every decision at 1
    search_file(tmp_path / "search.txt", -60e-3, -60e-3)
    with pytest.raises(comparator.MeasureError, match="preset"):
        comparator.read_search(tmp_path / "search.txt", VDD)


@pytest.mark.parametrize("text", ["", "0 1 2\n", "0 1 2 3\nnot a number\n", "0 1 2 3\n1e-9 nan 0 1\n",
                                  "1e-9 0 0 1\n0 0 0 1\n"])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "run.txt").write_text(text)
    with pytest.raises(comparator.MeasureError):
        comparator.read_table(tmp_path / "run.txt", 3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        comparator.read_table(tmp_path / "run.txt", 3)


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

REFP, REFN = 1.299, 0.501
SWITCH = {"d1n": 1100.0, "d1p": 1250.0, "d2n": 900.0, "d2p": 1000.0}
CURRENT = {"d1": 2e-6, "d2": 1.5e-6}


def latch_time(amplitude):
    return 0.65e-9 + 24e-12 * np.log(0.1 / amplitude)


def dac_time(amplitude, decision):
    return PERIOD / 2 + (0.73e-9 if decision else 0.72e-9) + 1e-12 * np.log10(0.1 / amplitude) * (1 if decision else 4)


def sweep_file(path, late=None):
    """Sweep waveforms with known times; the amplitude late misses its falling edge."""
    schedule = comparator.sweep_schedule()
    edges = comparator.edge_times(len(schedule.inputs) + 1)
    decisions = schedule.decisions
    waves = Waves()

    clock = [(0.0, 0.0)]
    for edge in edges:
        clock += [(edge, 0.0), (edge + 1e-9, VDD), (edge + PERIOD / 2, VDD), (edge + PERIOD / 2 + 1e-9, 0.0)]
    waves.add("clk", clock)

    sq, sqb, q, outputs = [], [], [], {net: [] for net in SWITCH}
    for index, (edge, decision) in enumerate(zip(edges, decisions)):
        amplitude = schedule.amplitudes[index]
        crossing = edge + 0.5e-9
        latch = latch_time(amplitude)
        dac = dac_time(amplitude, decision)
        if late is not None and amplitude == late:
            latch, dac = PERIOD / 2 + 1e-9, PERIOD + 1e-9
        # the output that rises settles first
        first, second = (crossing + latch - 30e-12, crossing + latch) if decision else (crossing + latch, crossing + latch - 30e-12)
        sq.append((first, VDD * decision))
        sqb.append((second, VDD * (1 - decision)))
        q.append((crossing + dac - 0.4e-9, VDD * decision))
        for net in SWITCH:
            high = net.endswith("n") == bool(decision)
            current = CURRENT[net[:2]] * (1 if high else -1)
            level = (REFP if high else REFN) - SWITCH[net] * current
            outputs[net].append((crossing + dac, level))

    start = {net: (REFN + SWITCH[net] * CURRENT[net[:2]]) if net.endswith("n") else (REFP - SWITCH[net] * CURRENT[net[:2]])
             for net in SWITCH}
    waves.steps("sq", 0.0, sq)
    waves.steps("sqb", VDD, sqb)
    waves.steps("q", 0.0, q)
    waves.steps("qb", VDD, [(time, VDD - level) for time, level in q])
    for net in SWITCH:
        waves.steps(net, start[net], outputs[net])
    waves.write(path, comparator.SWEEP_COLUMNS, edges[-1])


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    path = tmp_path_factory.mktemp("sweep") / "sweep.txt"
    sweep_file(path)
    return comparator.read_sweep(path, VDD, comparator.sweep_schedule())


def test_sweep_delays(sweep):
    amplitudes = sweep["delay_input_v"]
    assert amplitudes == pytest.approx(np.logspace(-6, -1, 11))
    rise = dac_time(amplitudes, 1)
    fall = dac_time(amplitudes, 0)
    assert sweep["delay_rise_s"] == pytest.approx(rise, abs=0.2e-12)
    assert sweep["delay_fall_s"] == pytest.approx(fall, abs=0.2e-12)
    # fall is the later at the small amplitudes and rise at the large ones
    assert np.any(rise > fall) and np.any(fall > rise)
    assert sweep["delay_s"] == pytest.approx(np.maximum(rise, fall), abs=0.2e-12)
    assert sweep["latch_delay_s"] == pytest.approx(latch_time(amplitudes), abs=0.2e-12)
    assert sweep["resolve_v"] == pytest.approx(1e-6)


def test_sweep_dac_levels(sweep):
    one = (REFN + SWITCH["d1p"] * CURRENT["d1"]) - (REFP - SWITCH["d1n"] * CURRENT["d1"])
    assert sweep["dac1_one_v"] == pytest.approx(one, abs=1e-9)
    assert sweep["dac1_zero_v"] == pytest.approx(-(REFN + SWITCH["d1n"] * CURRENT["d1"]) + (REFP - SWITCH["d1p"] * CURRENT["d1"]), abs=1e-9)
    assert sweep["dac1_one_v"] < -0.79
    assert sweep["dac2_one_v"] == pytest.approx((REFN + SWITCH["d2p"] * CURRENT["d2"]) - (REFP - SWITCH["d2n"] * CURRENT["d2"]), abs=1e-9)
    assert sweep["dac2_zero_v"] > 0.79


def test_late_decision_sets_the_resolving_amplitude(tmp_path):
    amplitudes = np.logspace(-6, -1, 11)
    sweep_file(tmp_path / "sweep.txt", late=amplitudes[3])
    found = comparator.read_sweep(tmp_path / "sweep.txt", VDD, comparator.sweep_schedule())
    assert found["resolve_v"] == pytest.approx(amplitudes[4])
    assert np.isnan(found["delay_s"][3]) and np.isnan(found["latch_delay_s"][3])
    assert np.all(np.isfinite(found["delay_s"][4:]))


def test_sweep_without_clock_fails(tmp_path):
    sweep_file(tmp_path / "sweep.txt")
    data = np.loadtxt(tmp_path / "sweep.txt")
    data[:, 1] = 0.0
    np.savetxt(tmp_path / "sweep.txt", data)
    with pytest.raises(comparator.MeasureError, match="clock"):
        comparator.read_sweep(tmp_path / "sweep.txt", VDD, comparator.sweep_schedule())


# ------------------------------------------------------------------------------
# Worst values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_resolving_amplitude_in_either_order_of_misses(order):
    amplitudes = np.logspace(-6, -1, 11)
    decided = np.ones(11, dtype=bool)
    decided[[2, 5][::order]] = False
    assert comparator.resolve_amplitude(amplitudes, decided) == pytest.approx(amplitudes[6])


def test_undecided_largest_amplitude_fails():
    decided = np.ones(11, dtype=bool)
    decided[-1] = False
    with pytest.raises(comparator.MeasureError):
        comparator.resolve_amplitude(np.logspace(-6, -1, 11), decided)


def test_worse_curve_in_both_orders():
    first = np.array([1.0, 3.0, np.nan])
    second = np.array([2.0, 2.5, 1.0])
    for pair in ((first, second), (second, first)):
        result = comparator.worse(*pair)
        assert result[:2].tolist() == [2.0, 3.0] and np.isnan(result[2])


@pytest.mark.parametrize("order", [1, -1])
def test_switch_resistance_takes_the_largest(order):
    drops = np.array([1.1e-3, -2.6e-3, 0.9e-3])[::order]
    currents = np.array([1e-6, -2e-6, 1e-6])[::order]
    assert comparator.switch_resistance(drops, currents) == pytest.approx(1300.0)


@pytest.mark.parametrize("drops, currents", [([1e-3], [1e-9]), ([1e-3], [-1e-6]), ([1e-3, 1e-3], [1e-6])])
def test_unreadable_switch_fails(drops, currents):
    with pytest.raises(comparator.MeasureError):
        comparator.switch_resistance(drops, currents)


def switch_log(resistances, skip=None):
    """ngspice's printout of the switch deck, with 0.6 uA through every switch."""
    lines = ["Circuit: * feedback DAC switches at DC, at each decision", ""]
    for decision in (1, 0):
        for net, reference in comparator.OUTPUTS:
            sign = 1 if (reference == "refp") == bool(decision) else -1
            current = sign * 0.6e-6
            for name, value in ((f"drop_{net}_{decision}", resistances[net, decision] * current),
                                (f"current_{net}_{decision}", current)):
                if name != skip:
                    lines.append(f"{name} = {value:.6e}")
    return "\n".join(lines) + "\n"


def test_switch_log_gives_the_largest_resistance():
    resistances = {(net, decision): 700.0 + 10 * index for index, (net, decision) in
                   enumerate((net, decision) for decision in (1, 0) for net, _ in comparator.OUTPUTS)}
    resistances["d2p", 0] = 1180.0
    assert comparator.read_switches(switch_log(resistances)) == pytest.approx(1180.0, rel=1e-5)
    resistances["d2p", 0] = 900.0
    resistances["d1n", 1] = 1250.0
    assert comparator.read_switches(switch_log(resistances)) == pytest.approx(1250.0, rel=1e-5)


def test_switch_log_missing_a_value_fails():
    resistances = {(net, decision): 1000.0 for decision in (1, 0) for net, _ in comparator.OUTPUTS}
    with pytest.raises(comparator.MeasureError, match="current_d1p_0"):
        comparator.read_switches(switch_log(resistances, skip="current_d1p_0"))


def test_switch_deck_takes_each_reference_at_each_decision():
    text = comparator.switch_deck("corner.spice", "cells.spice", CELLS)
    assert "let drop_d1n_1 = v(refp) - v(d1n)" in text and "let drop_d1n_0 = v(refn) - v(d1n)" in text
    assert "let drop_d2p_1 = v(refn) - v(d2p)" in text and "let drop_d2p_0 = v(refp) - v(d2p)" in text
    assert text.index("alterparam decision=0") < text.index("let drop_d1n_0")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

CELLS = """
.subckt integrator_second INP INN D2P D2N OUTP OUTN VCM IBIAS VDD VSS
XR4 XP D2P VSS sky130_fd_pr__res_high_po_0p35 L=686.85 mult=1 m=1
XR5 XN D2N VSS sky130_fd_pr__res_high_po_0p35 L=686.85 mult=1 m=1
.ends
"""


def test_search_deck_sets_seed_before_the_header_and_mismatch_after():
    lines = comparator.search_deck("corner.spice", "cells.spice", CELLS, "search.txt", 7, 1).splitlines()
    seed = lines.index(".option seed=7")
    header = lines.index(".include corner.spice")
    switch = lines.index(".param MC_MM_SWITCH=1")
    assert seed < header < switch
    inside = False
    instances = []
    for line in lines:
        inside = (inside or line.startswith(".subckt")) and not line.startswith(".ends")
        if line.startswith("x") and not inside:
            instances.append(line.split()[0])
    assert instances[0] == "xcmp"


def test_search_schedule_matches_the_reader():
    text = comparator.search_deck("corner.spice", "cells.spice", CELLS, "search.txt", 1, 0)
    pulses = {line.split()[0]: float(line.split("pulse(")[1].split()[2])
              for line in text.splitlines() if "pulse(0 1 " in line}
    edges = comparator.edge_times(4)
    assert pulses["vtrial0"] == pytest.approx(edges[comparator.trial_edges(0)[0]] - comparator.INPUT_LEAD, abs=1e-12)
    assert pulses["vtrial1"] == pytest.approx(edges[comparator.trial_edges(1)[0]] - comparator.INPUT_LEAD, abs=1e-12)
    assert pulses["vpreset0"] < pulses["vtrial0"] < pulses["vpreset1"] < pulses["vtrial1"]
    # each update lands after the trial's falling edge and before the next input change
    for name, trial in (("vupdate0", 0), ("vupdate1", 1)):
        edge = edges[comparator.trial_edges(trial)[0]]
        assert edge + PERIOD / 2 < pulses[name] < edge + PERIOD - comparator.INPUT_LEAD - comparator.UPDATE_WIDTH


def test_sweep_steps_each_amplitude_from_the_thresholds():
    schedule = comparator.sweep_schedule(3e-3, 1e-3)
    timed = list(schedule.timed)
    rise = [index for index in timed if schedule.decisions[index] == 1]
    fall = [index for index in timed if schedule.decisions[index] == 0]
    assert schedule.inputs[rise] == pytest.approx(3e-3 + comparator.AMPLITUDES[::-1], abs=1e-15)
    assert schedule.inputs[fall] == pytest.approx(1e-3 - comparator.AMPLITUDES[::-1], abs=1e-15)
    assert np.all(np.diff(schedule.decisions) != 0)
    assert schedule.decisions[-2:].tolist() == [1, 0] and min(schedule.amplitudes[-2:]) >= 0.1


def test_sweep_source_holds_each_input_at_its_edge():
    inputs = comparator.sweep_schedule(2e-8, -1e-8).inputs
    words = comparator.sweep_source(inputs).split()
    times = np.array([float(word) for word in words[0::2]])
    values = np.array([float(word) for word in words[1::2]])
    assert np.all(np.diff(times) > 0)
    edges = comparator.edge_times(len(inputs))
    assert np.interp(edges, times, values) == pytest.approx(inputs, rel=1e-6)


def test_failed_simulation_raises(tmp_path):
    with pytest.raises(comparator.SimulationError):
        comparator.simulate(str(tmp_path), "broken", "* broken\nr1 a 0 1k\n.include missing.spice\n.tran 1n 10n\n.end\n")


# ------------------------------------------------------------------------------
# Stand-in cells through ngspice
# ------------------------------------------------------------------------------

STAND_IN_HEADER = """* stand-in corner
.param MC_MM_SWITCH=0
.option seed=1 reltol=1e-3
.temp 27
.param vdd=1.8
.subckt sky130_fd_pr__res_high_po_0p35 a b sub l=1 mult=1
r1 a b {1000 * l}
.ends
"""

# Offset 2 mV with mismatch on, hysteresis 0.3 mV, latch and flip-flop time
# constants 0.3 ns and 0.5 ns, DAC switches of 1.2 kohm. The holding nodes
# carry 1e15 ohm because a smaller leak droops Q enough to upset the switch drop.
STAND_IN_CELLS = """* stand-in cells
.subckt comparator INP INN CLK EN Q QB DOUT VDD VSS
.param offset = {MC_MM_SWITCH * (2m + SPREAD * agauss(0, 1, 1))}
bsq 0 sq i = 3.333333m * (v(clk) > v(vdd) / 2) * ((v(inp) - v(inn) - offset + 0.3m * (2 * v(q) / v(vdd) - 1) > 0) * v(vdd) - v(sq))
csq sq 0 1p
rsq sq 0 1e15
bsqb sqb 0 v = v(vdd) - v(sq)
bq 0 q i = 2m * (v(clk) < v(vdd) / 2) * (v(sq) - v(q))
cq q 0 1p
rq q 0 1e15
bqb qb 0 v = v(vdd) - v(q)
bdout dout 0 v = v(q)
.ends

.subckt feedback_dac Q QB EN VREFP VREFN YP1 YN1 YP2 YN2 VDD VSS
byp yp 0 v = v(vrefn) + (v(vrefp) - v(vrefn)) * v(q) / v(vdd)
byn yn 0 v = v(vrefp) - (v(vrefp) - v(vrefn)) * v(q) / v(vdd)
r1 yp YP1 1.2k
r2 yn YN1 1.2k
r3 yp YP2 1.2k
r4 yn YN2 1.2k
.ends

.subckt integrator_first VINP VINN D1P D1N OUTP OUTN VCM IBIAS VDD VSS
rd1p D1P VCM 370k
rd1n D1N VCM 370k
routp OUTP VCM 10k
routn OUTN VCM 10k
rinp VINP VCM 1meg
rinn VINN VCM 1meg
rbias IBIAS VSS 100k
.ends

.subckt integrator_second INP INN D2P D2N OUTP OUTN VCM IBIAS VDD VSS
XR4 XP D2P VSS sky130_fd_pr__res_high_po_0p35 L=686.85 mult=1 m=1
XR5 XN D2N VSS sky130_fd_pr__res_high_po_0p35 L=686.85 mult=1 m=1
.ends

.subckt bias IBIAS IB1 IB2 EN VDD VSS
rb IBIAS VSS 10k
r1 IB1 VSS 10k
r2 IB2 VSS 10k
.ends
"""


def stand_in(folder, spread=0.0):
    header = folder / "header.spice"
    cells = folder / "cells.spice"
    header.write_text(STAND_IN_HEADER)
    cells.write_text(STAND_IN_CELLS.replace("SPREAD", f"{spread:g}"))
    return str(header), str(cells)


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stand_in")
    header, cells = stand_in(folder)
    return comparator.characterise(str(folder), header, cells, VDD, 1)


def test_stand_in_thresholds(characterised):
    assert characterised.offset_v == pytest.approx(2e-3, abs=0.1e-6)
    assert characterised.offset_nominal_v == pytest.approx(0.0, abs=0.1e-6)
    assert characterised.hysteresis_v == pytest.approx(0.3e-3, abs=0.1e-6)


def test_stand_in_timing(characterised):
    # both RC settlings cross half way after ln 2 time constants
    assert characterised.resolve_v == pytest.approx(1e-6)
    assert characterised.latch_delay_s == pytest.approx(np.full(11, 0.3e-9 * np.log(2)), abs=5e-12)
    for curve in (characterised.delay_rise_s, characterised.delay_fall_s, characterised.delay_s):
        assert curve == pytest.approx(np.full(11, PERIOD / 2 + 0.5e-9 * np.log(2)), abs=60e-12)
    assert np.all(characterised.delay_s >= characterised.delay_rise_s)
    assert np.all(characterised.delay_s >= characterised.delay_fall_s)


def test_stand_in_dac(characterised):
    # 0.4 V across the load and the switch on each side, D1 into 370 kohm and D2 into 686.85 kohm
    for level, load in ((characterised.dac1_one_v, 370e3), (characterised.dac2_one_v, 686.85e3)):
        assert level == pytest.approx(-0.8 + 2 * 1.2e3 * 0.4 / (load + 1.2e3), abs=20e-6)
    assert characterised.dac1_zero_v == pytest.approx(-characterised.dac1_one_v, abs=1e-6)
    assert characterised.dac2_zero_v == pytest.approx(-characterised.dac2_one_v, abs=1e-6)
    assert characterised.switch_ohm == pytest.approx(1.2e3, rel=1e-3)


def test_curves_are_read_only(characterised):
    with pytest.raises(ValueError):
        characterised.delay_s[0] = 0.0


def test_seed_sets_the_mismatch_sample(tmp_path):
    header, cells = stand_in(tmp_path, spread=1e-3)
    text = (tmp_path / "cells.spice").read_text()
    found = []
    for index, seed in enumerate((1, 1, 2)):
        data = str(tmp_path / f"search{index}.txt")
        comparator.simulate(str(tmp_path), f"search{index}", comparator.search_deck(header, cells, text, data, seed, 1))
        found.append(comparator.read_search(data, VDD))
    assert found[0] == found[1]
    assert abs(found[2][0] - found[0][0]) > 1e-6
