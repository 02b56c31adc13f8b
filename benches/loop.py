#!/usr/bin/env python3
"""Closed-loop lock run of the whole transistor multiplier at one signoff corner."""
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# per corner, the band whose control range centres the period on the line bench
# at 500 MHz, and the preset extreme farther from the period
SETTINGS = {
    "tt": {"band": 6, "preset": "lo"},
}

FREF = 500e6
DUTY = 0.4
NSETTLE = 10
NCYCLES = 32
HOLD = 20
STEP = 2e-12

PARENTS = ["spice/inbuf.sp", "spice/line.sp", "spice/mdll.sp"]
PROBES = {
    "ref": "v(xdut.ref_det)",
    "fb": "v(xdut.fb)",
    "out": "v(clk_out)",
    "p0": "v(xdut.p0)",
    "p9": "v(xdut.xline.p9)",
    "vctl": "v(vctl)",
    "supply": "i(vsupply)",
}
FAILURE = re.compile(r"\berror\b|abort|timestep too small|singular matrix|no such vector|"
                     r"could not find|unknown subckt|not found", re.IGNORECASE)


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not Path(path).is_file():
            fail(f"{name} names no file ({path!r})")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in SETTINGS:
        fail(f"no band code chosen for corner {corner!r}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return header, netlist, corner, vdd, folder


def write_deck(folder, header, netlist, corner, cycles):
    choice = SETTINGS[corner]
    band = choice["band"]
    tref = 1 / FREF
    tstop = tref / 2 + (NSETTLE + cycles + 1) * tref
    bits = "\n".join(f".param bit{i}={(band >> i) & 1}" for i in range(5))
    lines = [
        "* mdll closed loop",
        f".include {header}",
        f".include {netlist}",
        *(f".include {ROOT / p}" for p in PARENTS),
        f".param fref={FREF:g} duty={DUTY}",
        f".param nsettle={NSETTLE} ncycles={cycles}",
        f".param prelo={int(choice['preset'] == 'lo')} prehi={int(choice['preset'] == 'hi')}",
        bits,
        f".include {ROOT / 'benches/loop_tb.sp'}",
        ".option method=trap rshunt=1e9",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP:g} {tstop:g} 0 {STEP:g} uic",
        "wrdata waves.txt " + " ".join(PROBES.values()),
        "rusage totiter cputime",
        ".endc",
        ".end",
    ]
    (folder / "loop.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    return band, tstop


def simulate(folder):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(folder / "loop.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = (folder / "loop.log").read_text(errors="replace")
    bad = [line for line in text.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        fail(f"ngspice failed (exit {result.returncode}): {bad[:3]}")
    if not (folder / "waves.txt").is_file():
        fail("ngspice wrote no waveforms")
    with open(folder / "loop.log", "a") as log:
        log.write(f"\nlock run cpu time: {cpu:.1f} s on one thread\n")
    return cpu


def run_measure(arguments):
    result = subprocess.run([sys.executable, "-m", "mdllmeas", *arguments], capture_output=True,
                            text=True, env={**os.environ, "PYTHONPATH": str(ROOT / "tools")})
    if result.returncode != 0:
        fail(f"measurement failed: {result.stderr.strip()}")
    return result.stdout


def measure(folder, vdd, start):
    waves = str(folder / "waves.txt")
    common = ["--vdd", f"{vdd}", "--period", f"{1 / FREF:g}", "--start", f"{start:g}",
              "--ref", PROBES["ref"], "--fb", PROBES["fb"]]
    loop = ["loop", waves, *common, "--hold", str(HOLD)]
    for option in ("out", "p0", "p9", "supply"):
        loop += [f"--{option}", PROBES[option]]
    figures = run_measure(loop)
    run_measure(["cycles", waves, *common, "--vctl", PROBES["vctl"],
                 "--csv", str(folder / "cycles.csv")])
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=NCYCLES,
                        help="compared reference cycles; fewer only for a quick look while designing")
    args = parser.parse_args()
    header, netlist, corner, vdd, folder = environment()
    band, _ = write_deck(folder, header, netlist, corner, args.cycles)
    cpu = simulate(folder)
    tref = 1 / FREF
    start = tref / 2 + NSETTLE * tref - 0.3 * tref + tref
    print(f"band_code = {band}")
    print(measure(folder, vdd, start), end="")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
