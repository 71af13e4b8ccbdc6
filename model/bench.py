import os
import re
import subprocess
import sys

import numpy as np

from figures import model, transmit
from figures.waveform import WaveformError, load, value_at

ROOT = os.getcwd()
BENCHES = os.path.join(ROOT, "benches")
SOURCES = [os.path.join(ROOT, "model", name) for name in ("basil_model.sv", "basil_model_tb.sv")]
PARAMS = "basil_model.params"

CHAIN = ["vdd", "vmid", "up", "mid", "down", "set_up", "rst_up", "set_mid", "rst_mid", "set_down", "rst_down",
         "ivdd", "ivmid"]
STAGE = ["out", "vhi", "vmid", "vdd", "ivhi", "ivmid", "ivdd", "ipu", "imid", "ipd", "iload",
         "set_up", "set_mid", "set_down"]
PULSER = ["out", "vhi", "vmid", "vdd", "ivhi", "ivmid", "ivdd", "ipu", "imid", "ipd", "iload", "up", "mid", "down"]
MODEL = ["out", "vhi", "vmid", "vdd", "up", "mid", "down", "energy"]

# the transducer of the fixture
LOAD_R = 20e3
LOAD_C = 15e-12

STEP = 50e-12
PULSE_EDGE = 0.3e-9
# the stage deck starts its pulse sources this long before its pattern
PULSE_LEAD = 200e-9
FAILURE = re.compile(r"^error|simulation\(s\) aborted|timestep too small|singular matrix|no such vector",
                     re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def simulate(name, columns, folder):
    """Runs benches/NAME.sp on the corner's header and netlist and loads what it wrote."""
    deck = os.path.join(folder, f"{name}.sp")
    record = os.path.join(folder, f"{name}.txt")
    log = os.path.join(folder, f"{name}.log")
    if os.path.exists(record):
        os.remove(record)
    with open(deck, "w") as handle:
        handle.write(f"* basil model bench, {name} at {os.environ['SIGNOFF_CORNER']}\n"
                     f".include {os.environ['SIGNOFF_HEADER']}\n"
                     f".include {os.environ['SIGNOFF_NETLIST']}\n"
                     f".include {os.path.join(BENCHES, name + '.sp')}\n")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        failure = FAILURE.search(handle.read())
    if result.returncode != 0 or failure:
        reason = failure.group(0) if failure else f"exit status {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}), see {log}")
    return load(record, columns)


def write_pulses(path, chain, steps):
    """PWL sources that replay the chain's set and reset pulses, from PULSE_LEAD before its pattern on, for the
    stage deck."""
    vmid = chain["vmid"][-1]
    origin = steps[0][0] - PULSE_LEAD
    with open(path, "w") as handle:
        for kind in ("set", "rst"):
            for level in model.LEVELS:
                name = f"{kind}_{level}"
                found = [(rise, fall) for rise, fall in model.pulses(chain["time"], chain[name], 0.5 * vmid)
                         if rise > origin]
                points = ["0 0"]
                for rise, fall in found:
                    for when, value in ((rise - PULSE_EDGE / 2, 0), (rise + PULSE_EDGE / 2, 1),
                                        (fall - PULSE_EDGE / 2, 1), (fall + PULSE_EDGE / 2, 0)):
                        points.append(f"{when - origin:.6e} {'{vmid}' if value else 0}")
                handle.write(f"v{kind}{level} {name}_cmd 0 pwl({' '.join(points)}) td={{start-{PULSE_LEAD:.6e}}}\n")


def run_model(folder, pattern):
    """Compiles the model with Icarus and runs it over the reference's pattern."""
    binary = os.path.join(folder, "basil_model.vvp")
    record = os.path.join(folder, "basil_model_run.txt")
    if os.path.exists(record):
        os.remove(record)
    start, quarter, periods = pattern
    steps = [
        ["iverilog", "-g2012", "-o", binary, *SOURCES],
        ["vvp", "-n", binary, f"+vdd={os.environ['SIGNOFF_VDD']}", f"+vhi={os.environ['SIGNOFF_VHI']}",
         f"+vmid={os.environ['SIGNOFF_VMID']}", f"+start={start:.9e}", f"+quarter={quarter:.9e}",
         f"+periods={periods}", f"+sample={STEP:.3e}", f"+record={record}"],
    ]
    for command in steps:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise BenchError(f"{command[0]} failed: {(result.stdout + result.stderr).strip()}")
    return load(record, MODEL)


def pattern_of(data):
    """Start, quarter period and periods of the return-to-mid pattern in a record."""
    steps = model.commands(data)
    if len(steps) % 4 or [level for _, level in steps] != ["up", "mid", "down", "mid"] * (len(steps) // 4):
        raise WaveformError("the record does not hold whole periods of up, mid, down, mid")
    return steps[0][0], float(np.median(np.diff([when for when, _ in steps]))), len(steps) // 4


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    params = os.path.join(folder, PARAMS)
    if os.path.exists(params):
        os.remove(params)
    try:
        # block runs
        chain = simulate("model_chain", CHAIN, folder)
        steps = model.chain_steps(chain)
        breaks = model.break_times(chain, steps)
        write_pulses(os.path.join(folder, "model_pulses.inc"), chain, steps)
        stage = simulate("model_stage", STAGE, folder)

        values = model.extract(chain, stage, LOAD_R, LOAD_C, STEP)
        model.write_params(params, values,
                           f"written by python3 -m model.bench from the block runs at corner {corner}")
        for name in model.PARAMETERS:
            print(f"{name}: {values[name]:.4g}")

        # transistors and model over the same pattern
        pulser = simulate("model_pulser", PULSER, folder)
        pattern = pattern_of(pulser)
        behaviour = run_model(folder, pattern)
        transistors = model.rising_edges(pulser)
        mine = model.rising_edges(behaviour)
        error = model.rise_error(mine, transistors)
        for (name, seconds), (_, reference) in zip(mine, transistors):
            print(f"{name}: model {seconds * 1e9:.4g} ns, transistors {reference * 1e9:.4g} ns")

        start, quarter, periods = pattern
        last = start + (periods - 1) * 4 * quarter
        time, energy = behaviour["time"], behaviour["energy"]
        model_energy = value_at(time, energy, last + 4 * quarter) - value_at(time, energy, last)
        transistor_energy = transmit.energy(pulser, last, last + 4 * quarter)
    except (BenchError, WaveformError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    print(f"break_min_ns = {min(breaks) * 1e9:.6g}")
    print(f"break_max_ns = {max(breaks) * 1e9:.6g}")
    print(f"chain_energy_pj = {4 * values['energy_pulse'] * 1e12:.6g}")
    print(f"rise_error_pct = {error:.6g}")
    print(f"model_rise_ns = {max(seconds for _, seconds in mine) * 1e9:.6g}")
    print(f"transistor_rise_ns = {max(seconds for _, seconds in transistors) * 1e9:.6g}")
    print(f"model_energy_pj = {model_energy * 1e12:.6g}")
    print(f"transistor_energy_pj = {transistor_energy * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
