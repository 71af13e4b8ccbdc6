import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEQUENCER = "rtl/basil_sequencer.sv"


def tree(tmp_path, *names):
    """A copy of the files that the logic benches read, in a project root of its own."""
    root = tmp_path / "root"
    for name in names:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    work = tmp_path / "work"
    work.mkdir()
    return root, work


def run(root, work, script):
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    return subprocess.run(["sh", str(ROOT / script)], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=300)


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(values) == 1, output
    return int(values[0])


def test_reset_test_passes_the_sequencer(tmp_path):
    root, work = tree(tmp_path, SEQUENCER, "rtl/tb/basil_reset_tb.sv")
    result = run(root, work, "rtl/tb/reset.sh")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 0


def test_reset_test_counts_a_register_without_reset(tmp_path):
    root, work = tree(tmp_path, SEQUENCER, "rtl/tb/basil_reset_tb.sv")
    source = (root / SEQUENCER).read_text()
    line = "            busy           <= 1'b0;\n"
    assert source.count(line) == 1
    (root / SEQUENCER).write_text(source.replace(line, ""))
    result = run(root, work, "rtl/tb/reset.sh")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") >= 4


def test_reset_test_fails_on_a_garbled_source(tmp_path):
    root, work = tree(tmp_path, SEQUENCER, "rtl/tb/basil_reset_tb.sv")
    source = (root / SEQUENCER).read_text()
    (root / SEQUENCER).write_text(source[: len(source) // 2])
    result = run(root, work, "rtl/tb/reset.sh")
    assert result.returncode != 0
    assert "unknown_outputs =" not in result.stdout


def test_reset_test_fails_without_its_bench(tmp_path):
    root, work = tree(tmp_path, SEQUENCER)
    result = run(root, work, "rtl/tb/reset.sh")
    assert result.returncode != 0
    assert "missing rtl/tb/basil_reset_tb.sv" in result.stderr


def test_sequencer_bench_fails_without_the_model(tmp_path):
    root, work = tree(tmp_path, SEQUENCER, "rtl/tb/basil_sequencer_tb.sv")
    result = run(root, work, "rtl/tb/sequencer.sh")
    assert result.returncode != 0
    assert "missing model/basil_model.sv" in result.stderr
    assert "failures =" not in result.stdout
