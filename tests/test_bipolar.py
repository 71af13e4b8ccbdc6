import os
import pathlib
import subprocess
import sys

import pytest

from figures import bipolar
from figures.waveform import WaveformError, load

from synthetic import QUARTER, VHI, VMID, record, write

ROOT = pathlib.Path(__file__).parent.parent
PERIODS = 4
FLAT = 1e-9
START = 100e-9
TAIL = 300e-9


def burst(ramps, periods=PERIODS):
    """Mid, then up and down for 100 ns each, then mid, with one ramp time for each change of level."""
    sequence = ["up", "up", "down", "down"] * periods
    per_command = [ramps[(index - 1) // 2] if index % 2 else FLAT for index in range(1, len(sequence) + 2)]
    return record(sequence, per_command, start=START, tail=TAIL)


def changes(slow=None, ramp=10e-9, slow_ramp=25e-9):
    """Ramp times of the 2 * PERIODS + 1 level changes, one of them slow."""
    ramps = [ramp] * (2 * PERIODS + 1)
    if slow is not None:
        ramps[slow] = slow_ramp
    return ramps


def edge_start(change):
    return START + 2 * QUARTER * change


def test_known_full_swing_times():
    ramps = changes()
    ramps[0] = ramps[-1] = 40e-9
    for index in range(1, 2 * PERIODS):
        ramps[index] = 20e-9 if index % 2 == 0 else 15e-9
    values, errors = bipolar.figures(burst(ramps))
    assert not errors
    assert values["rise_ns"] == pytest.approx(16.0, abs=0.05)
    assert values["fall_ns"] == pytest.approx(12.0, abs=0.05)
    assert values["levels_ok"] == 1


def test_rise_and_fall_swapped():
    slow_rises = changes()
    slow_falls = changes()
    for index in range(1, 2 * PERIODS):
        slow_rises[index] = 25e-9 if index % 2 == 0 else 10e-9
        slow_falls[index] = 10e-9 if index % 2 == 0 else 25e-9
    rises, _ = bipolar.figures(burst(slow_rises))
    falls, _ = bipolar.figures(burst(slow_falls))
    assert (rises["rise_ns"], rises["fall_ns"]) == pytest.approx((20.0, 8.0), abs=0.05)
    assert (falls["rise_ns"], falls["fall_ns"]) == pytest.approx((8.0, 20.0), abs=0.05)


@pytest.mark.parametrize("slow", range(1, 2 * PERIODS))
def test_slowest_edge_is_found_wherever_it_stands(slow):
    values, _ = bipolar.figures(burst(changes(slow)))
    rising = slow % 2 == 0
    assert values["rise_ns" if rising else "fall_ns"] == pytest.approx(20.0, abs=0.05)
    assert values["fall_ns" if rising else "rise_ns"] == pytest.approx(8.0, abs=0.05)


def test_edges_to_and_from_mid_are_not_full_swings():
    ramps = changes()
    ramps[0] = ramps[-1] = 60e-9
    values, _ = bipolar.figures(burst(ramps))
    assert values["rise_ns"] == pytest.approx(8.0, abs=0.05)
    assert values["fall_ns"] == pytest.approx(8.0, abs=0.05)


def test_a_half_period_short_of_its_rail_fails_the_levels():
    for level, change in (("up", 4), ("down", 5)):
        data = burst(changes())
        end = edge_start(change + 1)
        late = (data["time"] > end - 20e-9) & (data["time"] < end)
        data["out"][late] += -0.06 * VHI if level == "up" else 0.06 * VHI
        assert bipolar.figures(data)[0]["levels_ok"] == 0


def test_mid_must_hold_after_the_burst():
    data = burst(changes())
    after = edge_start(2 * PERIODS)
    drift = (data["time"] > after + 150e-9) & (data["time"] < after + 160e-9)
    data["out"][drift] = VMID - 0.06 * VHI
    assert bipolar.figures(data)[0]["levels_ok"] == 0
    data["out"][drift] = VMID - 0.04 * VHI
    assert bipolar.figures(data)[0]["levels_ok"] == 1


def test_a_mid_too_short_to_judge_is_an_error():
    data = burst(changes())
    keep = data["time"] < edge_start(2 * PERIODS) + 200e-9
    values, errors = bipolar.figures({name: values[keep] for name, values in data.items()})
    assert "levels_ok" not in values and any("too short" in error for error in errors)


def overlap_at(data, change, pull_up, pull_down, width=2e-9):
    inside = (data["time"] >= edge_start(change) + 3e-9) & (data["time"] < edge_start(change) + 3e-9 + width)
    data["ipu"][inside] = pull_up
    data["ipd"][inside] = pull_down


@pytest.mark.parametrize("first, second", [(0.5e-3, 1.5e-3), (1.5e-3, 0.5e-3)])
def test_overlap_is_the_largest_charge_of_the_smaller_leg(first, second):
    data = burst(changes())
    overlap_at(data, 1, 4e-3, first)
    overlap_at(data, 2, second, 4e-3)
    values, _ = bipolar.figures(data)
    assert values["overlap_pc"] == pytest.approx(3.0, rel=0.03)


def test_legs_below_ten_microamperes_carry_no_overlap():
    data = burst(changes())
    overlap_at(data, 3, 4e-3, 9e-6, width=50e-9)
    assert bipolar.figures(data)[0]["overlap_pc"] == 0.0


def test_a_return_to_mid_burst_is_not_bipolar():
    with pytest.raises(WaveformError, match="not a bipolar burst"):
        bipolar.figures(record(["up", "mid", "down", "mid"] * 3, [10e-9], tail=TAIL))


def test_a_single_period_has_no_full_swing_rise():
    values, errors = bipolar.figures(burst(changes(), periods=1))
    assert "rise_ns" not in values and any(error.startswith("rise_ns") for error in errors)


def run_figures(path, stop):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "figures", "bipolar", "--file", str(path), "--stop", str(stop)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_the_command_prints_the_figures(tmp_path):
    data = burst(changes())
    path = tmp_path / "bipolar.txt"
    write(path, data, bipolar.COLUMNS)
    result = run_figures(path, data["time"][-1])
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["levels_ok"]) == 1
    assert float(printed["rise_ns"]) == pytest.approx(8.0, abs=0.05)
    assert float(printed["fall_ns"]) == pytest.approx(8.0, abs=0.05)
    assert float(printed["overlap_pc"]) == 0.0


@pytest.mark.parametrize("damage", ["missing", "column", "truncated", "garbled", "early"])
def test_a_missing_or_damaged_record_fails(tmp_path, damage):
    data = burst(changes())
    path = tmp_path / "bipolar.txt"
    if damage != "missing":
        columns = [name for name in bipolar.COLUMNS if damage != "column" or name != "ipd"]
        write(path, data, columns, rows=len(data["time"]) // 2 if damage == "early" else None)
    if damage == "truncated":
        path.write_text(path.read_text()[:-40])
    if damage == "garbled":
        lines = path.read_text().splitlines()
        lines[100] = lines[100].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    result = run_figures(path, data["time"][-1])
    assert result.returncode == 1
    assert "figures:" in result.stderr
    with pytest.raises(WaveformError):
        load(path, bipolar.COLUMNS, data["time"][-1])
