# ------------------------------------------------------------------------------
# decimator.py   testbench, reset test and flow run of the decimator
# ------------------------------------------------------------------------------
"""Signoff command benches: python3 -m telemetry.decimator bench|reset|flow

Each works in $SIGNOFF_DIR. The bitstreams of the testbench come from the ideal
loop of the chosen design, so the words that the RTL sees are those of the
modulator's own model.
"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import loop, sizing, spectrum

ROOT = Path(__file__).resolve().parent.parent
RTL = Path("rtl") / "sinc3_decimator.sv"
BENCH = Path("rtl") / "sinc3_decimator_tb.sv"
RESET_BENCH = Path("rtl") / "sinc3_decimator_reset_tb.sv"
FLOW_CONFIG = Path("flow") / "config.mk"

RATIO = 128
RESET_CLOCKS = 8                  # rst_n low at the start and in mid-run
TONE_WORDS = 128
DC_WORDS = 48
PATTERN_WORDS = 16
DC_VOLTS = 0.4

DESIGN = "sinc3_decimator"
CORNER_LIBS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
DERATE = 0.05
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    """A tool is missing or failed, or its output cannot be read."""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(text, names, kind=int):
    """Each named figure printed exactly once as name = number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        try:
            found[name] = kind(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
        if kind is float and not np.isfinite(found[name]):
            raise BenchError(f"{name} = {value} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the output")
    return {name: found[name] for name in names}


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def model_bits(real, inputs):
    return loop.simulate(real, np.asarray(inputs, dtype=float)).bits.astype(int)


def segments(real):
    """Named bitstreams, each a whole number of words long."""
    tone_points = TONE_WORDS * RATIO
    cycles = spectrum.tone_cycles(tone_points)
    dc_points = DC_WORDS * RATIO
    pattern_points = PATTERN_WORDS * RATIO
    return [
        ("tone", model_bits(real, loop.tone(tone_points, loop.MINUS_6_DBFS, cycles))),
        ("dc_pos", model_bits(real, np.full(dc_points, DC_VOLTS))),
        ("dc_neg", model_bits(real, np.full(dc_points, -DC_VOLTS))),
        ("reset", None),
        ("ones", np.ones(pattern_points, dtype=int)),
        ("zeros", np.zeros(pattern_points, dtype=int)),
        ("alternating", np.arange(pattern_points) % 2),
    ]


def stimulus_lines(parts, reset_clocks=RESET_CLOCKS):
    """One line of rst_n and bit_in a clock, in reset first.

    bit_in is 1 while rst_n is low, so a register that escapes the reset
    changes the words.
    """
    lines = ["01"] * reset_clocks
    for name, bits in parts:
        if bits is None:
            lines += ["01"] * reset_clocks
            continue
        values = np.asarray(bits)
        if values.ndim != 1 or not np.all((values == 0) | (values == 1)):
            raise BenchError(f"segment {name} is not a row of bits")
        lines += [f"1{int(value)}" for value in values]
    return lines


def write_stimulus(path, lines):
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def need(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")


def run_tool(command, folder, log, timeout=None):
    """Run a tool in folder, keep its output in log, and fail on a non-zero exit."""
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    text = done.stdout + done.stderr
    Path(folder, log).write_text(text)
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{command[0]} exited with {done.returncode} (see {log}):\n{tail}")
    return done.stdout


def simulate(root, folder, testbench, top, plusargs=()):
    need("iverilog", "vvp")
    sources = [str(Path(root, RTL)), str(Path(root, testbench))]
    run_tool(["iverilog", "-g2012", "-o", f"{top}.vvp", "-s", top, *sources], folder, f"{top}.compile.log")
    return run_tool(["vvp", "-n", f"{top}.vvp", *plusargs], folder, f"{top}.log")


def bench(folder, root=ROOT, real=None):
    if real is None:
        real = sizing.chosen_design().real
    write_stimulus(Path(folder, "stimulus.txt"), stimulus_lines(segments(real)))
    text = simulate(root, folder, BENCH, "sinc3_decimator_tb", ["+stimulus=stimulus.txt"])
    return figures(text, ["checked", "failures"])


def reset(folder, root=ROOT):
    text = simulate(root, folder, RESET_BENCH, "sinc3_decimator_reset_tb")
    values = figures(text, ["unknowns", "words"])
    if values["words"] < 4:
        raise BenchError(f"{values['words']} words after reset, the test needs 4")
    return values


# ------------------------------------------------------------------------------
# Flow and timing
# ------------------------------------------------------------------------------

STA = """read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
set_timing_derate -early {early}
set_timing_derate -late {late}
puts "setup_ns = [worst_slack -max]"
puts "hold_ns = [worst_slack -min]"
"""


def sta_script(liberty, results, derate=DERATE):
    return STA.format(liberty=liberty, results=results, early=f"{1 - derate:.2f}", late=f"{1 + derate:.2f}")


def corner_slack(text):
    """Worst of setup and hold, in ns, from one corner's OpenSTA run."""
    values = figures(text, ["setup_ns", "hold_ns"], float)
    return min(values["setup_ns"], values["hold_ns"])


def route_violations(logs):
    """Detailed-routing DRC count from the route metrics, else the router's last count."""
    metrics = Path(logs, "5_2_route.json")
    if metrics.exists():
        try:
            value = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
        except (ValueError, KeyError) as error:
            raise BenchError(f"{metrics}: no DRC count ({error})") from None
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise BenchError(f"{metrics}: DRC count {value!r} is not a count")
        return value
    log = Path(logs, "5_2_route.log")
    if not log.exists():
        raise BenchError(f"neither {metrics.name} nor {log.name} in {logs}")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\d+)", log.read_text())
    if not counts:
        raise BenchError(f"{log}: no DRT-0199 line")
    return int(counts[-1])


def flow(folder, root=ROOT):
    need("make", "yosys", "openroad")
    home = os.environ.get("FLOW_HOME", "")
    pdk = os.environ.get("PDK_ROOT", "")
    if not home or not Path(home, "Makefile").exists():
        raise BenchError("FLOW_HOME does not hold the flow's Makefile")
    if not pdk or not Path(pdk).is_dir():
        raise BenchError("PDK_ROOT does not point at the PDK")

    # the flow resumes from whatever stages it finds, so it starts empty
    work = Path(folder, "flow").resolve()
    shutil.rmtree(work, ignore_errors=True)
    command = ["make", "-f", str(Path(home, "Makefile")), f"DESIGN_CONFIG={Path(root, FLOW_CONFIG).resolve()}",
               f"WORK_HOME={work}", "NUM_CORES=2", "finish"]
    run_tool(command, folder, "flow.log")

    results = work / "results" / "sky130hd" / DESIGN / "base"
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).exists():
            raise BenchError(f"the flow wrote no {name}")

    values = {}
    library = Path(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
    for corner, liberty in CORNER_LIBS.items():
        script = Path(folder, f"sta_{corner}.tcl")
        script.write_text(sta_script(library / liberty, results))
        text = run_tool(["openroad", "-no_init", "-exit", "-threads", "1", script.name], folder, f"sta_{corner}.log")
        values[f"slack_{corner}_ns"] = corner_slack(text)
    values["violations"] = route_violations(work / "logs" / "sky130hd" / DESIGN / "base")
    return values


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

COMMANDS = {"bench": bench, "reset": reset, "flow": flow}


def main(argv):
    if len(argv) != 2 or argv[1] not in COMMANDS:
        print("usage: python3 -m telemetry.decimator bench|reset|flow", file=sys.stderr)
        return 2
    if not os.environ.get("SIGNOFF_DIR"):
        print("decimator: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        values = COMMANDS[argv[1]](folder)
    except (BenchError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"decimator: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
