from dataclasses import dataclass

import numpy as np

from .powerup import RELEASE_VDD, RELEASE_VMID, RELEASE_WINDOW, VDD_MIN, VHI_MIN, VMID_TOLERANCE
from .transmit import LEG_OFF, LEVELS
from .waveform import WaveformError, average

COLUMNS = ["out", "vdd", "vmid", "vhi", "floor", "ivdd", "ivmid", "ivhi", "iload", "ipu", "imid", "ipd",
           "up", "mid", "down"]
SETTLE_TOLERANCE = 0.05
STRESS_LIMIT = 5.5
# the slow corner's rails sit exactly on the specification's minima, less the drop across the board's 1 ohm
SOURCE_DROP = 1e-3


@dataclass
class Case:
    rail: str
    depth: str
    mode: str
    low_edge: bool = False
    low: float = 2e-6

    @property
    def name(self):
        return "_".join([self.rail, self.depth, self.mode] + (["low_edge"] if self.low_edge else [])
                        + ([f"hold_{self.low * 1e6:.3g}us"] if self.low != 2e-6 else []))


# the brownout deck's events, numbered from 1 in this order
CASES = [Case(rail, depth, mode) for rail in ("vdd", "vmid", "vhi") for depth in ("drop", "sag")
         for mode in ("receive", "transmit")]
CASES += [Case("vmid", depth, mode, low_edge=True) for depth in ("drop", "sag") for mode in ("receive", "transmit")]
CASES += [Case("vmid", "drop", "receive", low_edge=True, low=20e-6),
          Case("vmid", "sag", "transmit", low_edge=True, low=20e-6)]
FALL = 3e-6
RAMP = 1e-6
# the record runs this long past the rail's return, which covers settling and the last microsecond's current
TAIL = 3e-6


def case(event):
    """The brownout case of an event number as the deck's parameter gives it."""
    try:
        value = float(event)
    except (TypeError, ValueError) as error:
        raise WaveformError(f"event {event!r} is not a case number") from error
    if not 1 <= value <= len(CASES) or value != round(value):
        raise WaveformError(f"event {event!r} is not a case number from 1 to {len(CASES)}")
    number = int(round(value))
    return CASES[number - 1]


def check_case(data, found, timeline):
    """Fails unless the record shows the case's rail at its depth and VMID at its level, so deck and table agree."""
    time = data["time"]
    before = (time >= timeline.fall - 0.5e-6) & (time < timeline.fall)
    bottom = (time > timeline.fall + timeline.ramp + 0.1e-6) & (time < timeline.rise)
    if not before.any() or not bottom.any():
        raise WaveformError("record too short for its case")
    depth = {"drop": 0.0, "sag": 0.5}[found.depth]
    for rail in ("vdd", "vmid", "vhi"):
        level = np.mean(data[rail][bottom]) / np.mean(data[rail][before])
        expected = depth if rail == found.rail else 1.0
        if abs(level - expected) > 0.1:
            raise WaveformError(f"{found.name}: {rail} at {level:.2f} of its value through the hold, "
                                f"expected {expected:.2f}")
    ratio = np.mean(data["vmid"][before]) / np.mean(data["vhi"][before] / 2)
    expected = 0.95 if found.low_edge else 1.0
    if abs(ratio - expected) > 0.01:
        raise WaveformError(f"{found.name}: VMID at {ratio:.3f} of VHI/2, expected {expected:.2f}")


def timeline(found):
    # rounded to the picosecond, or the sum lands a hair past the deck's own stop time
    return Timeline(FALL, RAMP, found.low, round(FALL + 2 * RAMP + found.low + TAIL, 12))


@dataclass
class Timeline:
    fall: float
    ramp: float
    low: float
    stop: float

    @property
    def rise(self):
        return self.fall + self.ramp + self.low


@dataclass
class Recovery:
    shoot_a: float
    leg_a: float
    settle_s: float
    settled: bool
    floor_peak_v: float
    floor_over_s: float
    held: int


def rails_valid(data):
    half = data["vhi"] / 2
    return ((data["vdd"] >= VDD_MIN - SOURCE_DROP) & (data["vhi"] >= VHI_MIN - SOURCE_DROP)
            & (np.abs(data["vmid"] - half) <= VMID_TOLERANCE * half))


def release_floor(data):
    return ((data["vdd"] >= RELEASE_VDD) & (data["vmid"] >= RELEASE_VMID)
            & (np.abs(data["vmid"] - data["vhi"] / 2) <= RELEASE_WINDOW * data["vhi"]))


def regained(data, condition, after, name):
    """Time from which condition holds to the end of the record, once it has been lost after a given time."""
    time = data["time"]
    lost = np.flatnonzero(~condition)
    if len(lost) == 0 or time[lost[-1]] < after:
        raise WaveformError(f"{name} never lost after {after:.4g} s")
    if lost[-1] == len(time) - 1:
        raise WaveformError(f"{name} never regained")
    return float(time[lost[-1] + 1])


def largest(data, names, start, end):
    if end <= start:
        return 0.0
    inside = (data["time"] >= start) & (data["time"] <= end)
    return float(max(np.max(np.abs(data[name][inside])) for name in names))


def delivered(data, start, end):
    """Current that the rails deliver over [start, end], less the load current of the leg that carries it."""
    legs = np.abs(np.vstack([data["ipu"], data["imid"], data["ipd"]]))
    leader = np.where(legs.max(axis=0) >= LEG_OFF, np.argmax(legs, axis=0), -1)
    time = data["time"]
    vhi = average(time, data["ivhi"] - np.where(leader == 0, data["iload"], 0.0), start, end)
    vmid = average(time, data["ivmid"] - np.where(leader == 1, data["iload"], 0.0), start, end)
    vdd = average(time, data["ivdd"], start, end)
    return max(vhi, 0.0) + max(vmid, 0.0) + max(vdd, 0.0)


def held_level(data, timeline):
    """1 when OUT keeps the level of the last command given while VDD was still up, through the low hold."""
    time = data["time"]
    powered = np.flatnonzero((data["vdd"] >= RELEASE_VDD) & (time <= timeline.fall + timeline.ramp))
    if len(powered) == 0:
        raise WaveformError("vdd never up before the event")
    last = powered[-1]
    asserted = [level for level in LEVELS if data[level][last] > 0.5 * data["vdd"][last]]
    if len(asserted) != 1:
        raise WaveformError(f"no single command as vdd fell ({', '.join(asserted) or 'none'})")
    inside = (time >= timeline.fall + timeline.ramp) & (time <= timeline.rise)
    target = {"up": data["vhi"], "mid": data["vmid"], "down": np.zeros_like(time)}[asserted[0]][inside]
    return int(np.all(np.abs(data["out"][inside] - target) <= SETTLE_TOLERANCE * data["vhi"][inside]))


def recovery(data, timeline, rail):
    """The power-up definitions applied from the bottom of the event, when the rail starts to return.

    A VDD loss keeps the legs as they were by design, so the legs-off figure covers VHI and VMID events only.
    """
    time = data["time"]
    if time[-1] < timeline.stop * (1 - 1e-6):
        raise WaveformError(f"record ends at {time[-1]:.4g} s, before {timeline.stop:.4g} s")
    valid_back = regained(data, rails_valid(data), timeline.fall, "valid rails")
    floor_back = regained(data, release_floor(data), timeline.fall, "release floor")

    leg = 0.0
    if rail != "vdd":
        leg = max(largest(data, ["ipu", "imid", "ipd"], timeline.rise, floor_back),
                  largest(data, ["ipu", "ipd"], timeline.rise, valid_back))

    outside = (np.abs(data["out"] - data["vmid"]) > SETTLE_TOLERANCE * data["vmid"]) & (time >= valid_back)
    settled = not outside[-1]
    settle = float(time[np.flatnonzero(outside)[-1]]) - valid_back if outside.any() else 0.0

    shoot = max(delivered(data, timeline.rise - 1e-6, timeline.rise),
                delivered(data, timeline.stop - 1e-6, timeline.stop))

    event = time >= timeline.fall
    stress = data["vhi"] - data["floor"]
    over = np.where(stress > STRESS_LIMIT, 1.0, 0.0)
    floor_over = float(np.trapezoid(over[event], time[event]))

    held = held_level(data, timeline) if rail == "vdd" else 1
    return Recovery(shoot, leg, max(settle, 0.0), settled, float(np.max(stress[event])), floor_over, held)
