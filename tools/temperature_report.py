#!/usr/bin/env python3
"""Timer rate and the model's interval and input power at 0.35 V input against temperature, from the model bench."""

import argparse
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INPUT = 0.35  # V, the input that the table reports
SPEC_TEMPERATURE = 27.0  # C, the only temperature at which the specification binds the interval
INPUT_TOLERANCE = 1e-6  # V
TEMPERATURES = "0,27,70"
COMMAND = ("signoff sim signoff/kaypul.toml model --corner typical --samples 0 --at temp={temperatures} -j 1 "
           "--out build/temperature")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
RUN_FOLDER = re.compile(rf"^typical_temp_({NUMBER})$")
STALL_LINE = re.compile(r"^no interval at 0\.35 V input, because storage stalls at (\S+) V")
FAILURE_LINE = re.compile(r"^(model bench|kaypul_model): |^Traceback ")
TEMP_CARD = re.compile(rf"^\.temp\s+({NUMBER})\s*$", re.IGNORECASE | re.MULTILINE)
VDD_CARD = re.compile(rf"^\.param\s+vdd\s*=\s*({NUMBER})\s*$", re.IGNORECASE | re.MULTILINE)
# the kit's typical section, with the passives at nominal
TYPICAL_FILES = ["parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice"]
FIGURES = {"interval": "interval_0v35", "power": "power_0v35"}
EXTRACTED_CORE = re.compile(r"^\* kp_boost, extracted\b", re.MULTILINE)


class ReportError(Exception):
    pass


# TREE

def git(root, *args):
    done = subprocess.run(["git", *args], cwd=root, capture_output=True)
    if done.returncode != 0:
        raise ReportError(f"git {' '.join(args)} failed: {done.stderr.decode(errors='replace').strip()}")
    return done.stdout


def digest(path):
    """sha256 of a file, or of every file under an untracked folder with its relative name, or 'absent'."""
    if path.is_file():
        return hashlib.sha256(path.read_bytes()).hexdigest()
    if path.is_dir():
        total = hashlib.sha256()
        for file in sorted(item for item in path.rglob("*") if item.is_file()):
            total.update(str(file.relative_to(path)).encode() + b"\0" + file.read_bytes())
        return total.hexdigest()
    return "absent"


def tree_state(root):
    """The commit and a digest of every path that differs from it. Untracked folders stand as one path each."""
    commit = git(root, "rev-parse", "--short", "HEAD").decode().strip()
    entries = git(root, "status", "--porcelain=v1", "-z", "--no-renames", "--untracked-files=normal").decode()
    files = {}
    for entry in filter(None, entries.split("\0")):
        code, path = entry[:2], entry[3:]
        files[path] = {"untracked": code == "??", "sha256": digest(Path(root) / path)}
    return {"commit": commit, "files": files}


def record(root, path):
    state = tree_state(root)
    state["date"] = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(state, indent=2, sort_keys=True) + "\n")
    return state


def read_state(path):
    try:
        state = json.loads(Path(path).read_text())
    except OSError as error:
        raise ReportError(f"{path}: no record of the tree ({error.strerror}); make temperature writes it first")
    except ValueError as error:
        raise ReportError(f"{path}: not JSON: {error}")
    if not isinstance(state, dict):
        raise ReportError(f"{path}: not a record of the tree")
    if not isinstance(state.get("commit"), str) or not re.fullmatch(r"[0-9a-f]{4,40}", state["commit"]):
        raise ReportError(f"{path}: no commit")
    if not isinstance(state.get("date"), str) or not re.fullmatch(r"\d{4}-\d{2}-\d{2}", state["date"]):
        raise ReportError(f"{path}: no date")
    files = state.get("files")
    if not isinstance(files, dict) or not all(isinstance(entry, dict) and isinstance(entry.get("sha256"), str)
                                              and isinstance(entry.get("untracked"), bool)
                                              for entry in files.values()):
        raise ReportError(f"{path}: garbled file list")
    return state


def changed_since(before, now):
    """Files whose state differs between two records, and whether the commit moved."""
    paths = sorted(path for path in set(before["files"]) | set(now["files"])
                   if before["files"].get(path, {}).get("sha256") != now["files"].get(path, {}).get("sha256"))
    return before["commit"] != now["commit"], paths


# RUNS

def parse_number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise ReportError(f"{what} reads {text!r}, which is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{what} is not finite")
    return value


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")


def check_conditions(folder, temperature):
    """The run's own header must set the folder's temperature, the typical input and the kit's typical section."""
    header = read_text(folder / "header.spice")
    temps = TEMP_CARD.findall(header)
    if len(temps) != 1:
        raise ReportError(f"{folder}: header.spice has {len(temps)} .temp cards, 1 expected")
    if abs(float(temps[0]) - temperature) > 1e-9:
        raise ReportError(f"{folder}: header.spice sets .temp {temps[0]}, not the folder's {temperature:g} C")
    vdd = VDD_CARD.findall(header)
    if len(vdd) != 1 or abs(float(vdd[0]) - INPUT) > INPUT_TOLERANCE:
        raise ReportError(f"{folder}: header.spice does not set vdd to {INPUT} V once")
    absent = [name for name in TYPICAL_FILES if not re.search(rf"^\.include\s+\S*/{re.escape(name)}\s*$", header, re.M)]
    if absent:
        raise ReportError(f"{folder}: header.spice does not include {', '.join(absent)}, so it is not the typical corner")


def timer_rate(folder):
    """1 / timer_period at the 0.35 V input of parameters.json, in kHz."""
    path = folder / "parameters.json"
    try:
        raw = json.loads(read_text(path))
    except ValueError as error:
        raise ReportError(f"{path}: not JSON: {error}")
    if not isinstance(raw, dict):
        raise ReportError(f"{path}: not a JSON object")
    if raw.get("corner") != "typical":
        raise ReportError(f"{path}: corner is {raw.get('corner')!r}, not 'typical'")
    vin, period = raw.get("vin"), raw.get("timer_period")
    for key, value in (("vin", vin), ("timer_period", period)):
        if not isinstance(value, list) or not value or not all(
                isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item) for item in value):
            raise ReportError(f"{path}: {key} is not a list of numbers")
    if len(vin) != len(period):
        raise ReportError(f"{path}: {len(period)} timer periods for {len(vin)} inputs")
    hits = [k for k, value in enumerate(vin) if abs(value - INPUT) <= INPUT_TOLERANCE]
    if len(hits) != 1:
        raise ReportError(f"{path}: the input grid holds {INPUT} V {len(hits)} times, 1 expected")
    if period[hits[0]] <= 0:
        raise ReportError(f"{path}: the timer period at {INPUT} V is not positive")
    return 1e-3 / period[hits[0]]


def model_figures(folder):
    """interval (ms) and power (nW) at 0.35 V from the model's lines in command.log, each printed exactly once."""
    path = folder / "command.log"
    found, failures, stall = {}, [], None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if FAILURE_LINE.match(line):
            failures.append(line.strip())
        stalled = STALL_LINE.match(line)
        if stalled:
            stall = stalled.group(1)
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in FIGURES.values():
            name = match.group(1)
            if name in found:
                raise ReportError(f"{path}:{number}: {name} is printed twice")
            found[name] = parse_number(match.group(2), f"{path}:{number}: {name}")
    if failures:
        raise ReportError(f"{folder}: the run failed: {failures[0]}")
    missing = [name for name in FIGURES.values() if name not in found]
    if missing:
        reason = f" (storage stalls at {stall} V)" if stall else ""
        raise ReportError(f"{path}: no {', '.join(missing)}{reason}")
    for name, value in found.items():
        if value <= 0:
            raise ReportError(f"{path}: {name} is not positive")
    return {key: found[name] for key, name in FIGURES.items()}


def read_runs(folder, temperatures):
    """One row for each wanted temperature, in rising order. Every problem of every run is gathered before failing."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ReportError(f"{folder}: no runs")
    found, problems = {}, []
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        match = RUN_FOLDER.match(run.name)
        if not match:
            problems.append(f"{run}: not a typical run at a set temperature")
            continue
        found[float(match.group(1))] = run
    extra = [found[temperature] for temperature in sorted(set(found) - set(temperatures))]
    problems += [f"{run}: a run at a temperature that was not asked for" for run in extra]
    problems += [f"{folder}: no run at {temperature:g} C" for temperature in temperatures if temperature not in found]

    rows, netlists = [], {}
    for temperature in sorted(set(temperatures) & set(found)):
        run = found[temperature]
        try:
            check_conditions(run, temperature)
            rows.append({"temperature": temperature, "rate_khz": timer_rate(run), **model_figures(run)})
            netlists[temperature] = read_text(run / "cells.spice")
            if not EXTRACTED_CORE.search(netlists[temperature]):
                problems.append(f"{run}: cells.spice does not hold the extracted kp_boost")
        except ReportError as error:
            problems.append(str(error))
    if len(set(netlists.values())) > 1:
        problems.append("the runs simulated different netlists (cells.spice), so the tree changed between them")
    if problems:
        raise ReportError("\n".join(problems))
    return rows


# NOTE

def joined(words):
    """'a', 'a and b' or 'a, b and c'."""
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def listing(paths):
    return joined([f"`{path}`" for path in paths])


def tree_words(state, now):
    tracked = sorted(path for path, entry in state["files"].items() if not entry["untracked"])
    untracked = sorted(path for path, entry in state["files"].items() if entry["untracked"])
    parts = []
    if tracked:
        parts.append(f"uncommitted changes to {listing(tracked)}")
    if untracked:
        parts.append(f"the untracked {'path' if len(untracked) == 1 else 'paths'} {listing(untracked)}")
    text = f"The runs started on {state['date']} at commit {state['commit']}, "
    text += f"on a tree with {' and '.join(parts)}." if parts else "on a clean tree."
    moved, paths = changed_since(state, now)
    if moved:
        text += f" The tree was at commit {now['commit']} when the note was written."
    if paths:
        text += f" Between the start of the runs and this note, {listing(paths)} changed."
    return text


def temperatures_words(rows):
    return joined([f"{row['temperature']:g}" for row in rows]) + " C"


def table(rows):
    lines = ["| Temperature | Timer rate (kHz) | Interval (ms) | Input power (nW) |", "|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['temperature']:g} C | {row['rate_khz']:.2f} | {row['interval']:.2f} | {row['power']:.1f} |")
    return lines


def note(rows, state, now, temperatures):
    others = [row for row in rows if row["temperature"] != SPEC_TEMPERATURE]
    lines = [
        "# Timer rate and burst interval against temperature",
        "",
        "The timer rests on subthreshold leakage, so its rate, and with it the interval between bursts, moves with "
        f"temperature. The table gives both at the typical corner (tt, nominal resistors and MIM) with {INPUT} V "
        f"input, at {temperatures_words(rows)}, together with the model's input power at the vin pin.",
        "",
        *table(rows),
        "",
        f"The specification binds the interval (5 to 20 ms) at {SPEC_TEMPERATURE:g} C only"
        + (f", so the rows at {temperatures_words(others)} are for reference and are not judged." if others else "."),
        "",
        "The interval and the input power come from the burst model, whose parameters the model bench simulates at "
        "each temperature from the schematics, with the drawn core kp_boost from its extraction. The timer rate is "
        f"the inverse of the timer period in the bench's parameter file at {INPUT} V input, which is the mean over "
        "the storage levels of its charge run.",
        "",
        "## Runs",
        "",
        "This note is generated by `tools/temperature_report.py` from `make temperature`, which runs "
        f"`{COMMAND.format(temperatures=temperatures)}`. {tree_words(state, now)}",
    ]
    return "\n".join(lines) + "\n"


# COMMANDS

def temperature_list(text):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of temperatures")
    if len(set(values)) != len(values) or not all(math.isfinite(value) for value in values):
        raise argparse.ArgumentTypeError(f"{text!r} repeats a temperature or holds one that is not finite")
    return values


def main(argv=None, root=ROOT):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    start = commands.add_parser("record", help="record the commit and the tree before the runs")
    start.add_argument("--state", type=Path, default=Path("build/temperature-tree.json"))
    report = commands.add_parser("report", help="write the note from the runs")
    report.add_argument("--state", type=Path, default=Path("build/temperature-tree.json"))
    report.add_argument("--runs", type=Path, default=Path("build/temperature/spec/model"))
    report.add_argument("--note", type=Path, default=Path("doc/notes/temperature-runs.md"))
    report.add_argument("--temperatures", default=TEMPERATURES)
    args = parser.parse_args(argv)

    try:
        if args.command == "record":
            state = record(root, args.state)
            print(f"temperature_report: tree at {state['commit']} with {len(state['files'])} files changed")
            return 0
        temperatures = temperature_list(args.temperatures)
        state = read_state(args.state)
        rows = read_runs(args.runs, temperatures)
        text = note(rows, state, tree_state(root), args.temperatures)
    except (ReportError, argparse.ArgumentTypeError) as error:
        print(f"temperature_report: {error}", file=sys.stderr)
        return 1
    args.note.parent.mkdir(parents=True, exist_ok=True)
    args.note.write_text(text)
    print("\n".join(table(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
