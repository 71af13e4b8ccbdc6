import argparse
import glob
import os
import sys

from . import powerup, supply, transmit
from .waveform import WaveformError, load


def orders(folder, bench, runs):
    """Power-up figures of every rail order that the deck wrote, worst first."""
    paths = sorted(glob.glob(os.path.join(folder, f"{bench}_*.txt")))
    if len(paths) != runs:
        raise WaveformError(f"{len(paths)} {bench} records in {folder}, expected {runs}")
    results = []
    for path in paths:
        figures = powerup.judge(powerup.read(path))
        print(f"{os.path.basename(path)}: leg {figures['leg']:.4g} A, rails {figures['shoot']:.4g} A, "
              f"settle {figures['settle']:.4g} s")
        results.append(figures)
    worst = {name: max(figures[name] for figures in results) for name in results[0]}
    values = {"leg_ua": worst["leg"] * 1e6, "settle_us": worst["settle"] * 1e6}
    if bench == "powerup":
        values["shoot_ua"] = worst["shoot"] * 1e6
    else:
        values["state_ok"] = int(all(powerup.state_good(figures) for figures in results))
    return values

def main():
    parser = argparse.ArgumentParser(prog="figures")
    parser.add_argument("bench", choices=["tx", "rx", "powerup", "startup"])
    parser.add_argument("--file", help="waveform written by the deck (default: the run folder's)")
    parser.add_argument("--stop", type=float, help="tx and rx: last time the record must reach, s")
    parser.add_argument("--runs", type=int, help="powerup and startup: records the deck writes")
    parser.add_argument("--from", dest="start", type=float, help="rx: start of the averaging window, s")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if arguments.bench in ("powerup", "startup"):
            if not arguments.runs:
                raise WaveformError(f"{arguments.bench} needs --runs")
            values, errors = orders(folder, arguments.bench, arguments.runs), []
        elif arguments.stop is None:
            raise WaveformError(f"{arguments.bench} needs --stop")
        elif arguments.bench == "tx":
            data = load(arguments.file or os.path.join(folder, "tx.txt"), transmit.COLUMNS, arguments.stop)
            values, errors = transmit.figures(data)
        else:
            data = load(arguments.file or os.path.join(folder, "rx.txt"), supply.RECEIVE, arguments.stop)
            values, errors = supply.receive(data, arguments.start, arguments.stop), []
    except WaveformError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for error in errors:
        print(f"figures: {error}", file=sys.stderr)
    return 1 if errors else 0


sys.exit(main())
