import datetime
import os
import shutil
from pathlib import Path

import pytest

from lednam import records
from lednam.records import RecordError

CASES = Path(__file__).parent / "cases" / "records"
NOON = datetime.datetime(2026, 1, 5, 12).timestamp()


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASES, folder)
    for values in folder.glob("*/spec/values.csv"):
        os.utime(values, (NOON, NOON))
    return folder


def values_file(runs, name):
    return runs / name / "spec" / "values.csv"


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# run names

def test_point():
    run = records.point("thd-ss_hot-l-1e4-0.505")
    assert (run.bench, run.corner, run.range_h, run.f0, run.amp) == ("thd", "ss_hot", 0.0, 1e4, 0.505)
    assert run.range_name == "L"

    run = records.point("psrr-tt-h-3e6")
    assert (run.bench, run.corner, run.range_h, run.f0, run.amp) == ("psrr", "tt", 1.0, 3e6, None)


@pytest.mark.parametrize("name, message", [
    ("noise-tt-h-1e5", "does not start"),
    ("thd-tt-h-1e5", "expected 5 fields"),
    ("psrr-tt-h-1e5-0.5", "expected 4 fields"),
    ("thd-tt-x-1e5-0.505", "neither h nor l"),
    ("thd-tt-h-fast-0.505", "not a number"),
    ("thd-tt-h-1e5-0", "positive"),
])
def test_bad_point(name, message):
    with pytest.raises(RecordError, match=message):
        records.point(name)


def test_where():
    assert records.where("tt amp=0.505 f0=100000.0 range_h=0.0") == ("tt", {"amp": 0.505, "f0": 1e5, "range_h": 0.0})
    assert records.where("ss_hot") == ("ss_hot", {})
    with pytest.raises(RecordError, match="NAME=VALUE"):
        records.where("tt sample 3")


# values.csv

def test_read_values_takes_its_own_row(runs):
    found = records.read_values(values_file(runs, "thd-tt-h-1e5-0.505"), "thd_sweep")
    assert found == [("tt amp=0.505 f0=100000.0 periods=4.0 range_h=1.0", -76.8856, "dBc", "configured")]
    assert records.read_values(values_file(runs, "thd-tt-h-1e5-0.505"), "thd_h")[0][1] == -70.25


def test_read_values_missing_file(runs):
    with pytest.raises(RecordError, match="file not found"):
        records.read_values(runs / "absent.csv", "thd_sweep")


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,", "row,where,val,", "missing column"),
    (",unit,netlist", ",unit", "missing column"),
    ("-76.8856", "-76.8x56", "not a number"),
    ("-76.8856", "", "not a number"),
])
def test_read_values_damaged(runs, old, new, message):
    path = values_file(runs, "thd-tt-h-1e5-0.505")
    replace(path, old, new)
    with pytest.raises(RecordError, match=message):
        records.read_values(path, "thd_sweep")


# one point

def test_record(runs):
    one = records.record(runs / "thd-tt-h-1e5-0.505")
    assert (one.value, one.status, one.note) == (-76.8856, "ok", "")
    assert one.date == datetime.date(2026, 1, 5)


def test_failed_record_keeps_its_reason(runs):
    one = records.record(runs / "thd-tt-l-1e5-0.2")
    assert one.value is None and one.status == "failed"
    assert one.note.startswith("thd_sweep tt amp=0.2 ") and "Timestep too small" in one.note

    one = records.record(runs / "thd-tt-h-1e6-0.505")
    assert one.status == "failed" and one.note.startswith("SIGNOFF ERROR")

    (runs / "thd-tt-l-1e5-0.2.log").unlink()
    assert records.record(runs / "thd-tt-l-1e5-0.2").note == "no log thd-tt-l-1e5-0.2.log"


@pytest.mark.parametrize("old, new, message", [
    ("tt amp=0.505 f0=100000.0", "tt amp=0.505 f0=1000000.0", "holds a run at"),
    ("tt amp=0.505 f0=100000.0", "tt amp=0.6 f0=100000.0", "holds a run at"),
    ("range_h=1.0,", "range_h=0.0,", "holds a run at"),
    ("thd_sweep,tt ", "thd_sweep,ss_hot ", "holds a run at"),
    (",dBc,configured\n", ",dB,configured\n", "expected 'dBc'"),
    ("-76.8856,dBc,configured", "-76.8856,dBc,schematic", "schematic"),
])
def test_record_that_is_not_its_point(runs, old, new, message):
    path = values_file(runs, "thd-tt-h-1e5-0.505")
    text = path.read_text().replace("thd_h,tt,-70.25,dBc,configured\n", "")
    path.write_text(text)
    replace(path, old, new)
    with pytest.raises(RecordError, match=message):
        records.record(runs / "thd-tt-h-1e5-0.505")


def test_record_with_two_values(runs):
    path = values_file(runs, "psrr-tt-h-1e5")
    path.write_text(path.read_text() + "psrr_sweep,tt f0=100000.0,60.0,dB,configured\n")
    with pytest.raises(RecordError, match="2 values"):
        records.record(runs / "psrr-tt-h-1e5")


# tables

def test_collect_keeps_failures_in_order(runs):
    found = records.collect(runs, "thd")
    assert [(one.point.name, one.value, one.status) for one in found] == [
        ("thd-tt-h-1e5-0.505", -76.8856, "ok"),
        ("thd-tt-h-1e6-0.505", None, "failed"),
        ("thd-tt-l-1e5-0.2", None, "failed"),
        ("thd-ss_hot-l-1e4-0.505", -84.61, "ok"),
    ]


def test_collect_needs_runs(tmp_path):
    with pytest.raises(RecordError, match="no such folder"):
        records.collect(tmp_path / "absent", "thd")
    with pytest.raises(RecordError, match="no psrr runs"):
        records.collect(tmp_path, "psrr")


def test_write(runs, tmp_path):
    path = tmp_path / "tables" / "thd.csv"
    records.write(records.collect(runs, "thd"), path, records.SWEEPS["thd"])
    lines = path.read_text().splitlines()

    assert lines[0] == ("# generated by make records (python3 -m lednam.records) from signoff sim benches/records.toml "
                        "thd_sweep, one run a point, corners tt, ss_hot, --samples 0, extracted core, run of 2026-01-05")
    assert lines[1:3] == ["corner,range,f0_hz,amp_v,thd_dbc,status,note", "tt,H,100000,0.505,-76.89,ok,"]
    assert lines[3].startswith("tt,H,1000000,0.505,,failed,SIGNOFF ERROR")
    assert lines[5] == "ss_hot,L,10000,0.505,-84.61,ok,"

    rows, head = records.read_table(path)
    assert head == lines[0][2:]
    assert [row["thd_dbc"] for row in rows] == ["-76.89", "", "", "-84.61"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_dates_span_the_runs(order):
    run = records.point("psrr-tt-h-1e5")
    dates = [datetime.date(2026, 1, 5), datetime.date(2026, 2, 7)]
    found = [records.Record(run, 1.0, "ok", "", dates[index]) for index in order]
    found.append(records.Record(run, None, "failed", "crash"))
    assert records._dates(found) == "runs from 2026-01-05 to 2026-02-07"
    assert records._dates(found[2:]) == "no run finished"


def test_read_table_must_say_it_is_generated(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("corner,range\ntt,H\n")
    with pytest.raises(RecordError, match="generated"):
        records.read_table(path)
    with pytest.raises(RecordError, match="file not found"):
        records.read_table(tmp_path / "absent.csv")


# whole command

def test_main_writes_failures_and_fails(runs, tmp_path, capsys):
    tables, figures = tmp_path / "tables", tmp_path / "figures"
    assert records.main([str(runs), str(tables), str(figures)]) == 1
    err = capsys.readouterr().err
    assert "thd-tt-h-1e6-0.505 failed" in err and "thd-tt-l-1e5-0.2 failed" in err

    psrr = (tables / "psrr_frequency.csv").read_text().splitlines()
    assert psrr[1:] == ["corner,range,f0_hz,psrr_db,status,note", "tt,H,100000,95.19,ok,", "tt,H,1000000,71.50,ok,"]
    for name in ("psrr_frequency.png",):
        assert (figures / name).stat().st_size > 1000


def test_main_passes_when_every_run_has_its_value(runs, tmp_path):
    for name in ("thd-tt-l-1e5-0.2", "thd-tt-h-1e6-0.505"):
        shutil.rmtree(runs / name, ignore_errors=True)
        (runs / f"{name}.log").unlink()
    assert records.main([str(runs), str(tmp_path / "tables"), str(tmp_path / "figures")]) == 0


def test_main_fails_on_a_damaged_run(runs, tmp_path, capsys):
    replace(values_file(runs, "psrr-tt-h-1e6"), "71.5", "7l.5")
    assert records.main([str(runs), str(tmp_path / "tables"), str(tmp_path / "figures")]) == 1
    assert "not a number" in capsys.readouterr().err
