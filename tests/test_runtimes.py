import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", ".ci", "runtimes")


def run_folder(path, start, end, extra=()):
    os.makedirs(path, exist_ok=True)
    for name, when in [("run.log.cmd", start), ("run.log", end), *extra]:
        file = os.path.join(path, name)
        open(file, "w").close()
        os.utime(file, (when, when))


def summary(*roots):
    result = subprocess.run([sys.executable, SCRIPT, *roots], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_sum_and_longest(tmp_path):
    run_folder(tmp_path / "spec" / "tx" / "tt", 1000, 1030)
    run_folder(tmp_path / "spec" / "startup" / "fast_sample_1", 1000, 1090, [("post.log", 1120)])
    code, text = summary(str(tmp_path))
    assert code == 0
    assert "run folders: 2, summed 2.5 core-minutes" in text
    assert "longest 120 s" in text and "startup" in text


def test_longest_in_either_order(tmp_path):
    run_folder(tmp_path / "a", 0, 200)
    run_folder(tmp_path / "b", 0, 20)
    assert "longest 200 s" in summary(str(tmp_path))[1]
    run_folder(tmp_path / "a", 0, 20)
    run_folder(tmp_path / "b", 0, 200)
    assert "longest 200 s" in summary(str(tmp_path))[1]


def test_wrapping_folder_not_counted(tmp_path):
    fault = tmp_path / "faults" / "slip"
    run_folder(fault, 0, 600)
    run_folder(fault / "run" / "spec" / "tx" / "tt", 10, 70)
    code, text = summary(str(tmp_path))
    assert "run folders: 1, summed 1.0 core-minutes" in text


@pytest.mark.parametrize("make", [False, True])
def test_no_run_folder_fails(tmp_path, make):
    root = tmp_path / "signoff"
    if make:
        os.makedirs(root / "spec")
    code, text = summary(str(root))
    assert code != 0
    assert "no run folder" in text
