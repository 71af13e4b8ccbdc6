import math
from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError, average, crossing, integral, value_at

COLUMNS = ["out", "vhi", "vmid", "vdd", "ivhi", "ivmid", "ivdd", "ipu", "imid", "ipd", "iload",
           "up", "mid", "down", "bst", "s"]
LEVELS = ("down", "mid", "up")
VDD_VALID = 1.0
LEG_OFF = 10e-6
SETTLE_WINDOW = 2e-9


@dataclass
class Segment:
    level: str
    start: float
    end: float


def segments(data):
    """Split the record into commanded levels, from the three one-hot commands at VDD/2."""
    powered = data["vdd"] > VDD_VALID
    high = {level: powered & (data[level] > 0.5 * data["vdd"]) for level in LEVELS}
    state = np.full(len(data["time"]), "none", dtype=object)
    for level in LEVELS:
        others = [high[other] for other in LEVELS if other != level]
        state[high[level] & ~others[0] & ~others[1]] = level

    result = []
    start = 0
    for index in range(1, len(state) + 1):
        if index == len(state) or state[index] != state[start]:
            result.append(Segment(state[start], data["time"][start], data["time"][index - 1]))
            start = index
    return result


def target(data, level, when):
    if level == "up":
        return value_at(data["time"], data["vhi"], when)
    if level == "mid":
        return value_at(data["time"], data["vmid"], when)
    return 0.0


def settled(data, segment):
    return average(data["time"], data["out"], segment.end - SETTLE_WINDOW, segment.end)


def burst(data):
    """The commanded segments from the one before the first up command to the end of the record."""
    parts = []
    for segment in segments(data):
        if segment.level == "none":
            continue
        if parts and parts[-1].level == segment.level:
            parts[-1].end = segment.end
        else:
            parts.append(segment)
    first = next((index for index, segment in enumerate(parts) if segment.level == "up"), None)
    if first is None:
        raise WaveformError("no up command in the record")
    return parts[first - 1:] if first > 0 else parts


def levels_ok(data, parts, tolerance):
    for segment in parts:
        swing = value_at(data["time"], data["vhi"], segment.end)
        if abs(settled(data, segment) - target(data, segment.level, segment.end)) > tolerance * swing:
            return 0
    return 1


def edges(data, parts, span=1):
    """10-90 % times of every edge across span level steps (1 adjacent, 2 full swing), as (from, to, seconds)."""
    time, out = data["time"], data["out"]
    result = []
    for before, after in zip(parts, parts[1:]):
        if abs(LEVELS.index(before.level) - LEVELS.index(after.level)) != span:
            continue
        low, high = settled(data, before), settled(data, after)
        step = abs(target(data, after.level, after.end) - target(data, before.level, before.end))
        if abs(high - low) < 0.5 * step:
            raise WaveformError(f"edge {before.level} to {after.level} at {after.start:.4g} s moves only "
                                f"{abs(high - low):.3g} V of {step:.3g} V")
        rising = high > low
        ten = low + 0.1 * (high - low)
        ninety = low + 0.9 * (high - low)
        first = crossing(time, out, ten, before.end, after.end, rising)
        last = crossing(time, out, ninety, before.end, after.end, rising)
        if math.isnan(first) or math.isnan(last):
            raise WaveformError(f"edge {before.level} to {after.level} at {after.start:.4g} s never completes")
        result.append((before.level, after.level, last - first))
    if not result:
        raise WaveformError("no edge between adjacent levels" if span == 1 else "no full-swing edge")
    return result


def swing(data, parts):
    ups = [settled(data, segment) for segment in parts if segment.level == "up"]
    downs = [settled(data, segment) for segment in parts if segment.level == "down"]
    if not ups or not downs:
        raise WaveformError("the burst needs both an up and a down level for the swing")
    return min(ups) - max(downs)


def periods(parts):
    starts = [segment.start for segment in parts if segment.level == "up"]
    return list(zip(starts, starts[1:]))


def load_rail(data):
    """Rail voltage of the leg that carries the largest current at each instant, zero where none does."""
    legs = np.abs(np.vstack([data["ipu"], data["imid"], data["ipd"]]))
    largest = np.argmax(legs, axis=0)
    on = legs.max(axis=0) >= LEG_OFF
    rails = np.vstack([data["vhi"], data["vmid"], np.zeros_like(data["vhi"])])
    return np.where(on, rails[largest, np.arange(legs.shape[1])], 0.0)


def energy(data, start, end):
    """Supply energy over [start, end], less the energy that the conducting leg's rail gives the load."""
    time = data["time"]
    supplied = sum(
        integral(time, data[rail] * data["i" + rail], start, end) for rail in ("vhi", "vmid", "vdd")
    )
    return supplied - integral(time, load_rail(data) * data["iload"], start, end)


def second_leg(data):
    """The second-largest of the three leg currents, zero wherever it is below LEG_OFF."""
    legs = np.sort(np.abs(np.vstack([data["ipu"], data["imid"], data["ipd"]])), axis=0)
    return np.where(legs[1] >= LEG_OFF, legs[1], 0.0)


def overlap(data, start, end, second=None):
    """Charge carried by the second-largest leg current over [start, end]."""
    return integral(data["time"], second_leg(data) if second is None else second, start, end)


def crowbar(data, parts):
    """Largest charge, over the edges, carried by the second-largest leg current."""
    second = second_leg(data)
    return max(overlap(data, before.end, min(after.end, after.start + 50e-9), second)
               for before, after in zip(parts, parts[1:]))


def bootstrap(data, parts, window=30e-9):
    time = data["time"]
    lowest = math.inf
    for segment in parts[1:]:
        if segment.level != "mid":
            continue
        inside = (time >= segment.start) & (time <= min(segment.end, segment.start + window))
        lowest = min(lowest, float(np.min(data["bst"][inside] - data["s"][inside])))
    if math.isinf(lowest):
        raise WaveformError("no mid turn-on in the record")
    return lowest


def figures(data, tolerance=0.05):
    """Every figure of the burst that can be measured, and the reasons for those that cannot."""
    parts = burst(data)
    window = data["time"] >= parts[0].start
    steady = periods(parts)
    measures = {
        "levels_ok": lambda: levels_ok(data, parts, tolerance),
        "edge_ns": lambda: max(edge[2] for edge in edges(data, parts)) * 1e9,
        "swing_v": lambda: swing(data, parts),
        "energy_pj": lambda: energy(data, *steady[-1]) * 1e12 if len(steady) >= 2 else _no_period(),
        "min_bootstrap_v": lambda: bootstrap(data, parts),
        "peak_s_vmid_v": lambda: float(np.max(data["s"][window] - data["vmid"][window])),
        "peak_s_out_v": lambda: float(np.max(data["s"][window] - data["out"][window])),
        "crowbar_pc": lambda: crowbar(data, parts) * 1e12,
    }
    return measure_all(measures)


def measure_all(measures):
    """Each named measure's value, and the reasons of those that raise."""
    values, errors = {}, []
    for name, measure in measures.items():
        try:
            values[name] = measure()
        except WaveformError as error:
            errors.append(f"{name}: {error}")
    return values, errors


def _no_period():
    raise WaveformError("fewer than three up commands, so no steady period")
