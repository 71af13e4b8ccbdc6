import re
from dataclasses import dataclass

import numpy as np

KINDS = {"msky130_fd_pr__nfet_g5v0d10v5": "nfet", "msky130_fd_pr__pfet_g5v0d10v5": "pfet"}
GROUND = {"0", "gnd"}
PAIRS = {"vgs_v": ("gate", "source"), "vgd_v": ("gate", "drain"), "vds_v": ("drain", "source")}
LISTING = re.compile(r"^\s*(?:\d+\s*:\s*)?(\S+)\s+(.*)$")


class StressError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str

    @property
    def label(self):
        """The instance path as the netlist writes it, without ngspice's prefix and the kit's inner device."""
        return self.name.removeprefix("m.").rsplit(".", 1)[0]


@dataclass
class Worst:
    volts: float
    device: Device
    case: str
    time: float


def read_devices(path):
    """The g5v0d10v5 devices of an expanded ngspice listing, with their four terminals."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise StressError(f"{path}: {error.strerror}") from error

    devices = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = LISTING.match(line)
        fields = match.group(2).split() if match else []
        name = match.group(1).lower() if match else ""
        if not name.startswith("m.") or len(fields) < 5 or "=" in "".join(fields[:5]):
            raise StressError(f"{path}:{number}: not a MOS line of an expanded listing")
        kind = KINDS.get(name.rsplit(".", 1)[-1])
        if kind:
            devices.append(Device(name, kind, *(node.lower() for node in fields[:4])))
    if not devices:
        raise StressError(f"{path}: no g5v0d10v5 device")
    return devices


def read_raw(path):
    """Node voltages of one ngspice binary rawfile, as (time, {node: values})."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise StressError(f"{path}: {error.strerror}") from error

    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: no binary section")
    header = content[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    variables = []
    listing = False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(variables):
                raise StressError(f"{path}: garbled variable line {line!r}")
            variables.append((parts[1].lower(), parts[2]))
        elif line.startswith("Variables:"):
            listing = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise StressError(f"{path}: header lacks the variable or point count") from error
    if "complex" in fields.get("Flags", "") or "real" not in fields.get("Flags", ""):
        raise StressError(f"{path}: not a real-valued record")
    if count != len(variables) or points < 2:
        raise StressError(f"{path}: {len(variables)} variables listed for {count}, {points} points")
    if not variables or variables[0][1] != "time":
        raise StressError(f"{path}: the first variable is not time")

    data = content[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise StressError(f"{path}: {len(data)} bytes of data, expected {8 * count * points}")
    table = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path}: a value is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise StressError(f"{path}: time runs backwards")

    voltages = {}
    for index, (name, kind) in enumerate(variables[1:], start=1):
        if kind == "voltage":
            voltages[name.removeprefix("v(").removesuffix(")")] = table[:, index]
    return time, voltages


def worst(devices, time, voltages, case=""):
    """Largest magnitude of each terminal pair over every device and every sample of one record."""
    def column(device, terminal):
        node = getattr(device, terminal)
        if node in GROUND:
            return np.zeros_like(time)
        if node not in voltages:
            raise StressError(f"{case}: no voltage for node {node} of {device.label}")
        return voltages[node]

    result = {}
    for figure, (first, second) in PAIRS.items():
        stress = np.abs(np.column_stack([column(device, first) - column(device, second) for device in devices]))
        sample, index = np.unravel_index(np.argmax(stress), stress.shape)
        result[figure] = Worst(float(stress[sample, index]), devices[index], case, float(time[sample]))
    return result


def survey(devices, records):
    """Worst of each figure over several records, given as (case, path) pairs."""
    if not records:
        raise StressError("no record to survey")
    overall = {}
    for case, path in records:
        time, voltages = read_raw(path)
        for figure, found in worst(devices, time, voltages, case).items():
            if figure not in overall or found.volts > overall[figure].volts:
                overall[figure] = found
    return overall
