import numpy as np
import pytest

from figures import transmit

from synthetic import VHI, VMID, record

BURST = ["up", "mid", "down", "mid"] * 3
LOAD = 1e-3
LAG = 4e-9


def legs(order):
    """Leg currents that follow the commands, with one known lag at every mid-to-up edge.

    With order "dead", the mid leg stops at the up command and the pull-up starts LAG later.
    With order "late", the mid leg goes on feeding the load for LAG before the pull-up takes over.
    With order "overlap", the pull-up starts at the command and the mid leg stops LAG later;
    meanwhile the pull-up carries twice the load current and the excess returns into VMID.
    Elsewhere exactly one leg carries the load current.
    """
    data = record(BURST, ramps=[10e-9])
    time = data["time"]
    parts = transmit.burst(data)
    for before, part in zip(parts, parts[1:] + [None]):
        inside = (time >= part.start) & (time <= part.end) if part else None
        if part is None:
            break
        if part.level == "up":
            data["ipu"][inside] = LOAD
            data["iload"][inside] = LOAD
        elif part.level == "down":
            data["ipd"][inside] = LOAD
            data["iload"][inside] = -LOAD
        else:
            sign = -1.0 if before.level == "up" else 1.0
            data["imid"][inside] = sign * LOAD
            data["iload"][inside] = sign * LOAD
        if part.level == "up" and before.level == "mid":
            lag = (time >= part.start) & (time < part.start + LAG)
            if order == "dead":
                data["ipu"][lag] = 0.0
                data["iload"][lag] = 0.0
            elif order == "late":
                data["ipu"][lag] = 0.0
                data["imid"][lag] = LOAD
            else:
                data["ipu"][lag] = 2 * LOAD
                data["imid"][lag] = -LOAD
                data["iload"][lag] = LOAD
    data["ivhi"] = data["ipu"].copy()
    data["ivmid"] = data["imid"].copy()
    return data, transmit.periods(parts)[-1]


def test_dead_time_costs_nothing():
    data, (start, end) = legs("dead")
    assert transmit.energy(data, start, end) == pytest.approx(0.0, abs=1e-15)


def test_overlap_costs_the_crowbar_between_the_rails():
    data, (start, end) = legs("overlap")
    assert transmit.energy(data, start, end) == pytest.approx((VHI - VMID) * LOAD * LAG, rel=0.05)


def test_a_late_leg_costs_nothing():
    data, (start, end) = legs("late")
    assert transmit.energy(data, start, end) == pytest.approx(0.0, abs=1e-15)


def test_attribution_by_command_would_differ():
    data, (start, end) = legs("late")
    time = data["time"]
    by_command = np.where(data["up"] > 0.9, VHI, np.where(data["mid"] > 0.9, VMID, 0.0))
    supplied = np.trapezoid((VHI * data["ivhi"] + VMID * data["ivmid"])[(time >= start) & (time <= end)],
                            time[(time >= start) & (time <= end)])
    naive = supplied - np.trapezoid((by_command * data["iload"])[(time >= start) & (time <= end)],
                                    time[(time >= start) & (time <= end)])
    assert abs(naive - transmit.energy(data, start, end)) > 0.5 * (VHI - VMID) * LOAD * LAG


def test_dead_time_attributes_nothing():
    data, _ = legs("dead")
    part = [part for part in transmit.burst(data) if part.level == "up"][1]
    gap = (data["time"] > part.start + 0.5e-9) & (data["time"] < part.start + LAG - 0.5e-9)
    assert np.all(transmit.load_rail(data)[gap] == 0.0)


def test_energy_counts_other_supply_current():
    data, (start, end) = legs("dead")
    data["ivdd"][:] = 2e-6
    assert transmit.energy(data, start, end) == pytest.approx(1.8 * 2e-6 * (end - start), rel=1e-3)


@pytest.mark.parametrize("first, second", [("ipu", "imid"), ("imid", "ipu")])
def test_larger_leg_wins_in_either_order(first, second):
    data, _ = legs("dead")
    for name in ("ipu", "imid", "ipd"):
        data[name][:] = 0.0
    data[first][:] = 3e-3
    data[second][:] = 1e-3
    expected = VHI if first == "ipu" else VMID
    assert np.all(transmit.load_rail(data) == expected)
