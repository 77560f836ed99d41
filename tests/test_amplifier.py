# ------------------------------------------------------------------------------
# test_amplifier.py   OTA and passive extraction on ideal integrators
# ------------------------------------------------------------------------------

import os
import shutil

import numpy as np
import pytest

from telemetry import amplifier, kit, netlist

TEMPERATURE = 85.0

# ideal OTA: tanh pair, single-pole first stage, saturating second stage
TAIL = 20e-6
KNEE = 0.06                       # V of e per unit of the pair's tanh argument
FIRST_LOAD = 1e6
SECOND_GAIN = 10.0
SATURATION = 1.6                  # V, differential
FIRST_POLE = 5e3
SECOND_POLE = 20e6
NOISE_OHM = 100e3                 # open-circuit resistor in series with e

INPUT_OHM = 250e3
DAC_OHM = 400e3
CAPACITANCE = 2e-12
INPUT_CAPACITANCE = 0.3e-12

NEXT_INPUT_OHM = 300e3
LADDER = (4, 130e3, 60e-15)       # sections, ohm per section, F per inner node
ZERO_OHM = 50e3
NEXT_CAPACITANCE = 1.5e-12
NEXT_INPUT_CAPACITANCE = 0.1e-12

GM = TAIL / KNEE
DC_GAIN = GM * FIRST_LOAD * SECOND_GAIN

OTA = """evb VB VSS VDD VSS 0.5
rnoise NZ VSS {noise_ohm}
bpull1 {a} VSS i = {half_tail}*(1 + tanh((v(XP) - v(XN) + v(NZ))/{knee}))
bpull2 {b} VSS i = {half_tail}*(1 - tanh((v(XP) - v(XN) + v(NZ))/{knee}))
isrc1 VSS {a} {half_tail}
isrc2 VSS {b} {half_tail}
rload1 {a} VB {first_load} noisy=0
rload2 {b} VB {first_load} noisy=0
cload1 {a} VSS {first_cap}
cload2 {b} VSS {first_cap}
bsecond1 S2P VSS v = {half_saturation}*tanh({second_gain}*(v({b}) - v({a}))/{saturation})
bsecond2 S2N VSS v = {half_saturation}*tanh({second_gain}*(v({a}) - v({b}))/{saturation})
rpole1 S2P Q2P 1k noisy=0
rpole2 S2N Q2N 1k noisy=0
cpole1 Q2P VSS {second_cap}
cpole2 Q2N VSS {second_cap}
eout1 OUTP VCM Q2P VSS 1
eout2 OUTN VCM Q2N VSS 1
rbias IBIAS VSS 100k noisy=0
"""


def ota(first, second):
    return OTA.format(
        a=first, b=second, noise_ohm=NOISE_OHM, half_tail=TAIL / 2, knee=KNEE, first_load=FIRST_LOAD,
        first_cap=1 / (2 * np.pi * FIRST_LOAD * FIRST_POLE), half_saturation=SATURATION / 2,
        second_gain=SECOND_GAIN, saturation=SATURATION, second_cap=1 / (2 * np.pi * 1e3 * SECOND_POLE))


def ladder_lines(port, summing, tag):
    sections, ohm, farad = LADDER
    nodes = [port] + [f"L{tag}{k}" for k in range(1, sections)] + [summing]
    lines = [f"rd{tag}{k} {nodes[k]} {nodes[k + 1]} {ohm:g}" for k in range(sections)]
    lines += [f"cd{tag}{k} {nodes[k]} VSS {farad:g}" for k in range(1, sections)]
    return "\n".join(lines)


def fake_cells():
    first = "\n".join([
        ".subckt integrator_first VINP VINN D1P D1N OUTP OUTN VCM IBIAS VDD VSS",
        f"rinp VINP XP {INPUT_OHM:g}", f"rinn VINN XN {INPUT_OHM:g}",
        f"rdacp D1P XP {DAC_OHM:g}", f"rdacn D1N XN {DAC_OHM:g}",
        f"c1p XP OUTN {CAPACITANCE:g}", f"c1n XN OUTP {CAPACITANCE:g}",
        f"cinp XP VSS {INPUT_CAPACITANCE:g}", f"cinn XN VSS {INPUT_CAPACITANCE:g}",
        ota("AP", "AN"), ".ends"])
    second = "\n".join([
        ".subckt integrator_second INP INN D2P D2N OUTP OUTN VCM IBIAS VDD VSS",
        f"r21p XP INP {NEXT_INPUT_OHM:g}", f"r21n XN INN {NEXT_INPUT_OHM:g}",
        ladder_lines("D2P", "XP", "p"), ladder_lines("D2N", "XN", "n"),
        f"rzp ZP XP {ZERO_OHM:g}", f"rzn ZN XN {ZERO_OHM:g}",
        f"c2p ZP OUTN {NEXT_CAPACITANCE:g}", f"c2n ZN OUTP {NEXT_CAPACITANCE:g}",
        f"cinp XP VSS {NEXT_INPUT_CAPACITANCE:g}", f"cinn XN VSS {NEXT_INPUT_CAPACITANCE:g}",
        ota("MIDP", "MIDN"), ".ends"])
    others = "\n".join([
        ".subckt bias IBIAS IB1 IB2 EN VDD VSS", "rref IBIAS VSS 10k noisy=0", ".ends",
        ".subckt comparator INP INN CLK EN Q QB DOUT VDD VSS",
        "cinp INP VSS 20f", "cinn INN VSS 20f",
        "rq Q VSS 1meg noisy=0", "rqb QB VSS 1meg noisy=0", "rdout DOUT VSS 1meg noisy=0", ".ends"])
    return "\n".join(["* ideal integrators", first, second, others, ""])


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("amplifier")
    header = folder / "header.spice"
    header.write_text(f"* ideal corner\n.temp {TEMPERATURE:g}\n.param vdd=1.8\n")
    cells = folder / "cells.spice"
    cells.write_text(fake_cells())
    return folder, str(header), str(cells)


@pytest.fixture(scope="module")
def results(bench):
    folder, header, cells = bench
    found = {}
    for stage in amplifier.STAGES:
        stage_folder = folder / stage
        stage_folder.mkdir()
        found[stage] = amplifier.characterise(stage, str(stage_folder), header, cells)
    return found


def ideal_gain(frequency):
    s = 2j * np.pi * frequency
    return DC_GAIN / ((1 + s / (2 * np.pi * FIRST_POLE)) * (1 + s / (2 * np.pi * SECOND_POLE)))


def ideal_unity():
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(ideal_gain(middle)) > 1 else (low, middle)
    return low


def ladder_admittances(frequency):
    """Forward and reverse admittance of the DAC ladder, by nodal analysis."""
    sections, ohm, farad = LADDER
    count = sections + 1
    matrix = np.zeros((count, count), dtype=complex)
    for k in range(sections):
        for a, b in ((k, k + 1), (k + 1, k)):
            matrix[a, a] += 1 / ohm
            matrix[a, b] -= 1 / ohm
    for k in range(1, sections):
        matrix[k, k] += 2j * np.pi * frequency * farad
    ends = [0, count - 1]
    inner = list(range(1, count - 1))
    reduced = matrix[np.ix_(ends, ends)] - matrix[np.ix_(ends, inner)] @ np.linalg.solve(
        matrix[np.ix_(inner, inner)], matrix[np.ix_(inner, ends)])
    return -reduced[1, 0], reduced[1, 1]


# ------------------------------------------------------------------------------
# Whole bench on the ideal integrators
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stage", ["first", "second"])
def test_first_stage(results, stage):
    result = results[stage]
    assert result.transconductance_s == pytest.approx(GM, rel=1e-3)
    assert result.tail_current_a == pytest.approx(TAIL, rel=1e-3)
    assert np.min(result.first_stage_v) < -0.3 and np.max(result.first_stage_v) > 0.3
    expected = TAIL * np.tanh(result.first_stage_v / KNEE)
    assert np.max(np.abs(result.first_stage_a - expected)) < 1e-3 * TAIL


@pytest.mark.parametrize("stage", ["first", "second"])
def test_transfer(results, stage):
    result = results[stage]
    assert result.dc_gain == pytest.approx(DC_GAIN, rel=1e-3)
    assert result.half_gain_v == pytest.approx(SATURATION / np.sqrt(2), rel=2e-3)
    assert result.transfer_out_v[0] < -0.95 * SATURATION and result.transfer_out_v[-1] > 0.95 * SATURATION
    inside = np.abs(result.transfer_out_v) < 1.5
    expected = SATURATION * np.tanh(DC_GAIN * KNEE * np.tanh(result.transfer_v / KNEE) / SATURATION)
    assert np.max(np.abs(result.transfer_out_v - expected)[inside]) < 2e-3


@pytest.mark.parametrize("stage", ["first", "second"])
def test_gain_and_poles(results, stage):
    result = results[stage]
    assert result.unity_hz == pytest.approx(ideal_unity(), rel=3e-3)
    assert result.second_pole_hz == pytest.approx(SECOND_POLE, rel=0.05)
    assert result.gbw_hz == pytest.approx(FIRST_POLE * DC_GAIN, rel=1e-2)
    assert result.fit_error < 2e-2
    low = result.response_hz < 1e8
    assert np.allclose(result.response[low], ideal_gain(result.response_hz[low]), rtol=1e-3)


def test_first_passives(results):
    result = results["first"]
    assert result.input_ohm == pytest.approx(INPUT_OHM, rel=1e-4)
    assert result.dac_ohm == pytest.approx(DAC_OHM, rel=1e-4)
    assert result.capacitance_f == pytest.approx(CAPACITANCE, rel=1e-4)
    assert abs(result.zero_ohm) < 1.0
    assert abs(result.dac_delay_s) < 1e-13
    assert result.input_capacitance_f == pytest.approx(INPUT_CAPACITANCE, rel=1e-3)


def test_second_passives(results):
    result = results["second"]
    sections, ohm, _ = LADDER
    forward, reverse = ladder_admittances(amplifier.CLOCK_HZ)
    delay = -np.angle(forward) / (2 * np.pi * amplifier.CLOCK_HZ)
    shunt = (reverse - forward).imag / (2 * np.pi * amplifier.CLOCK_HZ)
    assert delay > 1e-10
    assert result.input_ohm == pytest.approx(NEXT_INPUT_OHM, rel=1e-4)
    assert result.dac_ohm == pytest.approx(sections * ohm, rel=1e-4)
    assert result.dac_delay_s == pytest.approx(delay, rel=1e-2)
    assert result.capacitance_f == pytest.approx(NEXT_CAPACITANCE, rel=1e-4)
    assert result.zero_ohm == pytest.approx(ZERO_OHM, rel=1e-3)
    assert result.input_capacitance_f == pytest.approx(NEXT_INPUT_CAPACITANCE + shunt, rel=1e-2)


@pytest.mark.parametrize("stage", ["first", "second"])
def test_noise(results, stage):
    result = results[stage]
    assert result.temperature_c == TEMPERATURE
    expected = np.sqrt(4 * kit.BOLTZMANN * (TEMPERATURE + kit.KELVIN) * NOISE_OHM)
    assert result.noise_hz[0] <= 1 and result.noise_hz[-1] >= 1e7
    assert np.allclose(result.noise_v, expected, rtol=1e-2)
    assert result.noise_ota_band_v < result.noise_band_v


# ------------------------------------------------------------------------------
# Extractors on known curves
# ------------------------------------------------------------------------------

def test_first_stage_on_a_tanh():
    e = np.linspace(-0.5, 0.5, 201)
    gm, tail = amplifier.first_stage(e, 30e-6 * np.tanh(e / 0.1))
    assert gm == pytest.approx(300e-6, rel=1e-4)
    assert tail == pytest.approx(30e-6, rel=1e-3)


def test_first_stage_of_the_wrong_sign_fails():
    e = np.linspace(-0.5, 0.5, 201)
    with pytest.raises(amplifier.AmplifierError):
        amplifier.first_stage(e, -30e-6 * np.tanh(e / 0.1))


def test_unsaturated_first_stage_fails():
    e = np.linspace(-0.5, 0.5, 201)
    with pytest.raises(amplifier.AmplifierError):
        amplifier.first_stage(e, 30e-6 * np.tanh(e / 0.5))


def test_short_held_sweep_fails():
    e = np.linspace(-0.2, 0.2, 81)
    with pytest.raises(amplifier.AmplifierError):
        amplifier.first_stage(e, 30e-6 * np.tanh(e / 0.02))


def lopsided(order):
    """Transfer that halves its gain at 1.2 V above zero and 0.9 V below."""
    v = np.linspace(-1.25, 1.65, 581)
    knee = np.where(v > 0, 1.2, 0.9) * np.sqrt(2)
    e = knee * np.arctanh(v / knee) / 2000
    if order < 0:
        e, v = -e[::-1], -v[::-1]
    return e, v


@pytest.mark.parametrize("order", [1, -1])
def test_half_gain_takes_the_worse_side(order):
    gain, half = amplifier.transfer(*lopsided(order))
    assert gain == pytest.approx(2000, rel=1e-4)
    assert half == pytest.approx(0.9, rel=2e-3)


def test_transfer_without_half_gain_fails():
    e = np.linspace(-1e-3, 1e-3, 101)
    with pytest.raises(amplifier.AmplifierError):
        amplifier.transfer(e, 1000 * e)


def test_falling_transfer_fails():
    e = np.linspace(-1e-3, 1e-3, 101)
    with pytest.raises(amplifier.AmplifierError):
        amplifier.transfer(e, -1000 * e)


@pytest.mark.parametrize("poles", [(3e3, 25e6), (800.0, 9e6)])
def test_lead_lag_of_two_poles(poles):
    frequency = amplifier.grid(1, 1e9, 20)
    s = 2j * np.pi * frequency
    response = 5000 / ((1 + s / (2 * np.pi * poles[0])) * (1 + s / (2 * np.pi * poles[1])))
    gbw, zero, second, error = amplifier.lead_lag(frequency, response, 5000)
    assert gbw == pytest.approx(5000 * poles[0], rel=0.02)
    assert second == pytest.approx(poles[1], rel=0.1)
    assert zero > 10 * second
    assert error < 0.03


def test_lead_lag_finds_a_zero():
    # a Miller zero in the left half-plane leads the phase near unity
    frequency = amplifier.grid(1, 1e9, 20)
    s = 2j * np.pi * frequency
    response = 2000 * (1 + s / (2 * np.pi * 45e6)) / ((1 + s / (2 * np.pi * 24e3)) * (1 + s / (2 * np.pi * 60e6)))
    gbw, zero, second, error = amplifier.lead_lag(frequency, response, 2000)
    assert gbw == pytest.approx(48e6, rel=0.03)
    assert zero == pytest.approx(45e6, rel=0.1)
    assert second == pytest.approx(60e6, rel=0.1)
    assert error < 0.03


def test_gain_no_lead_lag_fits_fails():
    frequency = amplifier.grid(1, 1e9, 20)
    s = 2j * np.pi * frequency
    response = 2000 / ((1 + s / (2 * np.pi * 20e3)) * (1 + s / (2 * np.pi * 2e6)) ** 3)
    with pytest.raises(amplifier.AmplifierError):
        amplifier.lead_lag(frequency, response, 2000)


def test_negative_gain_fails():
    frequency = amplifier.grid(1, 1e9, 20)
    response = -1000 / (1 + 1j * frequency / 1e4)
    with pytest.raises(amplifier.AmplifierError):
        amplifier.crossing(frequency, response)


# ------------------------------------------------------------------------------
# Netlist preparation
# ------------------------------------------------------------------------------

def test_probes_reach_every_branch():
    text, surgery = amplifier.probed_netlist(fake_cells(), amplifier.STAGES["second"])
    circuit = netlist.subcircuit(text, "integrator_second")
    assert circuit.ports[10:] == list(surgery.ports)
    assert [device.name for device in surgery.dac_lines[0]] == ["rdp0", "rdp1", "rdp2", "rdp3"]
    assert [node.upper() for node in circuit.device("rdp3").nodes] == ["LP3", "PRB_DACP"]
    assert [node.upper() for node in circuit.device("rzn").nodes] == ["ZN", "PRB_FBN"]
    assert [node.upper() for node in circuit.device("c2p").nodes] == ["ZP", "PRB_BRKP"]


def test_second_resistor_into_the_summing_node_fails():
    text = fake_cells().replace("rinp VINP XP", "rextra VINP XP 1meg\nrinp VINP XP")
    with pytest.raises(netlist.NetlistError):
        amplifier.probed_netlist(text, amplifier.STAGES["first"])


def test_missing_stage_output_fails():
    text = fake_cells().replace(" MIDP ", " MIDX ").replace("(v(MIDP)", "(v(MIDX)").replace("v(MIDP))", "v(MIDX))")
    with pytest.raises(netlist.NetlistError):
        amplifier.probed_netlist(text, amplifier.STAGES["second"])


def test_load_copies_and_silences_r21():
    lines, quiet = amplifier.first_load(fake_cells())
    assert "rloadp0 vground outp 300000" in lines
    assert "alter @rloadn0[noisy]=0" in quiet


# ------------------------------------------------------------------------------
# Missing or garbled output
# ------------------------------------------------------------------------------

@pytest.fixture
def copied(bench, results, tmp_path):
    folder, _, _ = bench
    source = folder / "first"
    for path in source.iterdir():
        shutil.copy(path, tmp_path / path.name)
    prefix = str(tmp_path / "amplifier_first")
    log = (tmp_path / "amplifier_first.log").read_text()
    return prefix, log


def test_copied_output_reads_back(copied):
    prefix, log = copied
    result = amplifier.extract("first", prefix, log, log)
    assert result.dac_ohm == pytest.approx(DAC_OHM, rel=1e-4)


@pytest.mark.parametrize("name", ["ac_break", "noise", "band", "transfer", "held"])
def test_missing_output_fails(copied, name):
    prefix, log = copied
    os.remove(f"{prefix}_{name}.txt")
    with pytest.raises(amplifier.AmplifierError):
        amplifier.extract("first", prefix, log, log)


@pytest.mark.parametrize("name", ["ac_input", "held"])
def test_truncated_output_fails(copied, name):
    prefix, log = copied
    path = f"{prefix}_{name}.txt"
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(lines[: len(lines) // 2])
    with pytest.raises(amplifier.AmplifierError):
        amplifier.extract("first", prefix, log, log)


def test_garbled_output_fails(copied):
    prefix, log = copied
    path = f"{prefix}_transfer.txt"
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("e-", "x-", 1))
    with pytest.raises(amplifier.AmplifierError):
        amplifier.extract("first", prefix, log, log)


def test_missing_printed_figure_fails(copied):
    prefix, log = copied
    stripped = "\n".join(line for line in log.splitlines() if not line.startswith("band"))
    with pytest.raises(amplifier.AmplifierError):
        amplifier.extract("first", prefix, stripped, stripped)


def test_log_without_temperature_fails():
    with pytest.raises(amplifier.AmplifierError):
        amplifier.temperature("No. of Data Rows : 1\n")


def test_failed_simulation_fails(bench, tmp_path):
    _, _, cells = bench
    header = tmp_path / "header.spice"
    header.write_text("* broken corner\n.include /nonexistent/models.spice\n.param vdd=1.8\n")
    with pytest.raises(amplifier.AmplifierError):
        amplifier.characterise("first", str(tmp_path), str(header), cells)


# ------------------------------------------------------------------------------
# Stepping in the DC sweeps
# ------------------------------------------------------------------------------

RESOLVED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""


def test_stepping_resolved_by_a_later_method_passes():
    assert not amplifier.unresolved_stepping(RESOLVED)
    amplifier.check_log(RESOLVED, "run.sp")
    transient = RESOLVED + ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                            "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                            "Note: Starting source stepping\nWarning: source stepping failed\n"
                            "Note: Transient op started\nNote: Transient op finished successfully\n")
    assert not amplifier.unresolved_stepping(transient)


@pytest.mark.parametrize("log", [
    RESOLVED + "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
               "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
               "Note: Starting source stepping\nWarning: source stepping failed\n",
    "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n",
])
def test_unresolved_stepping_fails(log):
    assert amplifier.unresolved_stepping(log)
    with pytest.raises(amplifier.AmplifierError, match="stepping"):
        amplifier.check_log(log, "run.sp")
