import json
import math
import re


class ReportError(Exception):
    pass


def flow_variables(text, names):
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise ReportError(f"flow variables not printed: {', '.join(missing)}")
    return found


def drc_violations(text):
    """Markers in a detailed-route DRC report; an empty report is a clean design."""
    lines = [line for line in text.splitlines() if line.strip()]
    count = sum(line.startswith("violation type:") for line in lines)
    if lines and count == 0:
        raise ReportError("DRC report holds no violation records")
    return count


def antenna_violations(log):
    """Violating pins, as check_antennas logs them (ANT-0001, with ANT-0002 for nets)."""
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations", log)
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log)
    if len(pins) != 1 or len(nets) != 1:
        raise ReportError("check_antennas did not report its pin and net counts once each")
    pins, nets = int(pins[0]), int(nets[0])
    if pins < nets:
        raise ReportError(f"{nets} violating nets but only {pins} violating pins")
    return pins


def worst_slacks(text):
    """Worst setup and hold slack in ns from report_worst_slack -max and -min."""
    slacks = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.MULTILINE):
        if kind in slacks:
            raise ReportError(f"worst {kind} slack reported twice")
        try:
            slacks[kind] = float(value)
        except ValueError:
            raise ReportError(f"worst {kind} slack is not a number: {value}") from None
        if not math.isfinite(slacks[kind]):
            raise ReportError(f"no constrained {kind} path (slack {value})")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise ReportError(f"worst {kind} slack not reported")
    return slacks["max"], slacks["min"]


def annotated_pins(log):
    """Pins that read_vcd annotated; a VCD clock period off the SDC's is an error."""
    if re.search(r"STA-145[0-3]", log):
        raise ReportError("read_vcd warned about the VCD (empty, unparsed bus or clock period off the SDC)")
    found = re.findall(r"^Annotated (\d+) pin activities", log, re.MULTILINE)
    if len(found) != 1:
        raise ReportError("read_vcd did not report its annotation")
    count = int(found[0])
    if count == 0:
        raise ReportError("read_vcd annotated no pin")
    return count


def total_power(text):
    """Total power in W from report_power -format json."""
    try:
        total = json.loads(text)["Total"]["total"]
    except (ValueError, KeyError, TypeError):
        raise ReportError("power report has no total") from None
    if not isinstance(total, (int, float)) or not math.isfinite(total) or total <= 0:
        raise ReportError(f"power report total is not a positive number: {total}")
    return float(total)


def nominal_voltage(liberty):
    found = re.findall(r"^\s*nom_voltage\s*:\s*([0-9.eE+-]+)\s*;", liberty, re.MULTILINE)
    if len(found) != 1:
        raise ReportError("Liberty gives no single nom_voltage")
    volts = float(found[0])
    if not 0.5 < volts < 5.0:
        raise ReportError(f"Liberty nom_voltage {volts} V is out of range")
    return volts


def supply_current_ua(power_w, volts):
    return power_w / volts * 1e6
