import numpy as np
import pytest

from figures import powerup
from figures.waveform import WaveformError

STEP = 1e-9
RAMP = 1e-6
HOLD = 3e-6
VDD, VMID, VHI = 1.8, 4.75, 9.5


def ramps(order=("vdd", "vmid", "vhi"), levels=None, tail=1e-6):
    """Rails ramped one after another from 0.1 us, each held before the next, all currents zero."""
    levels = levels or {"vdd": VDD, "vmid": VMID, "vhi": VHI}
    stop = 0.1e-6 + 3 * (RAMP + HOLD) + tail
    time = np.arange(0.0, stop + STEP / 2, STEP)
    data = {name: np.zeros_like(time) for name in powerup.RECORD}
    data["time"] = time
    for position, rail in enumerate(order):
        start = 0.1e-6 + position * (RAMP + HOLD)
        data[rail] = levels[rail] * np.clip((time - start) / RAMP, 0.0, 1.0)
    return data


def instant(data, rail, fraction):
    """Time at which a ramping rail passes the given fraction of its final level."""
    return float(np.interp(fraction * data[rail][-1], data[rail], data["time"]))


def pulse(data, name, amplitude, start, width=20e-9):
    inside = (data["time"] >= start) & (data["time"] < start + width)
    data[name][inside] = amplitude


def test_rails_are_valid_once_the_last_rail_reaches_its_range():
    data = ramps()
    valid = powerup.since(data["time"], powerup.rails_valid(data), "rails valid")
    # VMID at 4.75 V lies within 5 % of VHI/2 from VHI = 9.048 V, above the 9.0 V minimum
    assert valid == pytest.approx(instant(data, "vhi", 2 * VMID / 1.05 / VHI), abs=2 * STEP)


def test_a_rail_set_exactly_at_its_range_end_is_valid():
    data = ramps(levels={"vdd": 1.62, "vmid": 4.5, "vhi": 9.0})
    data["vhi"] = np.round(data["vhi"] * (1 - 1e-7), 9)
    assert powerup.rails_valid(data)[-1]


def test_vmid_off_centre_by_more_than_five_percent_is_not_valid():
    data = ramps(levels={"vdd": VDD, "vmid": VHI / 2 * 1.06, "vhi": VHI})
    with pytest.raises(WaveformError, match="rails valid"):
        powerup.settle(data)


def test_the_release_floor_comes_before_valid_rails_with_vhi_last():
    data = ramps()
    floor = powerup.since(data["time"], powerup.release_floor(data), "floor")
    # the window opens at VMID = 0.54 VHI, that is VHI = 4.75 / 0.54
    assert floor == pytest.approx(instant(data, "vhi", VMID / 0.54 / VHI), abs=2 * STEP)


def test_the_mid_switch_counts_only_before_the_release_floor():
    data = ramps()
    floor = powerup.since(data["time"], powerup.release_floor(data), "floor")
    valid = powerup.since(data["time"], powerup.rails_valid(data), "rails valid")
    pulse(data, "imid", -5e-3, (floor + valid) / 2)
    assert powerup.legs_off(data) == 0.0
    pulse(data, "imid", 7e-6, floor - 100e-9)
    assert powerup.legs_off(data) == pytest.approx(7e-6)


@pytest.mark.parametrize("first, second", [("ipu", "ipd"), ("ipd", "ipu")])
def test_the_larger_outer_leg_before_valid_rails_is_reported(first, second):
    data = ramps()
    floor = powerup.since(data["time"], powerup.release_floor(data), "floor")
    valid = powerup.since(data["time"], powerup.rails_valid(data), "rails valid")
    pulse(data, first, 12e-6, (floor + valid) / 2)
    pulse(data, second, -3e-6, 1e-6)
    pulse(data, first, 50e-6, valid + 10e-9)
    assert powerup.legs_off(data) == pytest.approx(12e-6)


def test_settling_is_timed_from_valid_rails():
    data = ramps()
    valid = powerup.since(data["time"], powerup.rails_valid(data), "rails valid")
    data["out"] = np.where(data["time"] < valid + 0.7e-6, 0.0, data["vmid"])
    assert powerup.settle(data) == pytest.approx(0.7e-6, abs=2 * STEP)


def test_an_output_still_away_from_vmid_at_the_end_gives_the_whole_record():
    data = ramps()
    valid = powerup.since(data["time"], powerup.rails_valid(data), "rails valid")
    data["out"][:] = data["vmid"] * 0.9
    assert powerup.settle(data) == pytest.approx(data["time"][-1] - valid)
    assert not powerup.state_good(powerup.judge(data))


def test_a_record_that_ends_too_soon_after_valid_rails_fails():
    data = ramps(tail=-2.5e-6)
    with pytest.raises(WaveformError, match="too soon"):
        powerup.settle(data)


@pytest.mark.parametrize("source, sink", [("ivhi", "ivmid"), ("ivmid", "ivhi")])
def test_shoot_through_takes_the_last_microsecond_of_each_hold(source, sink):
    data = ramps()
    ends = powerup.holds(data)
    assert ends == pytest.approx([4.1e-6, 8.1e-6, 13.1e-6], abs=2 * STEP)
    # 40 uA from one rail returned through another counts once; an earlier spike outside the window does not
    window = (data["time"] > ends[1] - 1e-6) & (data["time"] <= ends[1])
    data[source][window] = 40e-6
    data[sink][window] = -40e-6
    pulse(data, "ivdd", 1e-3, ends[1] - 1.5e-6)
    assert powerup.shoot_through(data) == pytest.approx(40e-6, rel=0.01)


@pytest.mark.parametrize("order", [("vdd", "vmid", "vhi"), ("vhi", "vmid", "vdd")])
def test_the_worse_hold_wins_in_either_order(order):
    data = ramps(order)
    ends = powerup.holds(data)
    for end, amplitude in zip(ends, (20e-6, 60e-6, 30e-6)):
        data["ivhi"][(data["time"] > end - 1e-6) & (data["time"] <= end)] = amplitude
    assert powerup.shoot_through(data) == pytest.approx(60e-6, rel=0.01)


def test_a_record_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time out vdd_src\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(WaveformError, match="no column"):
        powerup.read(path)


def test_a_garbled_record_fails(tmp_path):
    columns = [column for column, _ in powerup.RECORD.values()]
    path = tmp_path / "record.txt"
    path.write_text(" ".join(["time", *columns]) + "\n" + " ".join(["0"] * 12) + "\n"
                    + " ".join(["1e-9"] + ["nan?"] * 11) + "\n")
    with pytest.raises(WaveformError):
        powerup.read(path)


def test_a_record_reads_with_the_rails_signs():
    columns = [column for column, _ in powerup.RECORD.values()]
    data = ramps()
    assert set(columns) >= {"vvhi#branch", "vload#branch"}
    sign = dict(powerup.RECORD.values())
    # a source delivers current out of its positive node, which ngspice gives as a negative branch current
    assert sign["vvhi#branch"] == -1 and sign["vload#branch"] == 1
    assert powerup.judge(data)["shoot"] == 0.0
