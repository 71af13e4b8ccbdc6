import math
import pathlib
import subprocess

import numpy as np
import pytest

from figures import model
from figures.waveform import WaveformError, crossing, load

from synthetic import record

ROOT = pathlib.Path(__file__).parent.parent
SOURCES = [str(ROOT / "model" / name) for name in ("basil_model.sv", "basil_model_tb.sv")]

STEP = 0.05e-9
VDD, VMID, VHI = 1.8, 4.5, 9.0
LOAD = 20e3
PATTERN = ["up", "mid", "down", "mid"] * 2
TAU = {"mid_up": 4e-9, "up_mid": 2e-9, "mid_down": 3e-9, "down_mid": 1.5e-9}
STAGE_DELAY = {"mid_up": 6e-9, "up_mid": 3e-9, "mid_down": 5e-9, "down_mid": 2e-9}
SET_DELAY = 4e-9
R_ON = {"up": 200.0, "mid": 100.0, "down": 150.0}


def grid(stop):
    return np.arange(0.0, stop + STEP / 2, STEP)


def square(time, starts, width, high):
    values = np.zeros_like(time)
    for start in starts:
        values[(time >= start) & (time < start + width)] = high
    return values


def chain_record(start=300e-9, current=1e-3):
    """Commands from the sequencer and the set pulse of each new leg SET_DELAY later."""
    time = grid(start + len(PATTERN) * 50e-9 + 5e-9)
    data = {"time": time, "vdd": np.full_like(time, VDD), "vmid": np.full_like(time, VMID),
            "ivdd": np.zeros_like(time), "ivmid": np.full_like(time, current)}
    moments = [start + 50e-9 * index for index in range(len(PATTERN))]
    for level in model.LEVELS:
        data[level] = np.zeros_like(time)
        data[f"set_{level}"] = square(time, [when + SET_DELAY for when, step in zip(moments, PATTERN)
                                             if step == level], 3e-9, VMID)
    data["mid"][time < start] = VDD
    for when, step in zip(moments, PATTERN):
        data[step][(time >= when) & (time < when + 50e-9)] = VDD
    return data


def settled(level):
    return {"up": VHI * LOAD / (LOAD + R_ON["up"]), "mid": VMID * LOAD / (LOAD + R_ON["mid"]), "down": 0.0}[level]


def stage_record(start=2.0e-6, supply=1e-3):
    """Exponential edges, each STAGE_DELAY after the set pulse of its leg, with a constant VHI current."""
    time = grid(start + len(PATTERN) * 50e-9 + 5e-9)
    data = {"time": time, "vhi": np.full_like(time, VHI), "vmid": np.full_like(time, VMID),
            "vdd": np.full_like(time, VDD), "ivhi": np.full_like(time, supply)}
    for name in ("ivmid", "ivdd", "ipu", "imid", "iload"):
        data[name] = np.zeros_like(time)
    out = np.full_like(time, settled("mid"))
    previous = "mid"
    for index, level in enumerate(PATTERN):
        edge = f"{previous}_{level}"
        begin = start + 50e-9 * index + SET_DELAY + STAGE_DELAY[edge]
        later = time >= begin
        origin = out[np.argmax(later)]
        out[later] = settled(level) + (origin - settled(level)) * np.exp(-(time[later] - begin) / TAU[edge])
        previous = level
    data["out"] = out
    data["ipd"] = out / R_ON["down"]
    for level in model.LEVELS:
        data[f"set_{level}"] = square(time, [start + 50e-9 * index + SET_DELAY
                                             for index, step in enumerate(PATTERN) if step == level], 3e-9, VMID)
    return data


def test_exponential_gives_its_start_and_time_constant():
    time = grid(100e-9)
    for before, after in ((1.0, 9.0), (9.0, 1.0)):
        out = np.where(time < 20e-9, before, after + (before - after) * np.exp(-(time - 20e-9) / 5e-9))
        start, tau = model.exponential(time, out, 10e-9, 100e-9, before, after)
        assert start == pytest.approx(20e-9, abs=0.02e-9)
        assert tau == pytest.approx(5e-9, rel=0.005)


def ten_ninety(time, out, before, end):
    after = np.mean(out[(time >= end - model.SETTLE_WINDOW) & (time <= end)])
    levels = [before + fraction * (after - before) for fraction in (0.1, 0.9)]
    first, last = (crossing(time, out, level, 0.0, end, after > before) for level in levels)
    return last - first, after


def test_an_edge_cut_short_keeps_its_10_90_time_in_the_fitted_exponential():
    # a ramp to 90 % and then a slow tail, still short of its level when the window ends, as a leg edge is
    time = grid(60e-9)
    ramp = np.clip((time - 10e-9) / 12e-9, 0.0, 1.0) * 0.9
    out = np.where(time < 22e-9, ramp, 1.0 - 0.1 * np.exp(-(time - 22e-9) / 12e-9))
    measured, after = ten_ninety(time, out, out[0], 60e-9)
    start, tau = model.exponential(time, out, 0.0, 60e-9, out[0], after)
    fitted = np.where(time < start, out[0], after + (out[0] - after) * np.exp(-(time - start) / tau))
    assert ten_ninety(time, fitted, out[0], 60e-9)[0] == pytest.approx(measured, rel=0.002)
    assert tau * math.log(9.0) > measured


def test_an_edge_that_never_completes_is_an_error():
    time = grid(100e-9)
    out = np.where(time < 20e-9, 1.0, 5.0)
    with pytest.raises(WaveformError):
        model.exponential(time, out, 10e-9, 100e-9, 1.0, 9.0)


def test_pulses_and_an_open_pulse():
    time = grid(40e-9)
    found = model.pulses(time, square(time, [5e-9, 20e-9], 3e-9, 1.0), 0.5)
    assert [when for pulse in found for when in pulse] == pytest.approx([5e-9, 8e-9, 20e-9, 23e-9], abs=STEP)
    with pytest.raises(WaveformError, match="still high"):
        model.pulses(time, square(time, [35e-9], 10e-9, 1.0), 0.5)


def test_commands_start_at_the_first_up():
    steps = model.commands(chain_record())
    assert [level for _, level in steps] == PATTERN
    assert steps[0][0] == pytest.approx(300e-9, abs=STEP)


def test_extract_recovers_the_edges_delays_and_energies():
    values = model.extract(chain_record(), stage_record(), LOAD, 15e-12, STEP)
    for edge in model.EDGES:
        assert values[f"tau_{edge}"] == pytest.approx(TAU[edge], rel=0.02)
        assert values[f"delay_{edge}"] == pytest.approx(SET_DELAY + STAGE_DELAY[edge], abs=0.1e-9)
        # 1 mA from 9 V over one 50 ns step
        assert values[f"energy_{edge}"] == pytest.approx(450e-12, rel=0.01)
    for level in model.LEVELS:
        assert values[f"r_{level}"] == pytest.approx(R_ON[level], rel=0.05)
    # 1 mA from 4.5 V over a 200 ns period, four command pulses
    assert values["energy_pulse"] == pytest.approx(225e-12, rel=0.01)


def with_resets(chain, delay):
    """Reset pulses of the legs that each command turns off, delay after the command."""
    moments = [300e-9 + 50e-9 * index for index in range(len(PATTERN))]
    for level in model.LEVELS:
        chain[f"rst_{level}"] = square(chain["time"], [when + delay for when, step in zip(moments, PATTERN)
                                                        if step != level], 3e-9, VMID)
    return chain


def test_break_before_make_is_the_set_after_the_last_reset():
    chain = with_resets(chain_record(), 1e-9)
    breaks = model.break_times(chain, model.chain_steps(chain))
    assert len(breaks) == len(PATTERN)
    assert breaks == pytest.approx([SET_DELAY - 1e-9] * len(PATTERN), abs=STEP)


def test_break_before_make_takes_the_later_of_two_resets():
    chain = with_resets(chain_record(), 1e-9)
    # the up leg's reset at the first mid command comes 2 ns later than the down leg's
    chain["rst_up"][(chain["time"] >= 351e-9) & (chain["time"] < 354e-9)] = 0.0
    chain["rst_up"][(chain["time"] >= 353e-9) & (chain["time"] < 356e-9)] = VMID
    breaks = model.break_times(chain, model.chain_steps(chain))
    assert breaks[1] == pytest.approx(SET_DELAY - 3e-9, abs=STEP)
    assert breaks[0] == pytest.approx(SET_DELAY - 1e-9, abs=STEP)


def test_a_reset_after_the_set_gives_a_negative_break():
    chain = with_resets(chain_record(), SET_DELAY + 1e-9)
    breaks = model.break_times(chain, model.chain_steps(chain))
    assert max(breaks) == pytest.approx(-1e-9, abs=STEP)


def test_a_leg_never_reset_is_an_error():
    chain = with_resets(chain_record(), 1e-9)
    chain["rst_down"][:] = 0.0
    with pytest.raises(WaveformError, match="no reset pulse of the down leg"):
        model.break_times(chain, model.chain_steps(chain))


def test_extract_tells_rise_from_fall():
    values = model.extract(chain_record(), stage_record(), LOAD, 15e-12, STEP)
    assert values["tau_mid_up"] > 1.5 * values["tau_up_mid"]
    assert values["tau_down_mid"] < 0.5 * values["tau_mid_down"]


def test_a_stage_that_missed_a_set_pulse_is_an_error():
    stage = stage_record()
    stage["set_down"][:] = 0.0
    with pytest.raises(WaveformError, match="order"):
        model.extract(chain_record(), stage, LOAD, 15e-12, STEP)


def test_a_chain_record_cut_short_is_an_error():
    chain = chain_record()
    cut = chain["time"] < 420e-9
    with pytest.raises(WaveformError):
        model.extract({name: values[cut] for name, values in chain.items()}, stage_record(), LOAD, 15e-12, STEP)


def test_rising_edges_and_their_error():
    data = record(PATTERN + PATTERN[:4], ramps=[10e-9, 20e-9, 15e-9, 25e-9])
    edges = model.rising_edges(data)
    assert [name for name, _ in edges] == ["mid_up", "down_mid"] * 3
    assert [seconds * 1e9 for _, seconds in edges][:2] == pytest.approx([8.0, 20.0], abs=0.05)
    slower = [(name, seconds * 1.25) for name, seconds in edges]
    assert model.rise_error(slower, edges) == pytest.approx(25.0)
    with pytest.raises(WaveformError):
        model.rise_error(slower[:-1], edges)


def params_file(path, values, drop=None, replace=None):
    model.write_params(path, values, "test parameters")
    lines = path.read_text().splitlines()
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    if replace:
        lines = [replace[1] if line.startswith(replace[0] + " ") else line for line in lines]
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, values, **changes):
    params_file(folder / "basil_model.params", values, **changes)
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"), *SOURCES], check=True)
    record_path = folder / "record.txt"
    result = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+vdd={VDD}", f"+vhi={VHI}",
                             f"+vmid={VMID}", "+start=300e-9", "+quarter=50e-9", "+periods=2",
                             f"+sample={STEP}", f"+record={record_path}"],
                            cwd=folder, capture_output=True, text=True)
    return result, record_path


MODEL_VALUES = {"step": STEP, "r_load": LOAD, "c_load": 15e-12, "energy_pulse": 2e-12,
                **{f"r_{level}": R_ON[level] for level in model.LEVELS},
                **{f"tau_{edge}": TAU[edge] for edge in model.EDGES},
                **{f"delay_{edge}": SET_DELAY + STAGE_DELAY[edge] for edge in model.EDGES},
                **{f"energy_{edge}": 10e-12 * (index + 1) for index, edge in enumerate(model.EDGES)}}


def test_the_model_rises_with_its_time_constants_and_adds_its_energies(tmp_path):

    result, path = run_model(tmp_path, MODEL_VALUES)
    assert result.returncode == 0, result.stdout + result.stderr
    data = load(path, ["out", "vhi", "vmid", "vdd", "up", "mid", "down", "energy"])
    for name, seconds in model.rising_edges(data):
        assert seconds == pytest.approx(TAU[name] * math.log(9.0), rel=0.02)
    time = data["time"]
    period = np.interp(700e-9, time, data["energy"]) - np.interp(500e-9, time, data["energy"])
    assert period == pytest.approx(4 * 2e-12 + 10e-12 + 20e-12 + 30e-12 + 40e-12, rel=1e-6)
    late = data["time"] > 690e-9
    assert np.mean(data["out"][late]) == pytest.approx(settled("mid"), abs=0.01)


@pytest.mark.parametrize("change", [{"drop": "tau_down_mid"}, {"replace": ("r_up", "r_up twelve")},
                                    {"replace": ("step", "stop 5e-11")}])
def test_a_truncated_or_garbled_parameter_file_stops_the_model(tmp_path, change):
    result, path = run_model(tmp_path, MODEL_VALUES, **change)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
