import argparse
import glob
import os
import sys

import numpy as np

from . import bipolar, powerup, recovery, runt, stress, supply, transmit
from .waveform import WaveformError, load


def waveform_figures(arguments, folder):
    if arguments.bench == "tx":
        data = load(arguments.file or os.path.join(folder, "tx.txt"), transmit.COLUMNS, arguments.stop)
        return transmit.figures(data)
    data = load(arguments.file or os.path.join(folder, "rx.txt"), supply.RECEIVE, arguments.stop)
    return supply.receive(data, arguments.start, arguments.stop), []


def bipolar_figures(arguments, folder):
    data = load(arguments.file or os.path.join(folder, "bipolar.txt"), bipolar.COLUMNS, arguments.stop)
    return bipolar.figures(data)


def stress_figures(arguments, folder):
    devices = stress.read_devices(os.path.join(folder, arguments.devices))
    records = [(os.path.splitext(os.path.basename(path))[0], os.path.join(folder, path))
               for path in arguments.records]
    found = stress.survey(devices, records)
    for figure, worst in found.items():
        print(f"worst {figure[:3]}: {worst.volts:.4g} V on {worst.device.label} ({worst.device.kind}), "
              f"{worst.case} at {worst.time * 1e6:.4f} us")
    return {figure: worst.volts for figure, worst in found.items()}, []


def runt_figures(arguments, folder):
    widths = []
    widest_runt = 0.0
    worst = None
    failed = []
    for path in arguments.records:
        data = load(os.path.join(folder, path), runt.COLUMNS)
        case = os.path.splitext(os.path.basename(path))[0]
        found = runt.pulse_widths(data, arguments.first)
        if not found:
            raise WaveformError(f"{case}: no one-shot pulse after the first runt")
        widths += found
        for event in runt.events(data, arguments.first, arguments.spacing, arguments.count):
            widest_runt = max(widest_runt, event.runt_s)
            if worst is None or event.overlap_c > worst[1].overlap_c:
                worst = (case, event)
            if not event.state_ok:
                failed.append(f"{case} at {event.start * 1e6:.4f} us ({event.runt_s * 1e9:.2g} ns runt)")

    # runts can cut a pulse short or run two together, so the width that the runts must span is the usual one
    pulse = float(np.median(widths))
    print(f"one-shot pulses: {pulse * 1e9:.3g} ns usual, {min(widths) * 1e9:.3g} to {max(widths) * 1e9:.3g} ns")
    if widest_runt < 2 * pulse:
        raise WaveformError(f"widest runt {widest_runt * 1e9:.3g} ns is short of twice the {pulse * 1e9:.3g} ns pulse")
    case, event = worst
    print(f"largest overlap: {event.overlap_c * 1e12:.4g} pC in {case} at {event.start * 1e6:.4f} us "
          f"({event.runt_s * 1e9:.2g} ns runt)")
    for failure in failed:
        print(f"wrong final level: {failure}")
    return {"overlap_pc": event.overlap_c * 1e12, "state_ok": 0 if failed else 1,
            "pulse_ns": pulse * 1e9, "widest_runt_ns": widest_runt * 1e9}, []


def brownout_figures(arguments, folder):
    event = arguments.event or os.environ.get("SIGNOFF_EVENT")
    if event is None:
        raise WaveformError("no event: give --event or run under a row that sets it")
    case = recovery.case(event)
    timeline = recovery.timeline(case)
    data = load(os.path.join(folder, arguments.record), recovery.COLUMNS, timeline.stop)
    recovery.check_case(data, case, timeline)
    result = recovery.recovery(data, timeline, case.rail)
    print(f"event {event}, {case.name}: rails {result.shoot_a * 1e6:.3g} uA, legs {result.leg_a * 1e6:.3g} uA, "
          f"settled {result.settle_s * 1e6:.3g} us after the rails" + ("" if result.settled else " (not settled)")
          + f", VHI - FLOOR {result.floor_peak_v:.3g} V peak, {result.floor_over_s * 1e6:.3g} us above 5.5 V"
          + (f", last level held {result.held}" if case.rail == "vdd" else ""))
    values = {
        "shoot_ua": result.shoot_a * 1e6,
        "leg_ua": result.leg_a * 1e6,
        "settle_us": result.settle_s * 1e6,
        "floor_peak_v": result.floor_peak_v,
        "floor_over_us": result.floor_over_s * 1e6,
    }
    if case.rail == "vdd":
        values["vdd_hold_ok"] = result.held
    if arguments.devices:
        devices = stress.read_devices(os.path.join(folder, arguments.devices))
        found = stress.survey(devices, [(case.name, os.path.join(folder, arguments.raw))])
        for figure, worst in found.items():
            # extracted devices carry bare numbers, so the terminals name them
            device = worst.device
            print(f"worst {figure[:3]}: {worst.volts:.4g} V on {device.label} ({device.kind}, drain {device.drain}, "
                  f"gate {device.gate}, source {device.source}) at {worst.time * 1e6:.4f} us")
            values[figure] = worst.volts
    return values, []


def order_figures(arguments, folder):
    """Power-up figures of every rail order that the deck wrote, the worst over them."""
    paths = sorted(glob.glob(os.path.join(folder, f"{arguments.bench}_*.txt")))
    if len(paths) != arguments.runs:
        raise WaveformError(f"{len(paths)} {arguments.bench} records in {folder}, expected {arguments.runs}")
    results = []
    for path in paths:
        figures = powerup.judge(powerup.read(path))
        print(f"{os.path.basename(path)}: leg {figures['leg']:.4g} A, rails {figures['shoot']:.4g} A, "
              f"settle {figures['settle']:.4g} s")
        results.append(figures)
    worst = {name: max(figures[name] for figures in results) for name in results[0]}
    values = {"leg_ua": worst["leg"] * 1e6, "settle_us": worst["settle"] * 1e6}
    if arguments.bench == "powerup":
        values["shoot_ua"] = worst["shoot"] * 1e6
    else:
        values["state_ok"] = int(all(powerup.state_good(figures) for figures in results))
    return values, []


def main():
    parser = argparse.ArgumentParser(prog="figures")
    benches = parser.add_subparsers(dest="bench", required=True)
    for name in ("tx", "rx"):
        bench = benches.add_parser(name)
        bench.add_argument("--file", help="waveform written by the deck (default: the run folder's)")
        bench.add_argument("--stop", type=float, required=True, help="last time the record must reach, s")
        bench.add_argument("--from", dest="start", type=float, help="rx: start of the averaging window, s")
    burst = benches.add_parser("bipolar")
    burst.add_argument("--file", help="waveform written by the deck (default: the run folder's)")
    burst.add_argument("--stop", type=float, required=True, help="last time the record must reach, s")
    for name in ("powerup", "startup"):
        bench = benches.add_parser(name)
        bench.add_argument("--runs", type=int, required=True, help="records that the deck writes")
    soa = benches.add_parser("soa")
    soa.add_argument("--devices", required=True, help="device lines of the expanded listing")
    soa.add_argument("records", nargs="+", help="binary rawfiles of node voltages, one a case")
    runts = benches.add_parser("runt")
    runts.add_argument("--first", type=float, required=True, help="start of the first runt window, s")
    runts.add_argument("--spacing", type=float, required=True, help="length of each runt window, s")
    runts.add_argument("--count", type=int, required=True, help="runt windows in each record")
    runts.add_argument("records", nargs="+", help="waveforms written by the deck, one a pair of levels")
    brownout = benches.add_parser("brownout")
    brownout.add_argument("--event", help="case number from 1 (default: SIGNOFF_EVENT)")
    brownout.add_argument("--record", default="brownout.txt", help="waveform written by the deck")
    brownout.add_argument("--devices", help="device lines of the expanded listing, for the stress survey")
    brownout.add_argument("--raw", default="brownout.raw", help="binary rawfile of node voltages")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if arguments.bench == "soa":
            values, errors = stress_figures(arguments, folder)
        elif arguments.bench == "brownout":
            values, errors = brownout_figures(arguments, folder)
        elif arguments.bench == "runt":
            values, errors = runt_figures(arguments, folder)
        elif arguments.bench == "bipolar":
            values, errors = bipolar_figures(arguments, folder)
        elif arguments.bench in ("powerup", "startup"):
            values, errors = order_figures(arguments, folder)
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
