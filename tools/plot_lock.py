#!/usr/bin/env python3
# draws the committed figure doc/figures/lock_tt.png from the per-cycle csv of the
# typical-corner lock run:
#     python3 tools/mdllmeas cycles WAVEFILE ... --vctl 'v(vctl)' --csv lock_tt.csv
#     python3 tools/plot_lock.py lock_tt.csv doc/figures/lock_tt.png --title TEXT
# the loop bench writes that csv as cycles.csv in its run folder
import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_cycles(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    return {name: [float(row[name]) for row in rows] for name in rows[0]}


def plot(cycles, output, title=None):
    has_vctl = "vctl_v" in cycles
    figure, axes = plt.subplots(2 if has_vctl else 1, 1, figsize=(8, 5), dpi=100, squeeze=False)
    axes = axes[:, 0]

    axes[0].plot(cycles["cycle"], cycles["phase_error_ps"], marker=".", linewidth=1)
    axes[0].axhline(0, color="gray", linewidth=0.5)
    axes[0].set_xlabel("reference cycle")
    axes[0].set_ylabel("phase error (ps)")
    axes[0].grid(True, alpha=0.3)

    if has_vctl:
        axes[1].plot(cycles["time_ns"], cycles["vctl_v"], linewidth=1)
        axes[1].set_xlabel("time (ns)")
        axes[1].set_ylabel("vctl (V)")
        axes[1].grid(True, alpha=0.3)

    if title:
        figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="lock transient figure")
    parser.add_argument("csv")
    parser.add_argument("png", nargs="?", default="doc/figures/lock_tt.png")
    parser.add_argument("--title")
    args = parser.parse_args(argv)
    plot(read_cycles(args.csv), args.png, args.title)


if __name__ == "__main__":
    main()
