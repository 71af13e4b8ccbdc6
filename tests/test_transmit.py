import math

import numpy as np
import pytest

from figures import transmit
from figures.waveform import WaveformError, crossing, integral

from synthetic import VHI, VMID, record

BURST = ["up", "mid", "down", "mid"] * 3


def edge_times(data):
    return [round(seconds * 1e9, 3) for _, _, seconds in transmit.edges(data, transmit.burst(data))]


def test_known_ramps_give_their_10_90_times():
    data = record(BURST, ramps=[10e-9, 20e-9, 15e-9, 25e-9])
    times = edge_times(data)
    assert times[:4] == pytest.approx([8.0, 16.0, 12.0, 20.0], abs=0.05)
    assert transmit.figures(data)[0]["edge_ns"] == pytest.approx(20.0, abs=0.05)


def test_rise_and_fall_swapped_moves_the_worst_edge():
    slow_rise = record(BURST, ramps=[30e-9, 10e-9, 10e-9, 10e-9])
    slow_fall = record(BURST, ramps=[10e-9, 30e-9, 10e-9, 10e-9])
    rise_edges = transmit.edges(slow_rise, transmit.burst(slow_rise))
    fall_edges = transmit.edges(slow_fall, transmit.burst(slow_fall))
    assert max(rise_edges, key=lambda edge: edge[2])[:2] == ("mid", "up")
    assert max(fall_edges, key=lambda edge: edge[2])[:2] == ("up", "mid")


@pytest.mark.parametrize("ramps", [[10e-9, 24e-9, 10e-9, 10e-9], [24e-9, 10e-9, 10e-9, 10e-9],
                                   [10e-9, 10e-9, 10e-9, 24e-9], [10e-9, 10e-9, 24e-9, 10e-9]])
def test_worst_edge_is_found_wherever_it_stands(ramps):
    assert transmit.figures(record(BURST, ramps=ramps))[0]["edge_ns"] == pytest.approx(19.2, abs=0.05)


def test_levels_reached_and_swing():
    values, _ = transmit.figures(record(BURST, ramps=[10e-9]))
    assert values["levels_ok"] == 1
    assert values["swing_v"] == pytest.approx(VHI, abs=1e-6)


def test_a_level_missed_by_more_than_five_percent_fails():
    data = record(BURST, ramps=[10e-9])
    late = data["time"] > data["time"][-1] - 80e-9
    data["out"][late] = VMID + 0.06 * VHI
    assert transmit.figures(data)[0]["levels_ok"] == 0


def test_an_edge_that_never_happens_is_an_error():
    data = record(BURST, ramps=[10e-9, 10e-9, 10e-9, 10e-9])
    data["out"] = np.minimum(data["out"], VMID)
    with pytest.raises(WaveformError):
        transmit.edges(data, transmit.burst(data))


def test_no_up_command_is_an_error():
    with pytest.raises(WaveformError):
        transmit.burst(record(["mid", "down", "mid"], ramps=[10e-9]))


def test_crossing_direction_matters():
    time = np.linspace(0, 10, 11)
    values = np.array([0, 1, 2, 3, 4, 5, 4, 3, 2, 1, 0], dtype=float)
    assert crossing(time, values, 2.5, 0, 10, rising=True) == pytest.approx(2.5)
    assert crossing(time, values, 2.5, 0, 10, rising=False) == pytest.approx(7.5)
    assert math.isnan(crossing(time, values, 6.0, 0, 10, rising=True))


def test_integral_of_a_constant_and_window_checks():
    time = np.linspace(0, 1e-6, 101)
    assert integral(time, np.full_like(time, 2.0), 0.1e-6, 0.6e-6) == pytest.approx(1e-6)
    with pytest.raises(WaveformError):
        integral(time, time, 0.5e-6, 2e-6)


def test_bootstrap_and_peaks_pick_the_extremes():
    data = record(BURST, ramps=[10e-9])
    segment = [part for part in transmit.burst(data) if part.level == "mid"][2]
    dip = (data["time"] >= segment.start + 5e-9) & (data["time"] < segment.start + 6e-9)
    data["bst"][dip] = 7.0
    values, _ = transmit.figures(data)
    assert values["min_bootstrap_v"] == pytest.approx(7.0 - 4.4)
    assert values["peak_s_vmid_v"] == pytest.approx(4.4 - VMID)


def test_a_flat_output_gives_no_edge_but_still_fails_the_levels():
    data = record(BURST, ramps=[10e-9])
    data["out"][:] = 0.0
    values, errors = transmit.figures(data)
    assert "edge_ns" not in values and any(error.startswith("edge_ns") for error in errors)
    assert values["levels_ok"] == 0


def test_commands_count_only_while_vdd_is_up():
    data = record(BURST, ramps=[10e-9])
    unpowered = data["time"] < 50e-9
    data["vdd"][unpowered] = 0.0
    for level in ("up", "mid", "down"):
        data[level][unpowered] = 1e-9 if level == "up" else 0.0
    assert transmit.burst(data)[0].level == "mid"
    assert transmit.figures(data)[0]["levels_ok"] == 1
