import math

import numpy as np

from . import transmit
from .waveform import WaveformError, average, crossing, integral, value_at

LEVELS = ("up", "mid", "down")
EDGES = ("mid_up", "up_mid", "mid_down", "down_mid")
RISING = ("mid_up", "down_mid")
SETTLE_WINDOW = 2e-9
PARAMETERS = ("step", "r_load", "c_load", "r_up", "r_mid", "r_down",
              *(f"tau_{edge}" for edge in EDGES), *(f"delay_{edge}" for edge in EDGES),
              *(f"energy_{edge}" for edge in EDGES), "energy_pulse")


def transitions(time, values, threshold):
    """(time, rising) of every crossing of threshold, interpolated between samples."""
    found = []
    for index in np.nonzero((values[:-1] > threshold) != (values[1:] > threshold))[0]:
        before, after = values[index], values[index + 1]
        fraction = (threshold - before) / (after - before)
        found.append((float(time[index] + fraction * (time[index + 1] - time[index])), bool(after > threshold)))
    return found


def pulses(time, values, threshold):
    """(rise, fall) times of every pulse above threshold."""
    found, rise = [], None
    for when, rising in transitions(time, values, threshold):
        if rising:
            rise = when
        elif rise is not None:
            found.append((rise, when))
            rise = None
    if rise is not None:
        raise WaveformError(f"a pulse that rose at {rise:.4g} s is still high at the end of the record")
    return found


def commands(data):
    """(time, level) of every command that rises from the first up on, at VDD/2 with VDD valid."""
    found = []
    half = 0.5 * data["vdd"]
    valid = data["vdd"] > transmit.VDD_VALID
    for level in LEVELS:
        for when, rising in transitions(data["time"], np.where(valid, data[level] - half, -1.0), 0.0):
            if rising:
                found.append((when, level))
    found.sort()
    first = next((index for index, (_, level) in enumerate(found) if level == "up"), None)
    if first is None:
        raise WaveformError("no up command in the record")
    return found[first:]


def edge_name(before, after):
    name = f"{before}_{after}"
    if name not in EDGES:
        raise WaveformError(f"{before} to {after} is not an edge between adjacent levels")
    return name


def exponential(time, out, begin, end, before, after):
    """Start and time constant of the exponential from before to after that, measured like out, crosses
    10 % and 90 % of its step where out does."""
    rising = after > before
    first = crossing(time, out, before + 0.1 * (after - before), begin, end, rising)
    last = crossing(time, out, before + 0.9 * (after - before), begin, end, rising)
    if math.isnan(first) or math.isnan(last):
        raise WaveformError(f"the edge after {begin:.4g} s never completes")

    # the settled level is read just before the next command, where an exponential still lacks a fraction
    # (residual) of its step, and that moves its own 10 and 90 % points
    residual = 0.0
    for _ in range(50):
        low = -math.log(1.0 - 0.1 * (1.0 - residual))
        high = -math.log(1.0 - 0.9 * (1.0 - residual))
        tau = (last - first) / (high - low)
        start = first - tau * low
        window = min(SETTLE_WINDOW, end - start)
        residual = tau / window * (math.exp(-(end - window - start) / tau) - math.exp(-(end - start) / tau))
    return start, tau


def on_resistance(rail, level, load):
    """Resistance from the rail that holds level against a load returned to ground."""
    if not 0.0 < level < rail:
        raise WaveformError(f"level {level:.4g} V does not lie between ground and the {rail:.4g} V rail")
    return load * (rail - level) / level


def set_pulses(data, threshold):
    """Set pulses of every leg in time order, as (rise, level)."""
    found = [(rise, level) for level in LEVELS
             for rise, _ in pulses(data["time"], data[f"set_{level}"], threshold)]
    return sorted(found)


def chain_steps(chain):
    """Each pattern step of the command-chain run as (command time, level, set pulse time of its leg)."""
    threshold = 0.5 * chain["vmid"][-1]
    sets = set_pulses(chain, threshold)
    steps = []
    for when, level in commands(chain):
        rise = next((rise for rise, leg in sets if leg == level and rise > when), None)
        if rise is None:
            raise WaveformError(f"no set pulse of the {level} leg after its command at {when:.4g} s")
        steps.append((when, level, rise))
    return steps


def break_times(chain, steps):
    """Break before make of each pattern step: its own set pulse less the last reset pulse that the command
    started on the legs it turns off."""
    threshold = 0.5 * chain["vmid"][-1]
    resets = {level: [rise for rise, _ in pulses(chain["time"], chain[f"rst_{level}"], threshold)]
              for level in LEVELS}
    found = []
    for when, level, rise in steps:
        latest = []
        for other in LEVELS:
            if other == level:
                continue
            first = next((reset for reset in resets[other] if reset > when), None)
            if first is None:
                raise WaveformError(f"no reset pulse of the {other} leg after the {level} command at {when:.4g} s")
            latest.append(first)
        found.append(rise - max(latest))
    return found


def pulse_energy(chain, steps, quarter):
    """Chain energy over the last period, shared among the command pulses in it."""
    start = steps[-4][0]
    end = start + 4 * quarter
    energy = sum(integral(chain["time"], chain[rail] * chain["i" + rail], start, end) for rail in ("vdd", "vmid"))
    return energy / 4


def extract(chain, stage, load, capacitance, step):
    """Parameters of the model from the command chain and the output stage at one corner."""
    steps = chain_steps(chain)
    if len(steps) < 4:
        raise WaveformError(f"{len(steps)} pattern steps in the chain record, fewer than one period")
    quarter = float(np.median(np.diff([when for when, _, _ in steps])))
    # the pattern's set pulses are the last ones of both runs
    stage_sets = set_pulses(stage, 0.5 * stage["vmid"][-1])[-len(steps):]
    if [level for _, level in stage_sets] != [level for _, level, _ in steps]:
        raise WaveformError("the output stage did not receive the chain's set pulses in the chain's order")
    shift = {rise: stage_rise for (_, _, rise), (stage_rise, _) in zip(steps, stage_sets)}

    time, out = stage["time"], stage["out"]
    rails = {"up": stage["vhi"][-1], "mid": stage["vmid"][-1], "down": 0.0}
    # the stage run has no commands, so each is placed as far ahead of its set pulse as in the chain
    moments = [shift[rise] - (rise - when) for when, _, rise in steps] + [time[-1]]
    values = {"step": step, "r_load": load, "c_load": capacitance}
    levels = {}
    previous = "mid"
    for index, (_, level, _) in enumerate(steps):
        begin, end = moments[index], moments[index + 1]
        before = average(time, out, begin - SETTLE_WINDOW, begin)
        after = average(time, out, end - SETTLE_WINDOW, end)
        edge = edge_name(previous, level)
        start, tau = exponential(time, out, begin, end, before, after)
        values[f"tau_{edge}"] = tau
        values[f"delay_{edge}"] = start - begin
        values[f"energy_{edge}"] = transmit.energy(stage, begin, begin + quarter)
        levels[level] = after
        if edge == "mid_down":
            # the load returns to the pull-down's own rail, so its on-resistance comes from its current late in the fall
            late = crossing(time, out, before + 0.95 * (after - before), begin, end, False)
            values["r_down"] = value_at(time, out, late) / value_at(time, stage["ipd"], late)
        previous = level

    values["r_up"] = on_resistance(rails["up"], levels["up"], load)
    values["r_mid"] = on_resistance(rails["mid"], levels["mid"], load)
    values["energy_pulse"] = pulse_energy(chain, steps, quarter)
    bad = [name for name in PARAMETERS if not values.get(name, 0.0) > 0.0]
    if bad:
        raise WaveformError(f"parameters missing or not positive: {', '.join(bad)}")
    return values


def write_params(path, values, first_line):
    with open(path, "w") as handle:
        handle.write(f"# {first_line}\n")
        for name in PARAMETERS:
            handle.write(f"{name} {values[name]:.6e}\n")


def rising_edges(data):
    """10-90 % times of the rising edges (mid to up, down to mid) of a burst, in order."""
    return [(f"{before}_{after}", seconds) for before, after, seconds in transmit.edges(data, transmit.burst(data))
            if f"{before}_{after}" in RISING]


def rise_error(model, transistors):
    """Worst |model - transistors| / transistors over matching rising edges, in percent."""
    if not transistors or [name for name, _ in model] != [name for name, _ in transistors]:
        raise WaveformError("the model and the transistors do not give the same rising edges")
    return max(abs(mine - theirs) / theirs for (_, mine), (_, theirs) in zip(model, transistors)) * 100
