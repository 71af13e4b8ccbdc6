import argparse
import os
import sys

from . import supply, transmit
from .waveform import WaveformError, load

def main():
    parser = argparse.ArgumentParser(prog="figures")
    parser.add_argument("bench", choices=["tx", "rx"])
    parser.add_argument("--file", help="waveform written by the deck (default: the run folder's)")
    parser.add_argument("--stop", type=float, required=True, help="last time the record must reach, s")
    parser.add_argument("--from", dest="start", type=float, help="rx: start of the averaging window, s")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if arguments.bench == "tx":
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
