from dataclasses import dataclass

import numpy as np

from .transmit import LEVELS, overlap, second_leg
from .waveform import WaveformError, average, value_at

COLUMNS = ["out", "vdd", "vmid", "vhi", "ipu", "imid", "ipd", "up", "mid", "down",
           "set_up", "rst_up", "set_mid", "rst_mid", "set_down", "rst_down"]
PULSES = COLUMNS[-6:]
SETTLE_WINDOW = 2e-9


@dataclass
class Event:
    start: float
    end: float
    level: str
    runt_s: float
    overlap_c: float
    state_ok: int


def commanded(data):
    """Index into LEVELS of the one-hot command at every sample, -1 where none or several are asserted."""
    high = np.vstack([data[level] > 0.5 * data["vdd"] for level in LEVELS])
    return np.where(high.sum(axis=0) == 1, np.argmax(high, axis=0), -1)


def target(data, level, when):
    return {"up": value_at(data["time"], data["vhi"], when),
            "mid": value_at(data["time"], data["vmid"], when),
            "down": 0.0}[level]


def pulse_widths(data, after):
    """Width of every complete set and reset pulse of the one-shots that starts after a given time, at half of VMID.

    Pulses during power-up are left out, since VMID is still ramping.
    """
    time = data["time"]
    widths = []
    for name in PULSES:
        high = data[name] > 0.5 * data["vmid"]
        rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
        falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
        for rise in rises[time[rises] >= after]:
            later = falls[falls > rise]
            if len(later):
                widths.append(float(time[later[0]] - time[rise]))
    return widths


def events(data, first, spacing, count, tolerance=0.05):
    """Overlap charge and final state of each runt window; the last full command sets the level."""
    time = data["time"]
    if time[-1] < first + count * spacing * (1 - 1e-9):
        raise WaveformError(f"record ends at {time[-1]:.4g} s, before the last runt window")
    state = commanded(data)
    second = second_leg(data)
    result = []
    for index in range(count):
        start = first + index * spacing
        end = start + spacing
        final = state[np.searchsorted(time, end) - 1]
        if final < 0:
            raise WaveformError(f"no single command at the end of the runt window at {start:.4g} s")
        inside = (time >= start) & (time <= end)
        off_level = (state[inside] != final).astype(float)
        runt_s = float(np.trapezoid(off_level, time[inside]))
        if runt_s <= 0.0:
            raise WaveformError(f"no runt in the window at {start:.4g} s")
        level = LEVELS[final]
        settled = average(time, data["out"], end - SETTLE_WINDOW, end)
        swing = value_at(time, data["vhi"], end)
        ok = int(abs(settled - target(data, level, end)) <= tolerance * swing)
        result.append(Event(start, end, level, runt_s, overlap(data, start, end, second), ok))
    return result
