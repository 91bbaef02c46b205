"""Mismatch records (CSV, summary and histograms) from the runs of make mismatch."""

import argparse
import csv
import datetime
import math
import re
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .wave import DataError

COLUMNS = ("row", "where", "value", "unit", "netlist")
FIGURE = re.compile(r"(\w+) = (\S+)")
WHERE = re.compile(r"(?P<corner>\w+)(?: range_h=(?P<range>[01]))?(?: sample (?P<seed>\d+))?")
RANGES = {None: "H", "1": "H", "0": "L"}
CORES = {"schematic": "schematic core", "configured": "extracted core", "layout": "extracted core"}


@dataclass(frozen=True)
class Figure:
    row: str
    quantity: str
    name: str
    label: str
    unit: str


@dataclass(frozen=True)
class Record:
    bench: str
    title: str
    log: str
    ranges: dict
    figures: tuple


RECORDS = (
    Record("psrr", "PSRR", "post.log", {"H": None},
           (Figure("psrr_h_mc", "psrr_db", "psrr_db", "PSRR at 100 kHz", "dB"),)),
    Record("iq", "Iq and idle common mode", "command.log", {"H": "1", "L": "0"},
           (Figure("iq_mc", "dev_pct", "iq_dev_pct", "Iq against nominal", "%"),
            Figure("idle_common_mode_mc", "cm_offset_mv", "cm_offset_mv", "idle common mode against vdd/2", "mV"))),
)


@dataclass
class Run:
    values: dict
    corner: str
    core: str
    date: str
    folder: Path


@dataclass
class Sample:
    seed: int
    range: str
    figures: dict
    status: str = ""
    source: str = ""


@dataclass
class Summary:
    count: int
    mean: float
    stdev: float
    least: tuple
    greatest: tuple
    missed: int
    seeds: list = field(default_factory=list)


def read_run(path):
    """values.csv of one signoff sim run, as {(row, range, seed): value}."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: file not found")
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if table.fieldnames is None or not set(COLUMNS) <= set(table.fieldnames):
            raise DataError(f"{path}: the header must name {', '.join(COLUMNS)}, not {table.fieldnames}")
        lines = list(table)

    values, corners, netlists = {}, set(), set()
    for number, line in enumerate(lines, 2):
        if None in line or None in line.values():
            raise DataError(f"{path}:{number}: {len(line)} fields, the header has {len(table.fieldnames)}")
        where = WHERE.fullmatch(line["where"])
        if not where:
            raise DataError(f"{path}:{number}: unparsed where {line['where']!r}")
        try:
            value = float(line["value"])
        except ValueError:
            raise DataError(f"{path}:{number}: unparsed value {line['value']!r}") from None
        if not math.isfinite(value):
            raise DataError(f"{path}:{number}: value is not finite")
        if line["netlist"] not in CORES:
            raise DataError(f"{path}:{number}: unknown netlist {line['netlist']!r}")
        seed = int(where["seed"]) if where["seed"] else None
        key = (line["row"], RANGES[where["range"]], seed)
        if key in values:
            raise DataError(f"{path}:{number}: {line['row']} at {line['where']} is given twice")
        values[key] = value
        corners.add(where["corner"])
        netlists.add(CORES[line["netlist"]])

    if len(corners) != 1 or len(netlists) != 1:
        raise DataError(f"{path}: expected one corner and one core, found {sorted(corners)} and {sorted(netlists)}")
    date = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).date().isoformat()
    return Run(values, corners.pop(), netlists.pop(), date, path.parent)


def limits(config, row):
    """(min, max) of a [[spec]] row, following the configuration's includes."""
    config = Path(config)
    if not config.is_file():
        raise DataError(f"{config}: file not found")
    with open(config, "rb") as stream:
        text = tomllib.load(stream)
    for entry in text.get("spec", []):
        if entry.get("name") == row:
            return entry.get("min"), entry.get("max")
    included = text.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        try:
            return limits(name, row)
        except LookupError:
            continue
    raise LookupError(f"{config}: no [[spec]] row {row}")


def within(value, bounds):
    low, high = bounds
    return (low is None or value >= low) and (high is None or value <= high)


def from_log(run, record, range_name, seed):
    """(figures, reason) of one sample, read from its run's own log."""
    code = record.ranges[range_name]
    where = f"{run.corner}" + f" range_h={code}" * (code is not None) + f" sample {seed}"
    log = run.folder / record.bench / re.sub(r"[^\w.+-]", "_", where) / record.log
    if not log.is_file():
        return {}, f"no {record.log} in its run folder"
    printed, other = {}, []
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match:
            try:
                printed[match[1]] = float(match[2])
            except ValueError:
                raise DataError(f"{log}: unparsed value in {line.strip()!r}") from None
        elif line.strip():
            other.append(line.strip())
    figures = {figure.name: printed.get(figure.quantity) for figure in record.figures}
    if None in figures.values() or not all(map(math.isfinite, figures.values())):
        return {}, other[-1] if other else f"no figures in {record.log}"
    return figures, ""


def samples(run, record, count, bounds):
    """Every sample and range, with status met, missed or failed."""
    # The default draw (no --seed) numbers its samples 1 to count.
    rows = {figure.row for figure in record.figures}
    stray = [key for key in run.values if key[0] in rows and (key[2] is None or not 1 <= key[2] <= count or key[1] not in record.ranges)]
    if stray:
        raise DataError(f"{record.bench}: values outside samples 1 to {count}: {stray[:3]}")

    found = []
    for range_name in record.ranges:
        for seed in range(1, count + 1):
            figures = {figure.name: run.values.get((figure.row, range_name, seed)) for figure in record.figures}
            source = "values.csv"
            # signoff gives a row no values at all once any of its runs fails, so
            # we read the rest of its samples from their own logs.
            if None in figures.values():
                figures, reason = from_log(run, record, range_name, seed)
                source = record.log
                if reason:
                    empty = {figure.name: None for figure in record.figures}
                    found.append(Sample(seed, range_name, empty, f"failed: {reason}", source))
                    continue
            missed = [figure.name for figure in record.figures if not within(figures[figure.name], bounds[figure.row])]
            status = "missed " + " ".join(missed) if missed else "met"
            found.append(Sample(seed, range_name, figures, status, source))
    return found


def summarise(pairs, bounds):
    """Statistics of (seed, value) pairs against (min, max)."""
    if not pairs:
        raise DataError("no values to summarise")
    values = [value for _, value in pairs]
    least = min(pairs, key=lambda pair: pair[1])
    greatest = max(pairs, key=lambda pair: pair[1])
    stdev = statistics.stdev(values) if len(values) > 1 else math.nan
    missed = [seed for seed, value in pairs if not within(value, bounds)]
    return Summary(len(values), statistics.fmean(values), stdev, least, greatest, len(missed), missed)


def describe(run, record, count, config):
    command = f"signoff sim {config} {record.bench} --corner {run.corner} --samples {count}"
    return f"{command}, seeds 1 to {count} (signoff's default draw), {run.core}, run of {run.date}"


def write_csv(path, record, found, source):
    names = [figure.name for figure in record.figures]
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by make mismatch (python3 -m lednam.mismatch) from {source}\n")
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(["sample", "range", *names, "status", "source"])
        for sample in found:
            figures = ["" if sample.figures[name] is None else f"{sample.figures[name]:.6g}" for name in names]
            table.writerow([sample.seed, sample.range, *figures, sample.status, sample.source])


def read_csv(path, record):
    """The samples of a table that write_csv wrote, and the run it names."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: file not found")
    lines = path.read_text().splitlines()
    head = "# generated by make mismatch (python3 -m lednam.mismatch) from "
    if not lines or not lines[0].startswith(head):
        raise DataError(f"{path}: the first line does not say that the table is generated")
    names = [figure.name for figure in record.figures]
    reader = csv.DictReader(lines[1:])
    if reader.fieldnames != ["sample", "range", *names, "status", "source"]:
        raise DataError(f"{path}: columns {reader.fieldnames}")
    found = []
    for number, row in enumerate(reader, 3):
        try:
            figures = {name: None if row[name] == "" else float(row[name]) for name in names}
            found.append(Sample(int(row["sample"]), row["range"], figures, row["status"], row["source"]))
        except ValueError:
            raise DataError(f"{path}:{number}: a figure or sample is not a number") from None
    return found, lines[0][len(head):]


def replot(records, images, config):
    """The histograms again, from the tables alone."""
    plt = _pyplot()
    for record in RECORDS:
        found, source = read_csv(Path(records) / f"mismatch_{record.bench}.csv", record)
        bounds = {figure.row: limits(config, figure.row) for figure in record.figures}
        count = len({sample.seed for sample in found})
        failed = sum(sample.status.startswith("failed") for sample in found)
        corner = WHERE.match(source.split("--corner ")[1]).group("corner") if "--corner " in source else "?"
        title = f"{record.title}, {count} mismatch samples at {corner}" + f", {failed} failed" * bool(failed)
        histogram(Path(images) / f"mismatch_{record.bench}.png", record, found, bounds, title,
                  f"{source}; make mismatch", plt)


def limit_text(bounds, unit):
    low, high = bounds
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    return f"at least {low:g} {unit}" if high is None else f"at most {high:g} {unit}"


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def histogram(path, record, found, bounds, title, source, plt):
    figure, panels = plt.subplots(1, len(record.figures), figsize=(6.4, 3.2), squeeze=False)
    for axes, shown in zip(panels[0], record.figures):
        valued = [sample for sample in found if sample.figures[shown.name] is not None]
        edges = np.histogram_bin_edges([sample.figures[shown.name] for sample in valued], bins=25)
        for range_name in record.ranges:
            values = [sample.figures[shown.name] for sample in valued if sample.range == range_name]
            axes.hist(values, bins=edges, histtype="step", label=f"range {range_name}")
        label = f"limit, {limit_text(bounds[shown.row], shown.unit)}"
        for bound in [bound for bound in bounds[shown.row] if bound is not None]:
            axes.axvline(bound, color="red", linestyle="--", linewidth=1, label=label)
            label = None
        axes.set_xlabel(f"{shown.label} ({shown.unit})", fontsize=8)
        axes.set_ylabel("samples", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.legend(fontsize=6)
    figure.suptitle(title, fontsize=9)
    figure.text(0.01, 0.01, textwrap.fill(source, 170), fontsize=5.5, color="grey")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def summary_lines(record, found, bounds, source):
    lines = [f"## {record.title}", "", f"From `{source}`.", "",
             "| Figure | Range | Samples | Mean | Std. dev. | Least | Greatest | Limit | Missed |",
             "|---|---|---|---|---|---|---|---|---|"]
    for shown in record.figures:
        for range_name in record.ranges:
            pairs = [(sample.seed, sample.figures[shown.name]) for sample in found
                     if sample.range == range_name and sample.figures[shown.name] is not None]
            total = sum(sample.range == range_name for sample in found)
            label = f"{shown.label} ({shown.unit})"
            if not pairs:
                lines.append(f"| {label} | {range_name} | 0 of {total} | | | | | {limit_text(bounds[shown.row], shown.unit)} | |")
                continue
            stats = summarise(pairs, bounds[shown.row])
            missed = f"{stats.missed}" + f" (samples {', '.join(map(str, stats.seeds[:10]))})" * bool(stats.seeds)
            lines.append(f"| {label} | {range_name} | {stats.count} of {total} | {stats.mean:.2f} | {stats.stdev:.2f} "
                         f"| {stats.least[1]:.2f} (sample {stats.least[0]}) | {stats.greatest[1]:.2f} (sample {stats.greatest[0]}) "
                         f"| {limit_text(bounds[shown.row], shown.unit)} | {missed} |")
    if any(sample.source != "values.csv" for sample in found):
        lines += ["", "signoff gave these rows no values, because a run failed, so their figures are read from each run's own log."]
    failed = [sample for sample in found if sample.status.startswith("failed")]
    if failed:
        lines += ["", "These samples failed and have no figures:", ""]
        lines += [f"- sample {sample.seed}, range {sample.range}: {sample.status[len('failed: '):]}" for sample in failed]
    return lines + [""]


INTRO = """\
<!-- generated by make mismatch (python3 -m lednam.mismatch); do not edit -->

# Mismatch records

These records hold {count} fixed-seed mismatch samples at the typical corner,
against the 16 a corner of the sign-off. We read PSRR (range H, 100 kHz) on
the extracted core, and Iq with the idle output common mode on the schematic
core in both ranges, as the sign-off does. The CSV files beside this page
list every sample and range with its status (met, missed or failed) and the
file that its figures come from.

A sample that misses its limit is counted in the last column of the tables
and does not stop `make mismatch`. A failed run does. signoff then gives
that run's rows no values at all, so we read the other samples' figures from
their own run logs (post.log or command.log), and the failed sample keeps
the reason that its log gives. `make mismatch` reruns both benches in about
half an hour on three cores.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lednam.mismatch")
    parser.add_argument("runs", nargs="?", default="build/mismatch", help="folder of the signoff sim runs, one a bench")
    parser.add_argument("--samples", type=int, help="samples a bench, needed unless --plots-only")
    parser.add_argument("--config", default="signoff/lednam.toml")
    parser.add_argument("--records", default="doc/records")
    parser.add_argument("--images", default="doc/img")
    parser.add_argument("--plots-only", action="store_true", help="redraw the histograms from the tables")
    args = parser.parse_args(argv)

    if args.plots_only:
        try:
            replot(args.records, args.images, args.config)
        except (DataError, LookupError, tomllib.TOMLDecodeError) as error:
            print(f"lednam.mismatch: {error}", file=sys.stderr)
            return 1
        return 0
    if args.samples is None:
        parser.error("--samples is needed unless --plots-only")

    try:
        runs = {record.bench: read_run(Path(args.runs) / record.bench / "spec" / "values.csv") for record in RECORDS}
        bounds = {figure.row: limits(args.config, figure.row) for record in RECORDS for figure in record.figures}
    except (DataError, LookupError, tomllib.TOMLDecodeError) as error:
        print(f"lednam.mismatch: {error}", file=sys.stderr)
        return 1

    records, images = Path(args.records), Path(args.images)
    records.mkdir(parents=True, exist_ok=True)
    images.mkdir(parents=True, exist_ok=True)
    plt = _pyplot()
    text = [INTRO.format(count=args.samples)]
    lacking = 0
    for record in RECORDS:
        run = runs[record.bench]
        try:
            found = samples(run, record, args.samples, bounds)
        except DataError as error:
            print(f"lednam.mismatch: {error}", file=sys.stderr)
            return 1
        source = describe(run, record, args.samples, args.config)
        write_csv(records / f"mismatch_{record.bench}.csv", record, found, source)
        failed = sum(sample.status.startswith("failed") for sample in found)
        title = f"{record.title}, {args.samples} mismatch samples at {run.corner}" + f", {failed} failed" * bool(failed)
        histogram(images / f"mismatch_{record.bench}.png", record, found, bounds, title, f"{source}; make mismatch", plt)
        text += summary_lines(record, found, bounds, source)
        text += [f"![{record.title}](../img/mismatch_{record.bench}.png)", ""]
        lacking += failed

    (records / "mismatch.md").write_text("\n".join(text))
    if lacking:
        print(f"lednam.mismatch: {lacking} samples failed, see the records in {records}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
