#!/usr/bin/env python3
import argparse
import csv
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

TABLE_HEAD = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEAD = ["row", "where", "value", "unit", "netlist"]
VERDICTS = {"met": "pass", "missed": "fail", "measured": "no limit", "not measured": "no figure"}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
ERROR = re.compile(r"(?i)^\s*error\b.*")
CROSSING_FORM = {
    "loop": (("model_agreement", "lock_typical", "lock", "lock_start"),
             "the settling run and the model take the corner's own model table, so the loop bench runs its "
             "transistor run and its kick alone at a crossing"),
}


class CrossingError(Exception):
    pass


@dataclass
class Line:
    row: str
    figure: str
    limit: str
    verdict: str
    error: str = ""


@dataclass
class Run:
    crossing: str
    bench: str
    command: str = ""
    started: str = ""
    status: int = None
    lines: list = field(default_factory=list)
    fault: str = ""
    figures: dict = field(default_factory=dict)

    @property
    def broken(self):
        return bool(self.fault) or any(line.verdict == "no figure" for line in self.lines)


def bench_crossings(entries, crossings):
    found = {}
    for entry in entries:
        name, at, chosen = entry.partition("@")
        only = chosen.split(",") if at else crossings
        if not name or not all(only):
            raise CrossingError(f"--benches: {entry!r} is neither NAME nor NAME@CROSSING,CROSSING")
        if name in found:
            raise CrossingError(f"--benches: bench {name} is named twice")
        if unknown := [crossing for crossing in only if crossing not in crossings]:
            raise CrossingError(f"--benches: {entry} names {', '.join(unknown)}, which --crossings does not list")
        found[name] = only
    return found


def spec_rows(config):
    # (name, figure, about) of every row, with the included files first; paths are from the project's root
    found = []
    data = tomllib.loads(Path(config).read_text())
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        found += spec_rows(path)
    for entry in data.get("spec", []):
        found.append((entry["name"], entry.get("figure", ""), entry.get("about") or entry["name"]))
    return found


def cells(line, path, number):
    parts = [part.strip().replace("\\|", "|") for part in re.split(r"(?<!\\)\|", line.strip())]
    if len(parts) < 2 or parts[0] or parts[-1]:
        raise CrossingError(f"{path}:{number}: not a table row")
    return parts[1:-1]


def read_table(path, rows):
    # two rows may share their about text, so each line takes the first row of its bench not yet taken
    rows = list(rows)
    text = path.read_text().splitlines()
    if len(text) < 2 or cells(text[0], path, 1) != TABLE_HEAD:
        raise CrossingError(f"{path}:1: the header is not {' | '.join(TABLE_HEAD)}")
    found = []
    for number, line in enumerate(text[2:], start=3):
        if not line.strip():
            continue
        parts = cells(line, path, number)
        if len(parts) != len(TABLE_HEAD):
            raise CrossingError(f"{path}:{number}: a row needs {len(TABLE_HEAD)} cells")
        about, limit, worst, unit, _, _, _, status = parts
        word = status.removesuffix(" (stretch)").removesuffix(" on the schematic")
        if word not in VERDICTS:
            raise CrossingError(f"{path}:{number}: unknown status {status!r}")
        name = next((name for name, text in rows if text == about), None)
        if name is None:
            raise CrossingError(f"{path}:{number}: no [[spec]] row of this bench is about {about!r}")
        rows.remove((name, about))
        if (word == "not measured") != (worst == ""):
            raise CrossingError(f"{path}:{number}: status {status!r} with worst value {worst!r}")
        if worst:
            try:
                float(worst)
            except ValueError:
                raise CrossingError(f"{path}:{number}: worst value {worst!r} is not a number") from None
        found.append(Line(name, f"{worst} {unit}".strip() if worst else "", limit, VERDICTS[word]))
    return found


def read_values(path):
    with open(path, newline="") as handle:
        table = list(csv.reader(handle))
    if not table or table[0] != VALUES_HEAD:
        raise CrossingError(f"{path}:1: the header is not {','.join(VALUES_HEAD)}")
    names = set()
    for number, entry in enumerate(table[1:], start=2):
        if len(entry) != len(VALUES_HEAD):
            raise CrossingError(f"{path}:{number}: a line needs {len(VALUES_HEAD)} fields")
        try:
            float(entry[2])
        except ValueError:
            raise CrossingError(f"{path}:{number}: value {entry[2]!r} is not a number") from None
        names.add(entry[0])
    return names


def read_log(run, path):
    # the console of signoff sim between a 'started' and '$ command' head and an 'exit N' tail
    rows, summary, last = {}, "", ""
    for line in path.read_text(errors="replace").splitlines():
        if line.strip() and not line.startswith(("started ", "$ ", "exit ", "Not a sign-off")):
            last = line.strip()
        if line.startswith("started "):
            run.started = line.split()[1]
        elif line.startswith("$ "):
            run.command = line[2:]
        elif match := re.fullmatch(r"exit (-?\d+)", line.strip()):
            run.status = int(match[1])
        elif match := re.match(r"row (\S+), ([a-z ()]+): (.*)", line):
            rows[match[1]] = match[3]
        elif line.startswith(f"{run.bench} ") and ": " in line and not summary:
            summary = line.partition(": ")[2]
    return {name: brief(text) for name, text in rows.items()}, brief(summary or last)


def brief(text):
    # the run folders are not kept, so their paths are left out
    return re.sub(r"; see \S+$", "", text.strip())


def read_figures(folder):
    figures, errors = {}, []
    for log in sorted(folder.glob("spec/*/*/run.log")):
        for line in log.read_text(errors="replace").splitlines():
            if match := FIGURE.match(line):
                figures[match[1]] = match[2]
            elif ERROR.match(line):
                errors.append(line.strip())
    return figures, errors


def collect(folder, crossing, bench, rows):
    run = Run(crossing, bench)
    log = folder / f"{crossing}-{bench}.log"
    if not log.is_file():
        run.fault = f"not run: no {log.name}"
        return run
    console, summary = read_log(run, log)
    if run.status is None:
        run.fault = "did not finish: the log has no exit status"
        return run

    out = folder / f"{crossing}-{bench}"
    run.figures, errors = read_figures(out)
    table, values = out / "spec" / "table.md", out / "spec" / "values.csv"
    if not table.is_file() or not values.is_file():
        run.fault = summary or f"no table (exit {run.status})"
        return run
    run.lines = read_table(table, [(name, about) for name, figure, about in rows if figure.startswith(f"{bench}.")])
    measured = read_values(values)
    skipped, reason = CROSSING_FORM.get(bench, ((), ""))
    for line in run.lines:
        if line.verdict != "no figure":
            if line.row not in measured:
                raise CrossingError(f"{values}: no value of row {line.row}, which {table.name} gives as {line.figure}")
        elif line.row in skipped:
            line.verdict, line.error = "not run", reason
        else:
            line.error = console.get(line.row, "") or summary or "no figure and no message"

    # signoff exits 1 on a missed or unmeasured row as well as on a failed run
    explained = any(line.verdict in ("fail", "no figure", "not run") for line in run.lines)
    if run.status and not explained:
        run.fault = summary or f"exit {run.status}"
    elif errors and not any(line.verdict == "no figure" for line in run.lines):
        run.fault = "run.log: " + errors[0]
    return run


def settings(command):
    words = command.split()
    found = [f"corner {words[index + 1]}" for index, word in enumerate(words[:-1]) if word == "--corner"]
    found += [words[index + 1] for index, word in enumerate(words[:-1]) if word == "--at"]
    return ", ".join(found)


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def words(names, joint):
    names = list(names)
    return ", ".join(names[:-1]) + f" {joint} " + names[-1] if len(names) > 1 else "".join(names)


def render(runs, crossings, plan):
    dates = sorted({run.started[:10] for run in runs if run.started})
    when = " to ".join(dict.fromkeys([dates[0], dates[-1]])) if dates else "no date (no run finished)"
    opening = ["Each deck bench of signoff/mdll.toml was run once at each crossing of process with the other "
               "temperature, supply or passive extreme, outside CI.",
               "A row is judged against its own [[spec]] limit.",
               "The verdict no figure means that the run gave no value, and its error is quoted.",
               "The figures that a bench with no [[spec]] row printed are given at the end, unjudged."]
    if "loop" in plan:
        opening[0] = opening[0].removesuffix(".") + ", and the loop bench at the supply and temperature crossings alone."
        opening.insert(3, f"The loop bench does not measure {words(CROSSING_FORM['loop'][0], 'or')} at a crossing, "
                          "and these rows read not run.")
    text = [f"<!-- generated by make crossings (tools/crossings.py) from the runs of {when}; do not edit -->",
            "", "# Crossing runs of the block benches", "", " ".join(opening), ""]

    for crossing in crossings:
        chosen = [run for run in runs if run.crossing == crossing]
        command = next((run.command for run in chosen if run.command), "")
        text += [f"## {crossing}", ""]
        if command:
            text += [f"Conditions: {settings(command)}.", ""]
        if not chosen:
            text += ["No bench was run at this crossing.", ""]
            continue
        text += ["| Bench | Row | Figure | Limit | Verdict |", "|---|---|---|---|---|"]
        for run in chosen:
            if run.fault:
                text.append(f"| {run.bench} | | | | no figure: {cell(run.fault)} |")
                continue
            previous = None
            if not run.lines:
                text.append(f"| {run.bench} | no row | {len(run.figures)} figures, listed below | | no limit |")
            for line in run.lines:
                verdict = line.verdict
                if line.verdict == "no figure":
                    verdict = f"no figure: {line.error}"
                elif line.verdict == "not run":
                    verdict = f"not run at a crossing: {line.error}"
                if line.error and (line.verdict, line.error) == previous:
                    verdict = f"{line.verdict}, as above"
                previous = (line.verdict, line.error)
                text.append(f"| {run.bench} | {line.row} | {cell(line.figure)} | {cell(line.limit)} | {cell(verdict)} |")
        text.append("")

    text += ["## Commands", "", "Every run used one core and its own folder.", "", "```"]
    text += [run.command for run in runs if run.command] + ["```", ""]

    text += ["## Printed figures of the benches with no row", ""]
    for bench, only in plan.items():
        chosen = [run for run in runs if run.bench == bench]
        if any(run.lines for run in chosen):
            continue
        names = list(dict.fromkeys(name for run in chosen for name in run.figures))
        text += [f"### {bench}", ""]
        if not names:
            text += ["No run printed a figure.", ""]
            continue
        text += ["| Figure | " + " | ".join(only) + " |", "|---" * (len(only) + 1) + "|"]
        for name in names:
            found = {run.crossing: run.figures.get(name, "") for run in chosen}
            text.append(f"| {name} | " + " | ".join(found.get(crossing, "") for crossing in only) + " |")
        text.append("")
    return "\n".join(text).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of the crossing runs")
    parser.add_argument("folder", type=Path, help="CROSSING-BENCH.log files and CROSSING-BENCH run folders")
    parser.add_argument("output", type=Path)
    parser.add_argument("--crossings", required=True, help="names, with spaces between them")
    parser.add_argument("--benches", required=True,
                        help="names, with spaces between them; NAME@CROSSING,CROSSING runs at those crossings alone")
    parser.add_argument("--config", type=Path, default=Path("signoff/mdll.toml"))
    args = parser.parse_args(argv)

    crossings = args.crossings.split()
    try:
        plan = bench_crossings(args.benches.split(), crossings)
        rows = spec_rows(args.config)
        runs = [collect(args.folder, crossing, bench, rows)
                for crossing in crossings for bench, only in plan.items() if crossing in only]
    except (CrossingError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    args.output.write_text(render(runs, crossings, plan))

    broken = [f"{run.crossing}-{run.bench}" for run in runs if run.broken]
    if broken:
        print(f"crossings: no figure from {', '.join(broken)}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
