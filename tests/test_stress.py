import pathlib
from dataclasses import replace

import pytest

from figures import stress

CASES = pathlib.Path(__file__).parent / "cases"
RAW = CASES / "stress.raw"


def survey(devices, raw=RAW):
    return stress.survey(devices, [("known", raw)])


def test_known_stress_on_each_terminal_pair():
    found = survey(stress.read_devices(CASES / "stress_devices.txt"))
    assert found["vgs_v"].volts == pytest.approx(5.2, abs=1e-9)
    assert found["vgs_v"].device.label == "x1"
    assert found["vgs_v"].time == pytest.approx(3e-9, abs=1e-15)
    assert found["vgd_v"].volts == pytest.approx(5.4, abs=1e-9)
    assert found["vgd_v"].device.label == "x2"
    assert found["vgd_v"].time == pytest.approx(4e-9, abs=1e-15)
    assert found["vds_v"].volts == pytest.approx(7.7, abs=1e-9)
    assert found["vds_v"].device.label == "x2"
    assert found["vds_v"].time == pytest.approx(7e-9, abs=1e-15)


def test_terminals_are_read_in_drain_gate_source_body_order():
    devices = {device.label: device for device in stress.read_devices(CASES / "stress_devices.txt")}
    assert (devices["x2"].drain, devices["x2"].gate, devices["x2"].source, devices["x2"].body) == \
        ("d2", "g2", "s2", "s2")
    assert devices["x1"].kind == "nfet" and devices["x2"].kind == "pfet"


def test_only_g5v0d10v5_devices_count():
    labels = {device.label for device in stress.read_devices(CASES / "stress_devices.txt")}
    assert labels == {"x1", "x2", "xa", "xb"}


def test_drain_and_source_swapped_moves_the_worst():
    devices = [replace(device, drain=device.source, source=device.drain)
               for device in stress.read_devices(CASES / "stress_devices.txt")]
    found = survey(devices)
    assert found["vgs_v"].volts == pytest.approx(5.4, abs=1e-9)
    assert found["vgs_v"].device.label == "x2"


@pytest.mark.parametrize("reverse", [False, True])
def test_the_larger_of_two_stresses_wins_in_either_order(reverse):
    pair = [device for device in stress.read_devices(CASES / "stress_devices.txt") if device.label in ("xa", "xb")]
    if reverse:
        pair.reverse()
    found = survey(pair)
    assert found["vgs_v"].device.label == "xa"
    assert found["vgs_v"].volts == pytest.approx(5.0, abs=1e-9)

    first, second = pair
    swapped = [replace(first, gate=second.gate), replace(second, gate=first.gate)]
    found = survey(swapped)
    assert found["vgs_v"].device.label == "xb"
    assert found["vgs_v"].time == pytest.approx(1e-9, abs=1e-15)


def test_worst_over_several_records_names_its_case():
    devices = stress.read_devices(CASES / "stress_devices.txt")
    found = stress.survey(devices, [("first", RAW), ("second", RAW)])
    assert found["vgs_v"].case == "first"


def test_a_node_missing_from_the_voltages_fails():
    with pytest.raises(stress.StressError, match="gc"):
        survey(stress.read_devices(CASES / "stress_devices_missing.txt"))


def test_a_garbled_device_line_fails():
    with pytest.raises(stress.StressError, match=":2:"):
        stress.read_devices(CASES / "stress_devices_garbled.txt")


@pytest.mark.parametrize("name", ["stress_truncated.raw", "stress_garbled.raw", "absent.raw"])
def test_a_truncated_garbled_or_absent_rawfile_fails(name):
    with pytest.raises(stress.StressError):
        stress.read_raw(CASES / name)


def test_no_device_and_no_record_fail(tmp_path):
    empty = tmp_path / "devices.txt"
    empty.write_text("")
    with pytest.raises(stress.StressError):
        stress.read_devices(empty)
    with pytest.raises(stress.StressError):
        stress.survey(stress.read_devices(CASES / "stress_devices.txt"), [])
