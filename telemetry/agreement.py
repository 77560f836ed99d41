# ------------------------------------------------------------------------------
# agreement.py   model against transistors at +-0.4 V DC
# ------------------------------------------------------------------------------
"""Bitstream means of the transistor modulator and of the model.

The transistor runs are the modulator_dc deck with its states written out.
The model starts, noise-free, from those states just before rising edge 64 and
runs the 256 decisions that the deck's mean covers. Because the means hardly
move with the loop's dynamics, the first integrator's output 32 periods after
the start is compared as well, which a wrong bandwidth, delay or transition
charge moves.
"""

import os
import re
import subprocess
import sys

import numpy as np

from . import model

DECK = os.path.join(os.path.dirname(__file__), os.pardir, "benches", "modulator_dc.sp")
LEVELS = (0.4, -0.4)
START_CYCLE = 64
CYCLES = 256
STATE_CYCLES = 32
SAMPLE_LEAD = 1e-9

# differential pairs of the model's states; the Miller nodes start at the outputs
STATE_NETS = {
    "e1": ("xdut.xint1.xp", "xdut.xint1.xn"),
    "v1": ("xdut.out1p", "xdut.out1n"),
    "e2": ("xdut.xint2.xp", "xdut.xint2.xn"),
    "v2": ("xdut.out2p", "xdut.out2n"),
    "z2": ("xdut.xint2.zp", "xdut.xint2.zn"),
}


class AgreementError(RuntimeError):
    pass


def _edit(text, old, new):
    if text.count(old) != 1:
        raise AgreementError(f"modulator_dc.sp: expected one {old!r}")
    return text.replace(old, new)


def deck_text(template, vin, header, cells, root, data):
    """The modulator_dc deck at one input, with the state nets written to data."""
    text = _edit(template, ".param vin=0.4\n", f".param vin={vin}\n")
    text = _edit(text, ".include $ROOT/spice/modulator.spice\n",
                 f".include {header}\n.include {cells}\n.include {root}/spice/modulator.spice\n")
    nets = " ".join(f"v({net})" for pair in STATE_NETS.values() for net in pair)
    text = _edit(text, "save v(dout) ", f"save v(dout) {nets} ")
    return _edit(text, "\n.endc\n", f"\nset wr_singlescale\nwrdata {data} v(dout) {nets}\n.endc\n")


def read_mean(log):
    found = re.findall(r"^mean\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise AgreementError(f"expected one printed mean, found {len(found)}")
    return float(found[0])


def read_start(path, vdd, first_edge, period, cycle=START_CYCLE):
    """Model states and DAC decision just before rising edge cycle."""
    data = np.loadtxt(path, ndmin=2)
    columns = 2 + 2 * len(STATE_NETS)
    if data.shape[1] != columns or len(data) < 2:
        raise AgreementError(f"{path}: expected {columns} columns, got {data.shape}")
    time = data[:, 0]
    when = first_edge + cycle * period - SAMPLE_LEAD
    if not time[0] <= when <= time[-1]:
        raise AgreementError(f"{path}: the run does not reach {when:.3e} s")
    values = [np.interp(when, time, data[:, column]) for column in range(1, columns)]
    dout, nets = values[0], dict(zip((net for pair in STATE_NETS.values() for net in pair), values[1:]))

    def differential(name):
        positive, negative = STATE_NETS[name]
        return nets[positive] - nets[negative]

    e1, v1, e2, v2 = (differential(name) for name in ("e1", "v1", "e2", "v2"))
    q = differential("z2") + v2
    state = np.array([e1, v1, v1, e2, v2, v2, q])
    return state, 1 if dout > vdd / 2 else 0


def model_mean(parameters, vin, state, decision):
    """Mean of the decision in force at START_CYCLE and the next CYCLES - 1."""
    record = model.simulate(parameters, np.full(CYCLES, vin), start=state, decision=decision)
    return (decision + int(np.sum(record.bits[:CYCLES - 1]))) / CYCLES


def model_state(parameters, vin, state, decision, cycles=STATE_CYCLES):
    """First integrator output of the model, cycles periods after the start."""
    record = model.simulate(parameters, np.full(cycles, vin), start=state, decision=decision)
    return float(record.state[model.V1])


def constant(template, name):
    found = re.findall(rf"^\.param {name}=([-+0-9.eE]+)([a-z]?)\s*$", template, re.MULTILINE)
    if len(found) != 1:
        raise AgreementError(f"modulator_dc.sp: no single .param {name}")
    value, suffix = found[0]
    return float(value) * {"": 1.0, "n": 1e-9, "u": 1e-6}[suffix]


def start_runs(folder, header, cells, root):
    """Both DC runs started at once, one thread each."""
    with open(DECK) as handle:
        template = handle.read()
    jobs = []
    for vin in LEVELS:
        tag = "pos" if vin > 0 else "neg"
        path = os.path.join(folder, f"agreement_{tag}.sp")
        data = os.path.join(folder, f"agreement_{tag}.txt")
        with open(path, "w") as handle:
            handle.write(deck_text(template, vin, header, cells, root, data))
        log = open(os.path.join(folder, f"agreement_{tag}.log"), "w")
        jobs.append((vin, data, log, subprocess.Popen(["ngspice", "-b", path], stdout=log,
                                                       stderr=subprocess.STDOUT, cwd=folder)))
    return template, jobs


def finish_runs(jobs):
    """Means of the finished runs, with their state files."""
    runs = []
    for vin, data, log, job in jobs:
        job.wait()
        log.close()
        with open(log.name) as handle:
            text = handle.read()
        if job.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
            raise AgreementError(f"ngspice failed on the run at {vin} V, see {log.name}")
        runs.append((vin, data, read_mean(text)))
    return runs


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    root = os.path.abspath(os.path.join(os.path.dirname(__file__), os.pardir))

    # the transistor runs go on while the blocks are characterised
    template, jobs = start_runs(folder, header, cells, root)
    try:
        parameters = model.measured_parameters(folder, header, cells)
    except BaseException:
        for *_, job in jobs:
            job.kill()
        raise
    runs = finish_runs(jobs)
    first_edge, period = constant(template, "first_edge"), constant(template, "period")

    errors, state_errors = [], []
    for vin, data, transistor in runs:
        state, decision = read_start(data, vdd, first_edge, period)
        behaviour = model_mean(parameters, vin, state, decision)
        tag = "pos" if vin > 0 else "neg"
        print(f"transistor_mean_{tag} = {transistor:.4f}")
        print(f"model_mean_{tag} = {behaviour:.4f}")
        errors.append(abs(behaviour - transistor))

        later, _ = read_start(data, vdd, first_edge, period, START_CYCLE + STATE_CYCLES)
        modelled = model_state(parameters, vin, state, decision)
        print(f"transistor_v1_{tag}_mv = {1e3 * later[model.V1]:.2f}")
        print(f"model_v1_{tag}_mv = {1e3 * modelled:.2f}")
        state_errors.append(abs(modelled - later[model.V1]))
    print(f"mean_error = {max(errors):.4f}")
    print(f"state_error_mv = {1e3 * max(state_errors):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (AgreementError, model.ModelError, OSError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        sys.exit(1)
