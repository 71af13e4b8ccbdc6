import numpy as np

from .supply import quiescent
from .waveform import WaveformError, average, load

# record column, and the sign that turns it into the current that the rail delivers or the leg carries
RECORD = {
    "vdd": ("vdd_src", 1), "vmid": ("vmid_src", 1), "vhi": ("vhi_src", 1), "out": ("out", 1),
    "ivdd": ("vvdd#branch", -1), "ivmid": ("vvmid#branch", -1), "ivhi": ("vvhi#branch", -1),
    "iload": ("vload#branch", 1),
    "ipu": ("vpullup#branch", 1),
    "imid": ("@m.xdut.xmidsw.xmb.msky130_fd_pr__nfet_g5v0d10v5[id]", -1),
    "ipd": ("@m.xdut.xlow.xpd.msky130_fd_pr__nfet_g5v0d10v5[id]", 1),
}

# the specification's ranges
VDD_MIN = 1.62
VHI_MIN = 9.0
VMID_TOLERANCE = 0.05

# the lowest rails at which the clamp may release
RELEASE_VDD = 1.0
RELEASE_VMID = 3.5
RELEASE_WINDOW = 0.04

LEG_OFF = 10e-6
SETTLE_BAND = 0.05
SETTLE_TIME = 2e-6
SHOOT_WINDOW = 1e-6

# rails are written with seven digits, so a rail set exactly at a range's end can read a part in 1e7 low
ROUND_OFF = 1e-6


def at_least(values, limit):
    return values >= limit * (1 - ROUND_OFF)


def rails_valid(data):
    vhi, vmid = data["vhi"], data["vmid"]
    return (at_least(data["vdd"], VDD_MIN) & at_least(vhi, VHI_MIN)
            & (np.abs(vmid - vhi / 2) <= VMID_TOLERANCE * vhi / 2 * (1 + ROUND_OFF)))


def release_floor(data):
    vhi, vmid = data["vhi"], data["vmid"]
    return (at_least(data["vdd"], RELEASE_VDD) & at_least(vmid, RELEASE_VMID)
            & (np.abs(vmid - vhi / 2) <= RELEASE_WINDOW * vhi * (1 + ROUND_OFF)))


def since(time, condition, name):
    """First instant from which the condition holds to the end of the record."""
    if not condition[-1]:
        raise WaveformError(f"{name} does not hold at the end of the record")
    broken = np.nonzero(~condition)[0]
    return float(time[broken[-1] + 1] if len(broken) else time[0])


def legs_off(data):
    """Largest leg current: every leg before the release floor, pull-up and pull-down before valid rails."""
    time = data["time"]
    floor = since(time, release_floor(data), "the release floor")
    valid = since(time, rails_valid(data), "rails valid")
    every = np.max(np.abs(np.vstack([data["ipu"], data["imid"], data["ipd"]])), axis=0)
    outer = np.maximum(np.abs(data["ipu"]), np.abs(data["ipd"]))
    return float(max(np.max(every[time < floor], initial=0.0), np.max(outer[time < valid], initial=0.0)))


def settle(data):
    """Time from valid rails to the last instant at which OUT lies outside the band around VMID."""
    time = data["time"]
    valid = since(time, rails_valid(data), "rails valid")
    if time[-1] - valid <= SETTLE_TIME:
        raise WaveformError(f"the record ends {time[-1] - valid:.3g} s after the rails are valid, "
                            f"too soon to judge settling")
    outside = (np.abs(data["out"] - data["vmid"]) > SETTLE_BAND * data["vmid"]) & (time >= valid)
    if outside[-1]:
        return float(time[-1] - valid)
    return float(time[np.nonzero(outside)[0][-1]] - valid) if outside.any() else 0.0


def holds(data):
    """Ends of the intervals over which every rail stays constant for at least the averaging window."""
    time = data["time"]
    steady = np.all(np.vstack([np.diff(data[rail]) == 0 for rail in ("vdd", "vmid", "vhi")]), axis=0)
    ends, start = [], None
    for index, flat in enumerate(steady):
        if flat and start is None:
            start = time[index]
        if start is not None and (not flat or index == len(steady) - 1):
            end = time[index + 1] if flat else time[index]
            powered = any(data[rail][time <= end].max() > 0 for rail in ("vdd", "vmid", "vhi"))
            if end - start >= SHOOT_WINDOW and powered:
                ends.append(float(end))
            start = None
    if not ends:
        raise WaveformError("no hold of the rails as long as the averaging window")
    return ends


def shoot_through(data):
    """Largest rail-to-rail current, load excluded, over the last microsecond of each hold."""
    worst = 0.0
    for end in holds(data):
        means = {name: average(data["time"], data[name], end - SHOOT_WINDOW, end)
                 for name in ("ivhi", "ivmid", "ivdd", "iload")}
        worst = max(worst, quiescent(**means))
    return worst


def judge(data):
    return {"leg": legs_off(data), "shoot": shoot_through(data), "settle": settle(data)}


def read(path):
    raw = load(path, [column for column, _ in RECORD.values()])
    data = {name: sign * raw[column] for name, (column, sign) in RECORD.items()}
    data["time"] = raw["time"]
    return data


def state_good(figures):
    return figures["leg"] < LEG_OFF and figures["settle"] <= SETTLE_TIME
