#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings and writes doc/crossings.md."""
import argparse
import concurrent.futures
import csv
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "crossings/roan_vref_crossings.toml"
NAME = "crossings"
OUTPUT = ROOT / "doc" / "crossings.md"

# bench, block it exercises
BENCHES = [
    ("startup", "vref_startup"),
    ("loop", "vref_opamp"),
    ("psrr", "vref_bias"),
    ("enable", "whole reference"),
    ("modestep", "mode legs"),
    ("supplydip", "vref_startup"),
    ("deadzone", "vref_startup floor"),
]
# The tempco bench (34 transients a mode) takes about 7 minutes a crossing in our first run, so
# the curvature block's drift at the crossings is not in this table.


def crossing_corners():
    with open(ROOT / CONFIG, "rb") as file:
        return [corner["name"] for corner in tomllib.load(file)["corner"]]


def read_rows(folder):
    """Row name, worst value, unit and status, from a run's spec folder."""
    values, table = folder / "values.csv", folder / "table.md"
    if not values.is_file() or not table.is_file():
        raise RuntimeError(f"no spec table in {folder}")
    with open(values, newline="") as file:
        names = list(dict.fromkeys(row["row"] for row in csv.DictReader(file)))
    lines = [line for line in table.read_text().splitlines()[2:] if line.startswith("|")]
    if len(lines) != len(names):
        raise RuntimeError(f"{len(names)} rows in values.csv, {len(lines)} in table.md")
    rows = []
    for name, line in zip(names, lines):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows.append((name, cells[2], cells[3], cells[7]))
    return rows


def run_bench(bench, corners, log):
    results = {}
    for corner in corners:
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log.write_text(log.read_text() + f"$ {' '.join(command)}\n{done.stdout}{done.stderr}\n")
        try:
            results[corner] = read_rows(ROOT / "build" / "signoff" / f"{NAME}.sim.{bench}" / "spec")
        except RuntimeError as error:
            results[corner] = f"no result (exit {done.returncode}: {error})"
    return results


def cell(name, value, unit, status):
    mark = "met" if status.startswith("met") else status.split(" on ")[0]
    return f"{value} {unit} {mark}"


def write(results, corners):
    lines = [
        "# Crossings",
        "",
        "Made by `crossings/run.py` (`make crossings`), which runs each bench below through",
        f"`signoff sim {CONFIG}` at the crossings that configuration adds to the locked corners,",
        "and copies each row's worst value and status from the run's spec table. It is not part",
        "of the sign-off run.",
        "",
        "| crossing | process | R and C | supply | temperature |",
        "|---|---|---|---|---|",
    ]
    with open(ROOT / CONFIG, "rb") as file:
        for corner in tomllib.load(file)["corner"]:
            lines.append(f"| {corner['name']} | {corner['process']} | {corner.get('res', 'typical')} "
                         f"| {corner['vdd']} V | {corner['temp']} C |")
    misses = []
    for bench, block in BENCHES:
        lines += ["", f"## {bench} ({block})", ""]
        by_corner = results[bench]
        names = []
        for rows in by_corner.values():
            if isinstance(rows, list):
                names += [row[0] for row in rows if row[0] not in names]
        lines.append("| crossing | " + " | ".join(names) + " |")
        lines.append("|---" * (len(names) + 1) + "|")
        for corner in corners:
            rows = by_corner[corner]
            if isinstance(rows, str):
                lines.append(f"| {corner} | {rows} |" + " |" * max(len(names) - 1, 0))
                misses.append(f"{bench} at {corner}: {rows}")
                continue
            found = {row[0]: row for row in rows}
            cells = []
            for name in names:
                if name in found:
                    cells.append(cell(*found[name]))
                    if not found[name][3].startswith("met"):
                        misses.append(f"{bench} at {corner}: {name} {found[name][1]} {found[name][2]}")
                else:
                    cells.append("-")
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", "The tempco bench is not run here: at 34 settled transients a mode it takes about",
              "7 minutes a crossing in our first run, so the drift of VREF at the crossings is not characterised.",
              "", "## Misses", ""]
    lines += [f"- {miss}" for miss in misses] if misses else ["None."]
    OUTPUT.write_text("\n".join(lines) + "\n")
    return misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="benches run at once")
    parser.add_argument("--bench", action="append", help="only these benches")
    arguments = parser.parse_args()
    global BENCHES
    if arguments.bench:
        BENCHES = [entry for entry in BENCHES if entry[0] in arguments.bench]
    corners = crossing_corners()
    logs = ROOT / "build" / "crossings"
    logs.mkdir(parents=True, exist_ok=True)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        futures = {}
        for bench, _ in BENCHES:
            log = logs / f"{bench}.log"
            log.write_text("")
            futures[bench] = pool.submit(run_bench, bench, corners, log)
        for bench, future in futures.items():
            results[bench] = future.result()
    misses = write(results, corners)
    print(f"crossings: {len(misses)} misses, table in {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
