import pathlib

import pytest

from figures.waveform import WaveformError, load
from figures import supply

CASES = pathlib.Path(__file__).parent / "cases"


def test_a_whole_file_loads():
    data = load(CASES / "short.txt", ["out"], stop=3e-9)
    assert list(data["out"]) == [0.0, 1.0, 2.0, 3.0]


def test_a_truncated_last_line_fails():
    with pytest.raises(WaveformError, match="fields"):
        load(CASES / "truncated.txt", ["out"])


def test_a_record_that_stops_early_fails():
    with pytest.raises(WaveformError, match="before"):
        load(CASES / "short.txt", ["out"], stop=5e-9)


def test_a_garbled_value_fails():
    with pytest.raises(WaveformError):
        load(CASES / "garbled.txt", ["out"])


def test_a_missing_column_fails():
    with pytest.raises(WaveformError, match="no column"):
        load(CASES / "short.txt", ["bst"])


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        load(tmp_path / "absent.txt", ["out"])


def test_an_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(WaveformError):
        load(empty, ["out"])


def test_quiescent_gives_no_credit_for_returned_current():
    # 0.6 uA from VHI returns through VMID, which also feeds 250 uA of load
    assert supply.quiescent(ivhi=0.6e-6, ivmid=249.5e-6, ivdd=0.0, iload=250e-6) == pytest.approx(0.6e-6)
    assert supply.quiescent(ivhi=0.0, ivmid=250.2e-6, ivdd=0.1e-6, iload=250e-6) == pytest.approx(0.3e-6)
