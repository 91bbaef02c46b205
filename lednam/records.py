"""THD and PSRR records of the extracted core, as tables and figures, from the runs of `make records`."""

import csv
import datetime
import re
import sys
from dataclasses import dataclass
from pathlib import Path

GENERATOR = "make records (python3 -m lednam.records)"
RANGES = {"h": 1.0, "l": 0.0}
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot_low"]
FULL_SCALE = 0.505
SAME = 1e-9


class RecordError(ValueError):
    """A run folder or values file that cannot be read as a record."""


@dataclass(frozen=True)
class Sweep:
    bench: str
    row: str
    unit: str
    figure: str
    csv: str


SWEEPS = {
    "thd": Sweep("thd", "thd_sweep", "dBc", "thd_dbc", "thd_transistor.csv"),
    "psrr": Sweep("psrr", "psrr_sweep", "dB", "psrr_db", "psrr_frequency.csv"),
}


@dataclass(frozen=True)
class Point:
    name: str
    bench: str
    corner: str
    range_h: float
    f0: float
    amp: float = None

    @property
    def range_name(self):
        return "H" if self.range_h == 1 else "L"


@dataclass(frozen=True)
class Record:
    point: Point
    value: float
    status: str
    note: str = ""
    date: datetime.date = None


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise RecordError(f"{where}: {text!r} is not a number") from None


def point(name):
    """The conditions of a run from its folder's name, BENCH-CORNER-RANGE-F0[-AMP] (thd-ss_hot-h-1e5-0.505)."""
    fields = name.split("-")
    if not fields or fields[0] not in SWEEPS:
        raise RecordError(f"{name}: the name does not start with one of {', '.join(SWEEPS)}")
    expected = 5 if fields[0] == "thd" else 4
    if len(fields) != expected:
        raise RecordError(f"{name}: expected {expected} fields between hyphens, found {len(fields)}")
    if fields[2] not in RANGES:
        raise RecordError(f"{name}: range {fields[2]!r} is neither h nor l")
    f0 = _number(fields[3], name)
    amp = _number(fields[4], name) if fields[0] == "thd" else None
    if f0 <= 0 or amp is not None and amp <= 0:
        raise RecordError(f"{name}: frequency and amplitude must be positive")
    return Point(name, fields[0], fields[1], RANGES[fields[2]], f0, amp)


def where(text):
    """Corner and conditions of a values.csv 'where', such as 'tt amp=0.505 f0=100000.0'."""
    corner, *settings = text.split()
    conditions = {}
    for setting in settings:
        name, equals, value = setting.partition("=")
        if not equals:
            raise RecordError(f"where {text!r}: {setting!r} is not NAME=VALUE")
        conditions[name] = _number(value, f"where {text!r}")
    return corner, conditions


def read_values(path, row):
    """The (where, value, unit, netlist) entries of one row of signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: file not found")
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        missing = [name for name in ("row", "where", "value", "unit", "netlist") if name not in (table.fieldnames or [])]
        if missing:
            raise RecordError(f"{path}: missing column(s) {', '.join(missing)}")
        found = []
        for line, entry in enumerate(table, 2):
            if entry["row"] == row:
                found.append((entry["where"], _number(entry["value"], f"{path}:{line}"), entry["unit"], entry["netlist"]))
    return found


def _reason(log, bench):
    """What the run's log says went wrong, in one line."""
    if not log.is_file():
        return f"no log {log.name}"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    said = [line for line in lines if line.startswith(f"{bench}_sweep ") or line.startswith("SIGNOFF ERROR")]
    return (said or lines or ["empty log"])[0]


def _check_conditions(run, corner, conditions, text):
    wanted = {"range_h": run.range_h, "f0": run.f0}
    if run.amp is not None:
        wanted["amp"] = run.amp
    if run.bench == "psrr":
        # the psrr deck fixes range H itself
        wanted.pop("range_h")
    differ = [name for name, value in wanted.items()
              if name not in conditions or abs(conditions[name] - value) > SAME * abs(value)]
    if corner != run.corner or differ:
        raise RecordError(f"{run.name}: values.csv holds a run at {text!r}")


def record(folder):
    """One point's record: its value, or the failure that its log (FOLDER.log) names."""
    folder = Path(folder)
    run = point(folder.name)
    sweep = SWEEPS[run.bench]
    log = folder.with_name(folder.name + ".log")
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        return Record(run, None, "failed", _reason(log, run.bench))

    found = read_values(values, sweep.row)
    if not found:
        return Record(run, None, "failed", _reason(log, run.bench))
    if len(found) > 1:
        raise RecordError(f"{values}: {len(found)} values of {sweep.row}, one expected")
    text, value, unit, netlist = found[0]
    corner, conditions = where(text)
    _check_conditions(run, corner, conditions, text)
    if unit != sweep.unit:
        raise RecordError(f"{values}: {sweep.row} is in {unit!r}, expected {sweep.unit!r}")
    if netlist == "schematic":
        raise RecordError(f"{values}: {sweep.row} ran on the schematic, and the records are of the extracted core")
    date = datetime.date.fromtimestamp(values.stat().st_mtime)
    return Record(run, value, "ok", "", date)


def collect(runs, bench):
    """Every point of one bench under RUNS, failed ones too, in order of corner, range, frequency and amplitude."""
    runs = Path(runs)
    if not runs.is_dir():
        raise RecordError(f"{runs}: no such folder")
    folders = [path for path in runs.iterdir() if path.is_dir() and path.name.startswith(f"{bench}-")]
    logs = [path.with_suffix("") for path in runs.glob(f"{bench}-*.log")]
    names = sorted({path.name for path in folders + logs})
    if not names:
        raise RecordError(f"{runs}: no {bench} runs")
    records = [record(runs / name) for name in names]
    return sorted(records, key=_order)


def _order(one):
    run = one.point
    known = run.corner in CORNERS
    return (not known, CORNERS.index(run.corner) if known else run.corner, -run.range_h, run.f0, run.amp or 0)


def _dates(records):
    dates = sorted({one.date for one in records if one.date})
    if not dates:
        return "no run finished"
    if len(dates) == 1:
        return f"run of {dates[0]}"
    return f"runs from {dates[0]} to {dates[-1]}"


def write(records, path, sweep):
    """Write one record table, behind a line that says how it was made."""
    corners = ", ".join(dict.fromkeys(one.point.corner for one in records))
    head = (f"# generated by {GENERATOR} from signoff sim benches/records.toml {sweep.row}, one run a point, "
            f"corners {corners}, --samples 0, extracted core, {_dates(records)}")
    columns = ["corner", "range", "f0_hz"] + ["amp_v"] * (sweep.bench == "thd") + [sweep.figure, "status", "note"]
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(head + "\n")
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(columns)
        for one in records:
            run = one.point
            line = [run.corner, run.range_name, f"{run.f0:.0f}"]
            if sweep.bench == "thd":
                line.append(f"{run.amp:g}")
            line += ["" if one.value is None else f"{one.value:.2f}", one.status, one.note]
            table.writerow(line)


def read_table(path):
    """The rows of a record table as dicts, and its generated line."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: file not found")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by "):
        raise RecordError(f"{path}: the first line does not say that the table is generated")
    return list(csv.DictReader(lines[1:])), lines[0][2:]


# figures

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _finish(figure, table, head, out, name, plt):
    runs = re.search(r"runs? (of|from) .*$", head)
    source = f"signoff sim, extracted core, {runs[0] if runs else 'no date'}"
    figure.text(0.01, 0.005, f"generated by python3 -m lednam.records from {Path(table).name} ({source})",
                fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(out / name, dpi=90)
    plt.close(figure)


def _measured(table, figure):
    rows, head = read_table(table)
    rows = [row for row in rows if row["status"] == "ok"]
    for row in rows:
        for name in ("f0_hz", figure, *(["amp_v"] * ("amp_v" in row))):
            row[name] = _number(row[name], f"{table}: {name}")
    return rows, head


# least PSRR over the 16 mismatch samples of the sign-off run (Lednam, Results),
# at tt and at the worst corner, and the rows' limits
PSRR_MISMATCH = [(100e3, "psrr_h_mc", 60.6, 58.6, 55.0), (1e6, "psrr_1m (stretch)", 45.6, 43.1, 40.0)]


def psrr_figure(table, out, plt):
    rows, head = _measured(table, "psrr_db")
    if not rows:
        raise RecordError(f"{table}: no PSRR point to draw")
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.semilogx([row["f0_hz"] for row in rows], [row["psrr_db"] for row in rows], "o-",
                  label="no mismatch, set by the asymmetry of the drawn sides")
    f0 = [point[0] for point in PSRR_MISMATCH]
    axes.semilogx(f0, [point[2] for point in PSRR_MISMATCH], "^", color="C2", label="least mismatch sample, tt")
    axes.semilogx(f0, [point[3] for point in PSRR_MISMATCH], "v", color="C1",
                  label="least mismatch sample, worst corner")
    axes.semilogx(f0, [point[4] for point in PSRR_MISMATCH], "_", color="C3", markersize=14, label="row's limit")
    for frequency, row, _, worst, _ in PSRR_MISMATCH:
        axes.annotate(row, (frequency, worst), textcoords="offset points", xytext=(8, -4), fontsize=7)
    axes.set_xlabel("ripple frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_ylim(bottom=35)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title("PSRR of the differential output, range H, tt, 100 mV on vdd and vddo", fontsize=9)
    _finish(figure, table, head, out, "psrr_frequency.png", plt)


def draw(tables, figures):
    figures.mkdir(parents=True, exist_ok=True)
    plt = _pyplot()
    psrr_figure(tables / SWEEPS["psrr"].csv, figures, plt)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 3 and argv[0] == "--plots-only":
        try:
            draw(Path(argv[1]), Path(argv[2]))
        except RecordError as error:
            print(f"lednam.records: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 3:
        print("usage: python3 -m lednam.records RUNS TABLES FIGURES, or --plots-only TABLES FIGURES",
              file=sys.stderr)
        return 2
    runs, tables, figures = map(Path, argv)
    try:
        failed = []
        for sweep in SWEEPS.values():
            records = collect(runs, sweep.bench)
            write(records, tables / sweep.csv, sweep)
            failed += [one for one in records if one.status != "ok"]
        draw(tables, figures)
    except RecordError as error:
        print(f"lednam.records: {error}", file=sys.stderr)
        return 1

    for one in failed:
        print(f"lednam.records: {one.point.name} failed: {one.note}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
