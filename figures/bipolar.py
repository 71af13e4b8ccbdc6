import numpy as np

from . import transmit
from .waveform import WaveformError

COLUMNS = ["out", "vhi", "vmid", "vdd", "ipu", "imid", "ipd", "up", "mid", "down"]
HOLD_DELAY = 50e-9
HOLD_LENGTH = 200e-9


def pattern(data):
    """The burst's segments, which must be mid, then up and down in turn, then mid."""
    parts = transmit.burst(data)
    levels = [segment.level for segment in parts]
    inner = levels[1:-1]
    alternating = all(level == ("up", "down")[index % 2] for index, level in enumerate(inner))
    if levels[0] != "mid" or levels[-1] != "mid" or len(inner) < 2 or len(inner) % 2 or not alternating:
        raise WaveformError(f"not a bipolar burst: {' '.join(levels)}")
    return parts


def held(data, segment, tolerance):
    """1 if the output stays within tolerance of VMID, as a fraction of VHI, from HOLD_DELAY into the segment."""
    time = data["time"]
    if segment.end - segment.start < HOLD_DELAY + HOLD_LENGTH:
        raise WaveformError(f"mid after the burst lasts {(segment.end - segment.start) * 1e9:.3g} ns in the record, "
                            f"too short to judge its hold")
    inside = (time >= segment.start + HOLD_DELAY) & (time <= segment.end)
    error = np.abs(data["out"][inside] - data["vmid"][inside])
    return int(np.all(error <= tolerance * data["vhi"][inside]))


def levels_ok(data, parts, tolerance):
    return int(transmit.levels_ok(data, parts, tolerance) and held(data, parts[-1], tolerance))


def full_swings(data, parts):
    """Slowest 10-90 % full-swing rise and fall, s."""
    found = transmit.edges(data, parts, span=2)
    rises = [seconds for _, after, seconds in found if after == "up"]
    falls = [seconds for _, after, seconds in found if after == "down"]
    if not rises or not falls:
        raise WaveformError("the burst needs a full-swing rise and fall, so at least two periods")
    return max(rises), max(falls)


def figures(data, tolerance=0.05):
    """Every figure of the burst that can be measured, and the reasons for those that cannot."""
    parts = pattern(data)
    measures = {
        "levels_ok": lambda: levels_ok(data, parts, tolerance),
        "overlap_pc": lambda: transmit.crowbar(data, parts) * 1e12,
        "rise_ns": lambda: full_swings(data, parts)[0] * 1e9,
        "fall_ns": lambda: full_swings(data, parts)[1] * 1e9,
    }
    return transmit.measure_all(measures)
