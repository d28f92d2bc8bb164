#!/usr/bin/env python3
"""Writes doc/records.md from the signoff runs that `make records` leaves under build/records."""
import argparse
import csv
import itertools
import math
import pathlib
import shlex
import statistics
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
RECORDS = ROOT / "build" / "records"
OUTPUT = ROOT / "doc" / "records.md"
LIMITS = ROOT / "signoff" / "roan_vref.limits.toml"

MISMATCH = "mismatch-300"
SUPPLY = "supply-sweep"
SUPPLY_CORNERS = ("tt", "ss_cold", "ff_hot")
# the supply rows run both modes; 0 low-power, 1 fast
MODES = (0.0, 1.0)
MODE_NAMES = {0.0: "low-power", 1.0: "fast"}
IDD_ROWS = {0.0: "idd_lp", 1.0: "idd_fast"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# the corner window of every settled VREF row
WINDOW = (0.588, 0.612)
# two-sided 95 % normal quantile
Z95 = 1.959964
FIRST_SEEDS = 30
# a sweep whose steps against its trend reach this share of its spread
ROUGH = 0.25


class InputError(Exception):
    """A file that is missing or cannot be read as signoff writes it."""


def relative(path):
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def read_text(path):
    if not path.is_file():
        raise InputError(f"{relative(path)} is missing")
    return path.read_text()


def read_integer(path):
    text = read_text(path).strip()
    try:
        return int(text)
    except ValueError:
        raise InputError(f"{relative(path)} holds {text!r}, not a whole number") from None


def parse_where(text):
    """Corner, parameters and sample number of a values.csv 'where' field."""
    tokens = text.split(",")[0].split()
    if not tokens:
        raise InputError(f"empty place {text!r}")
    corner, params, sample = tokens[0], {}, None
    rest = iter(tokens[1:])
    for token in rest:
        if "=" in token:
            name, value = token.split("=", 1)
            try:
                params[name] = float(value)
            except ValueError:
                raise InputError(f"parameter {token!r} in {text!r} is not a number") from None
        elif token == "sample":
            try:
                sample = int(next(rest))
            except (StopIteration, ValueError):
                raise InputError(f"no sample number in {text!r}") from None
        else:
            raise InputError(f"unknown word {token!r} in {text!r}")
    return corner, params, sample


def point_key(corner, params, sample):
    return corner, tuple(sorted(params.items())), sample


def parse_folder(name, corner):
    """The point of a run folder such as ss_cold_mode_0_vdd_1.62 or tt_mode_0.0_temp_27.0_sample_7."""
    if not name.startswith(corner + "_") and name != corner:
        return None
    words = name[len(corner) + 1:].split("_") if name != corner else []
    if len(words) % 2:
        return None
    params, sample = {}, None
    for key, value in zip(words[::2], words[1::2]):
        try:
            if key == "sample":
                sample = int(value)
            else:
                params[key] = float(value)
        except ValueError:
            return None
    return point_key(corner, params, sample)


def read_values(path):
    """Rows of a spec/values.csv: {(row, point key): (value, unit)}, and the row names in order."""
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise InputError(f"{relative(path)} starts with {header}, not {VALUES_HEADER}")
    values, names = {}, []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUES_HEADER):
            raise InputError(f"{relative(path)} line {number} has {len(fields)} fields")
        row, where, value, unit, _ = fields
        try:
            number_value = float(value)
        except ValueError:
            raise InputError(f"{relative(path)} line {number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise InputError(f"{relative(path)} line {number}: value {value!r} is not finite")
        try:
            key = point_key(*parse_where(where))
        except InputError as error:
            raise InputError(f"{relative(path)} line {number}: {error}") from None
        if (row, key) in values:
            raise InputError(f"{relative(path)} line {number}: {row} at {where} twice")
        values[(row, key)] = (number_value, unit)
        if row not in names:
            names.append(row)
    return values, names


def read_table(path, names):
    """Signoff's verdict of each row from spec/table.md, in the order of values.csv."""
    lines = [line for line in read_text(path).splitlines()[2:] if line.startswith("|")]
    if len(lines) != len(names):
        raise InputError(f"{relative(path)} has {len(lines)} rows, values.csv {len(names)}")
    rows = {}
    for name, line in zip(names, lines):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise InputError(f"{relative(path)}: {len(cells)} columns in the row of {name}")
        rows[name] = {"limit": cells[1], "worst": cells[2], "unit": cells[3], "where": cells[4],
                      "status": cells[7]}
    return rows


def spread(samples):
    """Count, mean, sigma (n - 1) and sigma/mean of a list of values."""
    if len(samples) < 2:
        raise InputError(f"{len(samples)} sample values, at least 2 needed")
    mean = statistics.fmean(samples)
    sigma = statistics.stdev(samples)
    return len(samples), mean, sigma, sigma / mean


def sigma_interval(sigma, count, z=Z95):
    """Two-sided interval of a normal sigma estimated from count samples (Wilson-Hilferty)."""
    freedom = count - 1
    def chi2(quantile_z):
        return freedom * (1 - 2 / (9 * freedom) + quantile_z * math.sqrt(2 / (9 * freedom))) ** 3
    return sigma * math.sqrt(freedom / chi2(z)), sigma * math.sqrt(freedom / chi2(-z))


def regulation(points):
    """Line regulation in mV/V from the end points of {supply V: VREF V}."""
    if len(points) < 2:
        raise InputError(f"{len(points)} supply points, at least 2 needed")
    low, high = min(points), max(points)
    return (points[high] - points[low]) / (high - low) * 1e3


def fitted_slope(points):
    """Least-squares slope in mV/V through every point of {supply V: VREF V}."""
    if len(points) < 2:
        raise InputError(f"{len(points)} supply points, at least 2 needed")
    supplies = list(points)
    mean_supply = statistics.fmean(supplies)
    mean_vref = statistics.fmean(points.values())
    covariance = sum((supply - mean_supply) * (points[supply] - mean_vref) for supply in supplies)
    return covariance / sum((supply - mean_supply) ** 2 for supply in supplies) * 1e3


def against_trend(points):
    """The largest step between neighbouring supplies opposite in sign to the end points' change, V."""
    supplies = sorted(points)
    trend = points[supplies[-1]] - points[supplies[0]]
    steps = [points[high] - points[low] for low, high in zip(supplies, supplies[1:])]
    return max([abs(step) for step in steps if step * trend < 0], default=0.0)


class Run:
    """One signoff command of a record: its command, exit status, time, and spec output."""

    def __init__(self, records, name, bench):
        self.folder, self.name, self.bench = records / name, name, bench
        self.problems = []
        self.command = self.exit = self.seconds = self.last_line = None
        self.values, self.names, self.table = {}, [], {}
        self.options = {}
        self.folders = {}
        self.spec_read = False
        for reader in (self.read_command, self.read_status, self.read_spec):
            try:
                reader()
            except InputError as error:
                self.problems.append(str(error))
        self.status = self.verdict()

    def read_command(self):
        self.command = read_text(self.folder / "command").strip()
        if not self.command:
            raise InputError(f"{relative(self.folder / 'command')} is empty")
        words = shlex.split(self.command)
        if words[:2] != ["signoff", "sim"] or self.bench not in words:
            raise InputError(f"{relative(self.folder / 'command')} is not a signoff sim of {self.bench}")
        options = {"--at": []}
        for option, value in zip(words, words[1:]):
            if option == "--at":
                options["--at"].append(value)
            elif option.startswith("--") or option == "-j":
                options[option] = value
        self.options = options
        out = pathlib.PurePath(options.get("--out", ""))
        tail = pathlib.PurePath(self.name, "signoff").parts
        if out.parts[-len(tail):] != tail:
            raise InputError(f"the command writes to {out}, not to .../{'/'.join(tail)}")

    def read_status(self):
        log = read_text(self.folder / "signoff.log").strip().splitlines()
        self.last_line = log[-1] if log else ""
        self.exit = read_integer(self.folder / "exit")
        self.seconds = read_integer(self.folder / "seconds")

    def read_spec(self):
        spec = self.folder / "signoff" / "spec"
        self.values, self.names = read_values(spec / "values.csv")
        self.table = read_table(spec / "table.md", self.names)
        self.spec_read = True
        bench = spec / self.bench
        if bench.is_dir():
            for folder in bench.iterdir():
                key = parse_folder(folder.name, self.corner())
                if key is not None:
                    self.folders[key] = folder

    def corner(self):
        return self.options.get("--corner", "")

    def at(self, name):
        """Values of an --at NAME=... option."""
        for option in self.options.get("--at", []):
            key, _, values = option.partition("=")
            if key == name:
                try:
                    return [float(value) for value in values.split(",")]
                except ValueError:
                    raise InputError(f"--at {option} is not a list of numbers") from None
        return None

    def value(self, row, params, sample=None, missing=None):
        """A figure, or None with the reason recorded as a problem (or added to the list missing)."""
        key = point_key(self.corner(), params, sample)
        if (row, key) in self.values:
            return self.values[(row, key)][0]
        if not self.spec_read:
            return None
        place = " ".join(f"{name}={value:g}" for name, value in sorted(params.items()))
        place = f"{self.corner()} {place}" + (f" sample {sample}" if sample is not None else "")
        reason = f"{row} at {place}: no value in values.csv; {self.run_log(key)}"
        if missing is None:
            self.problems.append(reason)
        else:
            missing.append(reason)
        return None

    def run_log(self, key):
        folder = self.folders.get(key)
        if folder is None:
            return "no run folder"
        log = folder / "run.log"
        if not log.is_file():
            return f"no {relative(log)}"
        errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
                  if "error" in line.lower()]
        return f"{relative(log)}: {errors[-1] if errors else 'no error line'}"

    def verdict(self):
        """Signoff's exit status in words; a non-zero exit with no missed row is a problem."""
        if self.exit is None:
            return "no exit status"
        missed = [name for name, row in self.table.items() if row["status"].startswith("missed")]
        if self.exit == 0:
            return "0"
        if missed:
            return f"{self.exit}, rows missed: {', '.join(missed)}"
        self.problems.append(f"signoff exited {self.exit} with no row missed: {self.last_line}")
        return f"{self.exit}, failed"


def minutes(seconds):
    if seconds is None:
        return "unknown"
    return f"{seconds // 60} min {seconds % 60} s"


def number(value, digits):
    return "FAILED: missing" if value is None else f"{value:.{digits}f}"


def rows_table(run):
    lines = ["| row | limit | worst | where | status |", "|---|---|---|---|---|"]
    for name in run.names:
        row = run.table.get(name)
        if row:
            lines.append(f"| {name} | {row['limit']} {row['unit']} | {row['worst']} | {row['where']} | {row['status']} |")
    return lines


def failures(problems):
    if not problems:
        return ["Failures: none."]
    return ["Failures:", ""] + [f"- FAILED: {problem}" for problem in problems]


def mismatch_section(run, sigma_limit):
    lines = ["## Mismatch of VREF at tt, 27 C, low-power mode", "", "    " + (run.command or "(no command)"), ""]
    count = samples = nominal = signoff_ratio = None
    try:
        count = int(run.options.get("--samples", ""))
    except ValueError:
        run.problems.append("the command has no --samples count")
    params = {}
    try:
        for name in ("mode", "temp"):
            values = run.at(name)
            if values is None or len(values) != 1:
                raise InputError(f"the command does not fix {name} with --at")
            params[name] = values[0]
    except InputError as error:
        run.problems.append(str(error))
    drawn = {}
    if count and len(params) == 2:
        missing = []
        for sample in range(1, count + 1):
            value = run.value("mismatch_vref_samples", params, sample, missing)
            if value is not None:
                drawn[sample] = value
        if missing:
            run.problems.append(f"{len(missing)} of {count} samples have no value; the first: {missing[0]}")
        nominal = run.value("mismatch_vref", params)
        signoff_ratio = run.value("vref_sigma", params)
        samples = [drawn[sample] for sample in sorted(drawn)]
    lines += [
        f"We ran the mismatch bench (`benches/mismatch.sp`, settled VREF 75 to 80 us after EN) at tt and 27 C in "
        f"low-power mode: one run with nominal devices and {count if count else 'an unknown number of'} samples of "
        "the kit's mismatch with signoff's fixed seeds. The `--at temp=27 --at mode=0` restricts every row of the bench "
        "to that one case, so the start-sample row, which in CI also draws its samples at -40 and 125 C and in fast "
        "mode, ran here at 27 C in low-power mode only, on the same samples. The sigma is the sample standard "
        "deviation (n - 1), as signoff's vref_sigma row takes it.",
        "",
        f"Signoff exit status {run.status}; wall time {minutes(run.seconds)} on two cores. "
        f"Signoff's last line: `{run.last_line}`",
        "",
    ]
    if samples is not None and len(samples) >= 2:
        n, mean, sigma, ratio = spread(samples)
        # the approximation holds from about ten samples
        interval = "-" if n < 10 else "{:.2f} to {:.2f} %".format(*(100 * value / mean for value in sigma_interval(sigma, n)))
        lowest = min(drawn, key=drawn.get)
        highest = max(drawn, key=drawn.get)
        outside = sum(1 for value in samples if not WINDOW[0] <= value <= WINDOW[1])
        lines += [
            "| figure | value |",
            "|---|---|",
            f"| samples with a value | {n} of {count} |",
            f"| nominal VREF | {number(nominal, 5)} V |",
            f"| mean of the samples | {mean:.5f} V |",
            f"| sigma | {sigma * 1e3:.3f} mV |",
            f"| sigma/mean | {ratio * 100:.3f} % (the specification's limit {sigma_limit * 100:g} %) |",
            f"| 95 % interval of sigma/mean, normal | {interval} |",
            f"| signoff's vref_sigma row | {'FAILED: missing' if signoff_ratio is None else f'{signoff_ratio * 100:.3f} %'} |",
            f"| least VREF | {drawn[lowest]:.5f} V (sample {lowest}) |",
            f"| greatest VREF | {drawn[highest]:.5f} V (sample {highest}) |",
            f"| samples outside the corner window {WINDOW[0]} to {WINDOW[1]} V | {outside} |",
        ]
        if all(sample in drawn for sample in range(1, FIRST_SEEDS + 1)) and count > FIRST_SEEDS:
            first = spread([drawn[sample] for sample in range(1, FIRST_SEEDS + 1)])
            lines.append(f"| sigma/mean of samples 1 to {FIRST_SEEDS} alone, the draw of a {FIRST_SEEDS}-sample run | "
                         f"{first[3] * 100:.3f} % |")
        if signoff_ratio is not None and abs(signoff_ratio - ratio) > 1e-6 * ratio and len(drawn) == count:
            run.problems.append(f"signoff's vref_sigma {signoff_ratio:.6g} differs from the samples' {ratio:.6g}")
        lines += ["", "The samples in bands of one sigma about their mean, against a normal distribution:", "",
                  "| band | samples | normal |", "|---|---|---|"]
        def normal(x):
            return 0.5 * (1 + math.erf(x / math.sqrt(2)))
        bands = [(None, -3)] + [(low, low + 1) for low in range(-3, 3)] + [(3, None)]
        for low, high in bands:
            found = sum(1 for value in samples if (low is None or (value - mean) / sigma >= low)
                        and (high is None or (value - mean) / sigma < high))
            expected = n * ((normal(high) if high is not None else 1) - (normal(low) if low is not None else 0))
            def signed(value):
                return f"{value:+d}" if value else "0"
            name = f"below {signed(high)}" if low is None else (f"{signed(low)} and above" if high is None
                                                              else f"{signed(low)} to {signed(high)}")
            lines.append(f"| {name} sigma | {found} | {expected:.1f} |")
    else:
        lines.append("FAILED: too few sample values for any figure.")
        run.problems.append("too few mismatch sample values for any figure")
    lines += ["", "Signoff's rows in this run:", ""] + rows_table(run) + [""]
    return lines


def supply_section(runs):
    lines = ["## VREF and supply current against VDDA", "",
             "We ran the supply bench (`benches/supply.sp`, VREF and the supply current averaged over 95 to 100 us "
             "after EN) at each corner's process, R and C and temperature with VDDA swept by `--at vdd=...`, "
             "in both modes, one corner at a time:", ""]
    for corner, run in runs.items():
        lines.append(f"    {run.command or f'(no command for {corner})'}")
    lines += ["", "| corner | runs | signoff exit | wall time |", "|---|---|---|---|"]
    for corner, run in runs.items():
        lines.append(f"| {corner} | {len(run.folders)} | {run.status} | {minutes(run.seconds)} |")
    regulations = []
    for corner, run in runs.items():
        lines += ["", f"### {corner}", ""]
        try:
            supplies = run.at("vdd")
            if not supplies:
                raise InputError("the command sets no supply with --at vdd=...")
        except InputError as error:
            run.problems.append(str(error))
            lines.append("FAILED: no supply points.")
            regulations += [{"corner": corner, "mode": mode, "low": None, "high": None, "found": 0, "wanted": 0}
                            for mode in MODES]
            continue
        lines += ["| VDDA V | VREF low-power V | idd low-power uA | VREF fast V | idd fast uA |", "|---|---|---|---|---|"]
        points = {mode: {} for mode in MODES}
        for supply in sorted(supplies):
            cells = []
            for mode in MODES:
                params = {"mode": mode, "vdd": supply}
                vref = run.value("supply_vref", params)
                idd = run.value(IDD_ROWS[mode], params)
                if vref is not None:
                    points[mode][supply] = vref
                cells += [number(vref, 7), number(idd, 3)]
            lines.append(f"| {supply:g} | " + " | ".join(cells) + " |")
        for mode in MODES:
            found = points[mode]
            ends = (min(supplies), max(supplies))
            entry = {"corner": corner, "mode": mode, "low": found.get(ends[0]), "high": found.get(ends[1]),
                     "found": len(found), "wanted": len(supplies)}
            if all(end in found for end in ends) and ends[0] < ends[1]:
                entry["slope"] = regulation({end: found[end] for end in ends})
            if len(found) == len(supplies) >= 2:
                entry["fit"] = fitted_slope(found)
                entry["spread"] = (max(found.values()) - min(found.values())) * 1e6
                entry["against"] = against_trend(found) * 1e6
            regulations.append(entry)
    lines += ["", "### Line regulation", "",
              "The line regulation is taken from the end points, (VREF at the highest supply - VREF at the lowest) "
              "over the supply step; the fitted slope is the least-squares line through every point. The spread "
              "is the largest less the least VREF of the sweep, and the step against the trend is the largest step "
              "between neighbouring supplies whose sign is opposite to the end points' (0 for a monotonic sweep).", "",
              "| corner | mode | VREF at the lowest supply V | VREF at the highest supply V | line regulation mV/V | "
              "fitted slope mV/V | spread uV | step against the trend uV | points |",
              "|---|---|---|---|---|---|---|---|---|"]
    for entry in regulations:
        def figure(name, form):
            return format(entry[name], form) if name in entry else "FAILED: missing"
        slope_text = figure("slope", "+.4f") if "slope" in entry else "FAILED: missing end point"
        lines.append(f"| {entry['corner']} | {MODE_NAMES[entry['mode']]} | {number(entry['low'], 7)} "
                     f"| {number(entry['high'], 7)} | {slope_text} | {figure('fit', '+.4f')} "
                     f"| {figure('spread', '.1f')} | {figure('against', '.1f')} "
                     f"| {entry['found']} of {entry['wanted']} |")
    rough = [f"{entry['corner']} {MODE_NAMES[entry['mode']]} ({entry['against']:.1f} uV against a spread of "
             f"{entry['spread']:.1f} uV)" for entry in regulations
             if "against" in entry and entry["against"] >= ROUGH * entry["spread"] > 0]
    lines += [
        "",
        "A change of a few tens of microvolts is near what the settled 100 us transient resolves: where the step "
        "against the trend reaches a quarter of the spread, the end-point figure gives the size of the effect, not "
        f"its value. In this run that holds for {', '.join(rough) if rough else 'no sweep'}. In one scratch run of "
        "the ss_cold low-power deck carried on to 300 us (not made by these targets), VREF still rose by 2.6 uV at "
        "1.62 V and 1.4 uV at 1.98 V after 100 us, which moved that corner's regulation from -0.016 to -0.019 mV/V.",
        "",
        "The supply-current rows idd_lp and idd_fast are the specification's at tt only; `--corner` runs them at every "
        "corner here, so their verdicts at ss_cold and ff_hot below are given for information.",
        "",
    ]
    for corner, run in runs.items():
        lines += [f"Signoff's rows at {corner}:", ""] + rows_table(run) + [""]
    return lines


def sigma_limit():
    with open(LIMITS, "rb") as file:
        for spec in tomllib.load(file)["spec"]:
            if spec["name"] == "vref_sigma":
                return spec["max"]
    raise InputError(f"no vref_sigma row in {relative(LIMITS)}")


def write(records, output):
    """Writes the record file; returns every problem met, each a failure."""
    mismatch = Run(records, MISMATCH, "mismatch")
    supply = {corner: Run(records, f"{SUPPLY}/{corner}", "supply") for corner in SUPPLY_CORNERS}
    body = mismatch_section(mismatch, sigma_limit()) + failures(mismatch.problems) + [""]
    body += supply_section(supply) + failures(list(itertools.chain.from_iterable(
        [f"{corner}: {problem}" for problem in run.problems] for corner, run in supply.items()))) + [""]
    summary = ["| record | make target | signoff exit | wall time | inputs |", "|---|---|---|---|---|"]
    summary.append(f"| mismatch, 300 samples | `make mismatch-300` | {mismatch.status} | {minutes(mismatch.seconds)} "
                   f"| {'complete' if not mismatch.problems else 'FAILED, see below'} |")
    for corner, run in supply.items():
        summary.append(f"| supply sweep at {corner} | `make supply-{corner}` | {run.status} | {minutes(run.seconds)} "
                       f"| {'complete' if not run.problems else 'FAILED, see below'} |")
    summary.append("| crossings | `make crossings` | not rerun here | - | [Crossings](crossings.md) |")
    problems = mismatch.problems + [f"supply {corner}: {problem}" for corner, run in supply.items()
                                    for problem in run.problems]
    head = [
        "_Generated by `records/write.py` (`make records`, or `make records-doc` from runs already made) from the "
        "signoff output under `build/records/`; edit the script, not this file._",
        "",
        "# Records",
        "",
        "Longer runs that CI does not make. Each is a make target that runs one `signoff sim` command on two cores "
        "(`-j 2`) and keeps the command, signoff's output, its exit status and its wall time under "
        "`build/records/`. This file is written from those files alone: a run that failed, a value or a file that is "
        "missing is written here as FAILED. The vref_core block is simulated from its extracted layout and the "
        "other four blocks from their schematics, as in CI.",
        "",
    ] + summary + [
        "",
        f"Inputs: {'complete' if not problems else f'{len(problems)} failures, listed under each record'}.",
        "",
    ]
    tail = [
        "## Crossings",
        "",
        "The crossings of process, supply and temperature beyond the three locked corners are recorded in "
        "[Crossings](crossings.md), made by `make crossings` (`crossings/run.py`). They were not rerun for this file.",
        "",
        "## Not run",
        "",
        "- Mismatch at 300 samples at -40 and 125 C and in fast mode: CI's start-sample row covers those with 30 "
        "seeds only.",
        "- Mismatch at ss_cold and ff_hot: signoff draws mismatch samples at the typical corner.",
        "- The supply sweep with mismatch, and supplies outside 1.62 to 1.98 V.",
    ]
    output.write_text("\n".join(head + body + tail) + "\n")
    return problems


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", type=pathlib.Path, default=RECORDS, help="folder of the record runs")
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT, help="file to write")
    options = parser.parse_args(arguments)
    problems = write(options.records.resolve(), options.output)
    for problem in problems:
        print(f"records: FAILED: {problem}", file=sys.stderr)
    print(f"records: {len(problems)} failures, written to {relative(options.output.resolve())}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
