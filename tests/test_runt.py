import numpy as np
import pytest

from figures import runt
from figures.waveform import WaveformError

from synthetic import VDD, VHI, VMID

STEP = 0.05e-9
FIRST = 100e-9
SPACING = 100e-9
LEVEL = {"up": VHI, "mid": VMID, "down": 0.0}


def record(steady="mid", runt_on="up", widths=(2e-9, 6e-9), final=None):
    """Steady command with runts on another one, the output at the steady level or at final."""
    stop = FIRST + SPACING * len(widths)
    time = np.arange(0.0, stop + STEP / 2, STEP)
    data = {name: np.zeros_like(time) for name in runt.COLUMNS}
    data.update(time=time, vdd=np.full_like(time, VDD), vmid=np.full_like(time, VMID), vhi=np.full_like(time, VHI))
    data[steady][:] = VDD
    for index, width in enumerate(widths):
        inside = (time >= FIRST + index * SPACING) & (time < FIRST + index * SPACING + width)
        data[steady][inside] = 0.0
        if runt_on != steady:
            data[runt_on][inside] = VDD
    data["out"][:] = LEVEL[final or steady]
    return data


def pulse(data, name, start, width):
    inside = (data["time"] >= start) & (data["time"] < start + width)
    data[name][inside] = VMID


def test_overlap_is_the_charge_of_the_second_largest_leg():
    data = record()
    window = (data["time"] >= FIRST + 10e-9) & (data["time"] < FIRST + 12e-9)
    data["ipu"][window] = 1e-3
    data["imid"][window] = -0.5e-3
    data["ipd"][window] = 5e-6
    events = runt.events(data, FIRST, SPACING, 2)
    assert events[0].overlap_c == pytest.approx(1e-12, rel=0.03)
    assert events[1].overlap_c == 0.0


def test_legs_below_ten_microamperes_carry_no_overlap():
    data = record()
    data["ipu"][:] = 1e-3
    data["imid"][:] = 9e-6
    assert max(event.overlap_c for event in runt.events(data, FIRST, SPACING, 2)) == 0.0


@pytest.mark.parametrize("late", [False, True])
def test_each_window_keeps_its_own_overlap(late):
    data = record()
    for index, charge_ma in enumerate([2e-3, 1e-3] if late else [1e-3, 2e-3]):
        window = (data["time"] >= FIRST + index * SPACING + 20e-9) & (data["time"] < FIRST + index * SPACING + 21e-9)
        data["ipu"][window] = 5e-3
        data["ipd"][window] = charge_ma
    first, second = runt.events(data, FIRST, SPACING, 2)
    assert (first.overlap_c > second.overlap_c) == late
    assert max(first.overlap_c, second.overlap_c) == pytest.approx(2e-12, rel=0.06)


def test_final_state_follows_the_last_full_command():
    assert all(event.state_ok for event in runt.events(record(), FIRST, SPACING, 2))
    wrong = record(final="up")
    assert [event.level for event in runt.events(wrong, FIRST, SPACING, 2)] == ["mid", "mid"]
    assert not any(event.state_ok for event in runt.events(wrong, FIRST, SPACING, 2))


def test_runt_widths_are_measured_on_the_commands():
    events = runt.events(record(widths=(2e-9, 6e-9)), FIRST, SPACING, 2)
    assert [round(event.runt_s * 1e9, 1) for event in events] == [2.0, 6.0]
    dropout = runt.events(record(steady="down", runt_on="down", widths=(0.5e-9, 9e-9)), FIRST, SPACING, 2)
    assert [round(event.runt_s * 1e9, 1) for event in dropout] == [0.5, 9.0]


def test_pulse_widths_at_half_vmid():
    data = record()
    pulse(data, "set_up", 20e-9, 50e-9)
    pulse(data, "set_up", 120e-9, 3e-9)
    pulse(data, "rst_mid", 140e-9, 4.2e-9)
    assert sorted(round(width * 1e9, 2) for width in runt.pulse_widths(data, FIRST)) == [3.0, 4.2]


def test_a_short_record_or_no_single_command_fails():
    data = record()
    with pytest.raises(WaveformError):
        runt.events(data, FIRST, SPACING, 3)
    data["up"][:] = VDD
    with pytest.raises(WaveformError):
        runt.events(data, FIRST, SPACING, 2)


def test_a_window_without_a_runt_fails():
    with pytest.raises(WaveformError):
        runt.events(record(widths=(0.0, 2e-9)), FIRST, SPACING, 2)
