import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from figures import recovery
from figures.waveform import WaveformError

from synthetic import VDD, VHI, VMID

ROOT = pathlib.Path(__file__).parent.parent
STEP = 2e-9
TIMELINE = recovery.Timeline(fall=2e-6, ramp=1e-6, low=1e-6, stop=8e-6)
LOAD = VMID / 20e3


def ramp(time, start, end, low, high):
    return np.interp(time, [start, end], [low, high])


def record(rail="vhi", depth=0.0, settle=0.5e-6):
    """Rails up from the start, one rail down to depth times its value and back, OUT at VMID again settle later."""
    timeline = TIMELINE
    time = np.arange(0.0, timeline.stop + STEP / 2, STEP)
    data = {name: np.zeros_like(time) for name in recovery.COLUMNS}
    data.update(time=time, vdd=np.full_like(time, VDD), vmid=np.full_like(time, VMID), vhi=np.full_like(time, VHI))
    full = data[rail][0]
    bottom = timeline.fall + timeline.ramp
    data[rail] = np.where(time < timeline.rise, ramp(time, timeline.fall, bottom, full, depth * full),
                          ramp(time, timeline.rise, timeline.rise + timeline.ramp, depth * full, full))
    data["floor"] = data["vmid"].copy()
    data["mid"] = data["vdd"].copy()

    back = timeline.rise + timeline.ramp + settle
    data["out"] = np.where((time > timeline.fall) & (time < back), 0.0, data["vmid"])
    on = data["out"] > 0
    data["imid"] = np.where(on, -LOAD, 0.0)
    data["iload"] = np.where(on, LOAD, 0.0)
    data["ivmid"] = data["iload"].copy()
    return data


def test_settling_counts_from_the_rails_valid_again():
    result = recovery.recovery(record(settle=0.5e-6), TIMELINE, "vhi")
    assert result.settle_s == pytest.approx(0.5e-6, abs=3 * STEP)
    assert result.settled


def test_an_output_that_never_returns_is_not_settled():
    data = record()
    data["out"][data["time"] > TIMELINE.fall] = 0.0
    result = recovery.recovery(data, TIMELINE, "vhi")
    assert not result.settled
    assert result.settle_s > 2e-6


def test_a_leg_on_before_the_release_floor_counts_and_after_it_does_not():
    data = record()
    time = data["time"]
    early = (time > TIMELINE.rise + 0.1e-6) & (time < TIMELINE.rise + 0.2e-6)
    data["ipu"][early] = -50e-6
    late = time > TIMELINE.rise + TIMELINE.ramp + 0.2e-6
    data["ipd"][late] = 70e-6
    assert recovery.recovery(data, TIMELINE, "vhi").leg_a == pytest.approx(50e-6)


def test_a_vdd_loss_keeps_its_legs_and_holds_its_level():
    data = record(rail="vdd", depth=0.0, settle=0.0)
    data["out"] = data["vmid"].copy()
    data["imid"] = np.full_like(data["time"], -LOAD)
    result = recovery.recovery(data, TIMELINE, "vdd")
    assert result.leg_a == 0.0
    assert result.held == 1

    data["out"][data["time"] > TIMELINE.fall + TIMELINE.ramp + 0.5e-6] = 0.0
    assert recovery.recovery(data, TIMELINE, "vdd").held == 0


def test_the_held_level_is_the_last_command_given_with_vdd_up():
    data = record(rail="vdd", depth=0.0, settle=0.0)
    time = data["time"]
    last = (time > TIMELINE.fall + 0.2e-6) & (time < TIMELINE.rise)
    data["mid"][last] = 0.0
    data["up"][last] = data["vdd"][last]
    data["out"] = np.where(last, VHI, VMID)
    assert recovery.recovery(data, TIMELINE, "vdd").held == 1
    data["out"] = np.where(last, VMID, VMID)
    assert recovery.recovery(data, TIMELINE, "vdd").held == 0


def test_shoot_through_leaves_out_the_load_and_counts_only_what_rails_deliver():
    data = record(rail="vhi", depth=0.5, settle=0.0)
    data["out"] = data["vmid"].copy()
    data["imid"] = np.full_like(data["time"], -LOAD)
    data["iload"] = np.full_like(data["time"], LOAD)
    data["ivmid"] = data["iload"] - 30e-6
    data["ivhi"] = np.full_like(data["time"], 30e-6)
    data["ivdd"] = np.where(data["time"] > TIMELINE.stop - 0.5e-6, 20e-6, 0.0)
    result = recovery.recovery(data, TIMELINE, "vhi")
    assert result.shoot_a == pytest.approx(40e-6, rel=0.01)


@pytest.mark.parametrize("late", [False, True])
def test_floor_stress_peak_and_time_above_the_limit(late):
    data = record(rail="vmid", depth=0.0)
    time = data["time"]
    first = TIMELINE.fall + (1.5e-6 if late else 0.5e-6)
    data["floor"] = np.where((time >= first) & (time < first + 0.3e-6), VHI - 6.0, VHI / 2)
    result = recovery.recovery(data, TIMELINE, "vmid")
    assert result.floor_peak_v == pytest.approx(6.0)
    assert result.floor_over_s == pytest.approx(0.3e-6, abs=2 * STEP)


def test_rails_never_back_or_a_short_record_fail():
    data = record()
    data["vhi"][data["time"] > TIMELINE.fall] = 0.0
    with pytest.raises(WaveformError):
        recovery.recovery(data, TIMELINE, "vhi")
    short = {name: values[: len(values) // 2] for name, values in record().items()}
    with pytest.raises(WaveformError):
        recovery.recovery(short, TIMELINE, "vhi")


@pytest.mark.parametrize("event, name", [(1, "vdd_drop_receive"), ("6", "vmid_drop_transmit"), ("11.0", "vhi_sag_receive"),
                                         (16, "vmid_sag_transmit_low_edge"),
                                         (18, "vmid_sag_transmit_low_edge_hold_20us")])
def test_each_event_number_names_its_case(event, name):
    assert recovery.case(event).name == name


def test_the_long_hold_moves_the_return_and_the_end_of_the_record():
    short = recovery.timeline(recovery.case(5))
    long = recovery.timeline(recovery.case(17))
    assert short.rise == pytest.approx(6e-6) and short.stop == pytest.approx(10e-6)
    assert long.rise - short.rise == pytest.approx(18e-6)
    assert long.stop - short.stop == pytest.approx(18e-6)


@pytest.mark.parametrize("event", [0, 19, "2.5", "vmid", None])
def test_an_event_outside_the_table_fails(event):
    with pytest.raises(WaveformError):
        recovery.case(event)


@pytest.mark.parametrize("event, message", [(None, "no event"), ("7", "brownout.txt")])
def test_the_brownout_post_fails_without_its_event_or_its_record(tmp_path, event, message):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_EVENT"}
    environment.update(SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    if event is not None:
        environment["SIGNOFF_EVENT"] = event
    result = subprocess.run([sys.executable, "-m", "figures", "brownout"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert message in result.stderr


def test_a_record_that_matches_its_case_passes_the_check():
    recovery.check_case(record(rail="vhi", depth=0.5), recovery.Case("vhi", "sag", "receive"), TIMELINE)


@pytest.mark.parametrize("found", [recovery.Case("vmid", "sag", "receive"), recovery.Case("vhi", "drop", "receive"),
                                   recovery.Case("vhi", "sag", "receive", low_edge=True)])
def test_a_record_of_another_case_fails_the_check(found):
    with pytest.raises(WaveformError):
        recovery.check_case(record(rail="vhi", depth=0.5), found, TIMELINE)


@pytest.mark.parametrize("event", ["nan", "inf"])
def test_an_event_that_is_not_a_finite_number_fails(event):
    with pytest.raises(WaveformError):
        recovery.case(event)
