import argparse
import csv
import os
import sys

import numpy as np

from .loop import PS, measure_loop, phase_errors
from .order import band_order, read_stage_delays
from .record import MeasureError, read_record


def number(value):
    if isinstance(value, (int, np.integer)):
        return str(value)
    return f"{value:.6g}"


def add_common(parser):
    parser.add_argument("wavefile")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--ref", required=True)
    parser.add_argument("--fb", required=True)
    parser.add_argument("--start", type=float, required=True)


def parse(argv):
    parser = argparse.ArgumentParser(prog="mdllmeas")
    commands = parser.add_subparsers(dest="command", required=True)

    loop = commands.add_parser("loop")
    add_common(loop)
    loop.add_argument("--out", required=True)
    loop.add_argument("--p0", required=True)
    loop.add_argument("--p9", required=True)
    loop.add_argument("--supply", required=True)
    loop.add_argument("--hold", type=int, default=20)

    cycles = commands.add_parser("cycles")
    add_common(cycles)
    cycles.add_argument("--vctl")
    cycles.add_argument("--csv", required=True)

    # run after the stage bench's deck, which leaves its log in $SIGNOFF_DIR
    order = commands.add_parser("order")
    order.add_argument("log", nargs="?")
    return parser.parse_args(argv)


def run_loop(args):
    record = read_record(args.wavefile)
    names = {key: getattr(args, key) for key in ("ref", "fb", "out", "p0", "p9", "supply")}
    figures = measure_loop(record, names, args.vdd, args.period, args.start, args.hold)
    sys.stdout.write("".join(f"{name} = {number(value)}\n" for name, value in figures.items()))


def run_cycles(args):
    record = read_record(args.wavefile)
    names = {"ref": args.ref, "fb": args.fb}
    times, errors = phase_errors(record, names, args.vdd, args.period, args.start)
    if errors.size == 0:
        raise MeasureError(f"{args.wavefile}: no compared cycle")
    header = ["cycle", "time_ns", "phase_error_ps"]
    columns = [np.arange(1, errors.size + 1), times * 1e9, errors * PS]
    if args.vctl:
        header.append("vctl_v")
        columns.append(np.interp(times, record.time, record.column(args.vctl)))

    try:
        with open(args.csv, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(header)
            for row in zip(*columns):
                writer.writerow(number(value) for value in row)
    except OSError as error:
        raise MeasureError(f"{args.csv}: {error.strerror}") from None


def run_order(args):
    path = args.log
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no log given and SIGNOFF_DIR is not set")
        path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    violations, step_min, step_max = band_order(read_stage_delays(text))
    sys.stdout.write(f"band_order = {violations}\nstep_min_pct = {number(step_min)}\n"
                     f"step_max_pct = {number(step_max)}\n")


def main(argv=None):
    args = parse(argv)
    try:
        if args.command == "loop":
            run_loop(args)
        elif args.command == "order":
            run_order(args)
        else:
            run_cycles(args)
    except MeasureError as error:
        print(f"mdllmeas: {error}", file=sys.stderr)
        return 2
    return 0
