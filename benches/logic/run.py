#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
BENCH = ROOT / "benches" / "logic"
PARAMS = ROOT / "model" / "params"
MODEL = ROOT / "model" / "mdll_model.sv"
MODEL_CHECKS = ROOT / "model" / "mdll_checks.sv"

BUILD_SECONDS = 1800
RUN_SECONDS = 600

CHECK_LINE = re.compile(r"^check (\S+) (pass|FAIL) (.+)$")
RESULT_LINE = re.compile(r"^result case=(\S+) checks=(\d+) failures=(\d+)$")
PROBE_CODE = re.compile(r"^probe code=(\d+) dlo_ps=(\S+) dhi_ps=(\S+)$")
PROBE_SUMMARY = re.compile(r"^probe period_ps=(\S+) c_lo=(-?\d+) c_hi=(-?\d+)$")
FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+)$")
PARAM_LINE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


@dataclass
class Case:
    label: str
    case: str
    corner: str
    period_ps: float
    duty: float = 0.4
    variant: str = ""


# the probes come first, because the variants are made from what they print
PROBES = [
    Case("probe_tt_500", "probe", "tt", 2000.0),
    Case("probe_ss_300", "probe", "ss", 3333.0),
]

CASES = [
    Case("search_tt_500", "search", "tt", 2000.0),
    Case("search_tt_300", "search", "tt", 3333.0),
    Case("search_ss_500", "search", "ss", 2000.0),
    Case("search_ss_300", "search", "ss", 3333.0, duty=0.6),
    Case("search_ff_500", "search", "ff", 2000.0, duty=0.6),
    Case("search_ff_300", "search", "ff", 3333.0),
    Case("drift_wake_tt_500", "drift_wake", "tt", 2000.0),
    Case("drift_edge_ss_500", "drift_edge", "ss", 2000.0),
    Case("standby_locked_tt_500", "standby_locked", "tt", 2000.0),
    Case("standby_search_tt_300", "standby_search", "tt", 3333.0),
    Case("standby_acquire_ss_500", "standby_acquire", "ss", 2000.0),
    Case("loss_relock_tt_500", "loss_relock", "tt", 2000.0),
    Case("loss_hold_ff_500", "loss_hold", "ff", 2000.0),
    Case("override_2t_tt_500", "override_2t", "tt", 2000.0),
    Case("too_fast_tt_500", "too_fast", "tt", 2000.0),
    Case("too_slow_ss_300", "too_slow", "ss", 3333.0),
    Case("gap_tt_500", "gap", "tt", 2000.0, variant="gap"),
    Case("swap_low_tt_500", "nonmonotonic", "tt", 2000.0, variant="swap_low"),
    Case("swap_high_ss_300", "nonmonotonic", "ss", 3333.0, variant="swap_high"),
    Case("acquire_timeout_tt_500", "acquire_timeout", "tt", 2000.0),
    Case("preset_vlo_ss_500", "preset_vlo", "ss", 2000.0),
    Case("preset_vhi_ff_300", "preset_vhi", "ff", 3333.0),
    Case("registers_tt_500", "registers", "tt", 2000.0),
    Case("enable_ff_300", "enable", "ff", 3333.0),
]


# parsing

def parse_case(text, case):
    """Checks and failures of one run; every check line and exactly one result line must parse."""
    checks = failed = 0
    results = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("check"):
            match = CHECK_LINE.match(line)
            if not match or match.group(1) != case:
                raise BenchError(f"unparsed check line: {line!r}")
            checks += 1
            failed += match.group(2) == "FAIL"
        elif line.startswith("result"):
            match = RESULT_LINE.match(line)
            if not match:
                raise BenchError(f"unparsed result line: {line!r}")
            results.append(match)
    if len(results) != 1:
        raise BenchError(f"case {case}: {len(results)} result lines, expected one")
    result = results[0]
    if result.group(1) != case:
        raise BenchError(f"result names case {result.group(1)}, expected {case}")
    reported_checks, reported_failures = int(result.group(2)), int(result.group(3))
    if reported_checks != checks or reported_failures != failed:
        raise BenchError(f"case {case}: result says {reported_checks} checks and {reported_failures} failures, "
                         f"the check lines {checks} and {failed}")
    if checks == 0:
        raise BenchError(f"case {case}: no check was made")
    return checks, failed


def parse_probe(text):
    """Line delay at vlo and vhi of every code, and the period and search bounds of the probe run."""
    delays = {}
    summary = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("probe code="):
            match = PROBE_CODE.match(line)
            if not match:
                raise BenchError(f"unparsed probe line: {line!r}")
            code = int(match.group(1))
            if code in delays or code > 31:
                raise BenchError(f"probe code {code} repeated or out of range")
            delays[code] = (finite(match.group(2)), finite(match.group(3)))
        elif line.startswith("probe period_ps="):
            match = PROBE_SUMMARY.match(line)
            if not match or summary is not None:
                raise BenchError(f"unparsed or repeated probe summary: {line!r}")
            summary = (finite(match.group(1)), int(match.group(2)), int(match.group(3)))
    if sorted(delays) != list(range(32)) or summary is None:
        raise BenchError(f"probe incomplete: {len(delays)} codes, summary {'found' if summary else 'missing'}")
    return delays, summary


def finite(text):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"not a finite number: {text!r}")
    return value


def parse_figure(text, name):
    """One integer figure printed once as 'name = N'."""
    values = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(name):
            match = FIGURE_LINE.match(line)
            if not match or match.group(1) != name:
                raise BenchError(f"unparsed line: {line!r}")
            values.append(int(match.group(2)))
    if len(values) != 1:
        raise BenchError(f"{name} printed {len(values)} times, expected once")
    return values[0]


def vcd_unknowns(text, scope):
    """Signals under scope holding x or z in the VCD at the point where dumping was switched off."""
    names = {}
    path = []
    lines = iter(text.splitlines())
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "$scope":
            path.append(words[2])
        elif words[0] == "$upscope":
            path.pop()
        elif words[0] == "$var":
            if len(words) < 6 or words[-1] != "$end":
                raise BenchError(f"unparsed VCD declaration: {line!r}")
            if words[1] != "parameter" and ".".join(path).startswith(scope):
                names.setdefault(words[3], ".".join(path + [words[4]]))
        elif words[0] == "$enddefinitions":
            break
    else:
        raise BenchError("VCD has no $enddefinitions")
    if not names:
        raise BenchError(f"VCD declares nothing under {scope}")

    values = {}
    for line in lines:
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if line.startswith("$dumpoff"):
            break
        if line.startswith("$"):
            continue
        if line[0] in "bBrR":
            value, _, code = line[1:].partition(" ")
            if not code:
                raise BenchError(f"unparsed VCD change: {line!r}")
        else:
            value, code = line[0], line[1:]
        values[code] = value.lower()
    else:
        raise BenchError("VCD has no $dumpoff, so no state was captured")
    missing = [names[code] for code in names if code not in values]
    if missing:
        raise BenchError(f"VCD gives no value for {missing[:3]}")
    return sorted(names[code] for code in names if set(values[code]) & {"x", "z"})


# parameter variants

def read_params(path):
    entries = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            entries.append((None, line))
            continue
        match = PARAM_LINE.match(line)
        if not match:
            raise BenchError(f"{path}:{number}: not a name = value line")
        entries.append((match.group(1), match.group(2)))
    return entries


def write_params(entries, path, note):
    lines = [f"# generated by benches/logic/run.py: {note}"]
    for name, value in entries:
        lines.append(value if name is None else f"{name} = {value}")
    Path(path).write_text("\n".join(lines) + "\n")


def swapped(entries, first, second):
    """Parameters with the line fits of two codes exchanged."""
    table = {name: value for name, value in entries if name}
    out = []
    for name, value in entries:
        match = re.match(r"line_(\d\d)_(c\d)$", name or "")
        if match and int(match.group(1)) in (first, second):
            other = second if int(match.group(1)) == first else first
            key = f"line_{other:02d}_{match.group(2)}"
            if key not in table:
                raise BenchError(f"no {key} to swap with {name}")
            value = table[key]
        out.append((name, value))
    return out


def with_gap(entries, delays, period_ps, split):
    """Parameters where codes up to split end below 0.9 T at vlo and the others start above 1.1 T at vhi."""
    low_shift = math.log(0.9 * period_ps / delays[split][0])
    high_shift = math.log(1.1 * period_ps / delays[split + 1][1])
    out = []
    for name, value in entries:
        match = re.match(r"line_(\d\d)_c0$", name or "")
        if match:
            shift = low_shift if int(match.group(1)) <= split else high_shift
            value = repr(finite(value) + shift)
        out.append((name, value))
    return out


# simulation

def run(command, seconds, log, folder=None):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=seconds, cwd=folder)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {seconds} s") from None
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}") from None
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise BenchError(f"{command[0]} exited with {result.returncode}: " + " | ".join(tail))
    return result.stdout


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not installed")
    return path


def reset_test(rtl, work):
    folder = work / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    run([tool("iverilog"), "-g2012", "-o", str(image), *map(str, rtl), str(BENCH / "reset_tb.sv")],
        BUILD_SECONDS, folder / "build.log")
    text = run([tool("vvp"), "-n", str(image), "+seed=1"], RUN_SECONDS, folder / "run.log", folder)
    outputs = parse_figure(text, "reset_outputs_unknown")
    vcd = folder / "reset.vcd"
    if not vcd.is_file():
        raise BenchError("the reset test wrote no reset.vcd")
    internal = vcd_unknowns(vcd.read_text(), "reset_tb.dut")
    for name in internal:
        print(f"reset test: {name} unknown while reset is held")
    print(f"reset test: {outputs} output items and {len(internal)} internal signals unknown")
    return outputs + len(internal)


def build_closed(rtl, work):
    folder = work / "closed"
    folder.mkdir(parents=True, exist_ok=True)
    # the model and the testbench time edges with real-valued delays, so ZERODLY is expected there
    run([tool("verilator"), "--binary", "--timing", "--assert", "--timescale", "1ps/1fs", "-j", "1",
         "-Wno-ZERODLY", "-Wno-TIMESCALEMOD", "--top-module", "logic_tb", "-Mdir", str(folder), "-o", "logic_sim",
         *map(str, rtl), str(MODEL), str(MODEL_CHECKS), str(BENCH / "logic_tb.sv")],
        BUILD_SECONDS, work / "verilator.log")
    return folder / "logic_sim"


def simulate(binary, case, params, work):
    command = [str(binary), f"+case={case.case}", f"+model_params={params}", f"+period_ps={case.period_ps}",
               f"+duty={case.duty}"]
    return run(command, RUN_SECONDS, work / f"{case.label}.log")


def main():
    parser = argparse.ArgumentParser(description="logic bench: reset test and the controller around mdll_model")
    parser.add_argument("--params", type=Path, default=PARAMS, help="folder of the per-corner fits")
    options = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError("rtl/ holds no .sv file")

    # the reset test needs no model, so its figure stands even when the closed runs can't be made
    print(f"reset_unknown = {reset_test(rtl, work)}", flush=True)

    for path in (MODEL, MODEL_CHECKS):
        if not path.is_file():
            raise BenchError(f"{path.relative_to(ROOT)} is missing")
    # a corner without its fit can't be run, so each of its cases counts as one failed check
    corners, unfitted = {}, []
    for corner in ("tt", "ss", "ff"):
        path = options.params / f"{corner}.txt"
        if path.is_file():
            corners[corner] = path
        else:
            unfitted.append(corner)
            print(f"no fit for {corner}: {path} is missing, so its cases fail", flush=True)

    binary = build_closed(rtl, work)

    checks = failed = 0
    variants = {}
    for case in PROBES:
        text = simulate(binary, case, corners[case.corner], work)
        delays, (period_ps, low, high) = parse_probe(text)
        entries = read_params(corners[case.corner])
        if case.label == "probe_tt_500":
            split = min(max(high, 0), 30)
            variants["gap"] = (with_gap(entries, delays, period_ps, split), f"gap after code {split}")
            code = min(max(low, 1), 31)
            variants["swap_low"] = (swapped(entries, code - 1, code), f"codes {code - 1} and {code} swapped")
        else:
            code = min(max(high, 0), 30)
            variants["swap_high"] = (swapped(entries, code, code + 1), f"codes {code} and {code + 1} swapped")
        count, bad = parse_case(text, case.case)
        checks += count
        failed += bad

    for case in CASES:
        if case.corner in unfitted:
            print(f"case {case.label}: not run, 1 failed")
            checks += 1
            failed += 1
            continue
        params = corners[case.corner]
        if case.variant:
            entries, note = variants[case.variant]
            params = work / f"{case.label}.txt"
            write_params(entries, params, f"{case.corner} fit with {note}")
        count, bad = parse_case(simulate(binary, case, params, work), case.case)
        print(f"case {case.label}: {count} checks, {bad} failed")
        checks += count
        failed += bad

    print(f"failures = {failed}")
    print(f"checks = {checks}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        sys.exit(1)
