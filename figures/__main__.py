import argparse
import os
import sys

from . import stress, supply, transmit
from .waveform import WaveformError, load


def waveform_figures(arguments, folder):
    if arguments.bench == "tx":
        data = load(arguments.file or os.path.join(folder, "tx.txt"), transmit.COLUMNS, arguments.stop)
        return transmit.figures(data)
    data = load(arguments.file or os.path.join(folder, "rx.txt"), supply.RECEIVE, arguments.stop)
    return supply.receive(data, arguments.start, arguments.stop), []


def stress_figures(arguments, folder):
    devices = stress.read_devices(os.path.join(folder, arguments.devices))
    records = [(os.path.splitext(os.path.basename(path))[0], os.path.join(folder, path))
               for path in arguments.records]
    found = stress.survey(devices, records)
    for figure, worst in found.items():
        print(f"worst {figure[:3]}: {worst.volts:.4g} V on {worst.device.label} ({worst.device.kind}), "
              f"{worst.case} at {worst.time * 1e6:.4f} us")
    return {figure: worst.volts for figure, worst in found.items()}, []


def main():
    parser = argparse.ArgumentParser(prog="figures")
    benches = parser.add_subparsers(dest="bench", required=True)
    for name in ("tx", "rx"):
        bench = benches.add_parser(name)
        bench.add_argument("--file", help="waveform written by the deck (default: the run folder's)")
        bench.add_argument("--stop", type=float, required=True, help="last time the record must reach, s")
        bench.add_argument("--from", dest="start", type=float, help="rx: start of the averaging window, s")
    soa = benches.add_parser("soa")
    soa.add_argument("--devices", required=True, help="device lines of the expanded listing")
    soa.add_argument("records", nargs="+", help="binary rawfiles of node voltages, one a case")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if arguments.bench == "soa":
            values, errors = stress_figures(arguments, folder)
        else:
            values, errors = waveform_figures(arguments, folder)
    except (WaveformError, stress.StressError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for error in errors:
        print(f"figures: {error}", file=sys.stderr)
    return 1 if errors else 0


sys.exit(main())
