from pathlib import Path

import numpy as np
import pytest

from lednam import wave
from lednam.wave import DataError

CASES = Path(__file__).parent / "cases"


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def tran_file(tmp_path, rows=10):
    t = np.linspace(0, 1e-6, rows)
    table = np.column_stack([t, 2.5 + t * 1e6, 2.5 - t * 1e6, -1e-3 * np.ones(rows)])
    return write(tmp_path / "tran.txt", ["time", "v(outp)", "v(outn)", "i(vddo)"], table)


def test_real_and_complex_columns():
    data = wave.read(CASES / "toy_single" / "loop.txt", ["v1", "i1", "v2", "i2"], scale="frequency")

    assert data["frequency"][0] == pytest.approx(2e3)
    assert np.iscomplexobj(data["v1"]) and len(data["v1"]) == len(data["frequency"])
    assert data["v1"][0] == pytest.approx(9.95935326e-01 - 7.91177383e-03j, rel=1e-6)


def test_names_match_case_insensitively(tmp_path):
    path = tran_file(tmp_path)
    data = wave.read(path, ["V(OUTP)", "i(VDDO)"], scale="time")

    assert set(data) == {"time", "V(OUTP)", "i(VDDO)"}
    assert data["V(OUTP)"][-1] == pytest.approx(3.5)


def test_device_current_name(tmp_path):
    name = "@m.xdut.xoutp.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]"
    t = np.linspace(0, 1, 8)
    path = write(tmp_path / "iq.txt", ["time", name], np.column_stack([t, 1e-3 + 0 * t]))

    assert wave.read(path, [name])[name] == pytest.approx(1e-3)


def test_operating_point_skips_scale():
    op = wave.read_op(CASES / "toy_balanced" / "op.txt", ["v(outp)", "v(outn)"])
    assert op == {"v(outp)": 2.5, "v(outn)": 2.5}


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:3], "rows"),
    (lambda lines: lines + ["1.0 2.0"], "columns"),
    (lambda lines: lines[:4] + [lines[4].replace("e", "x", 1)] + lines[5:], "unparsable"),
    (lambda lines: lines[:4] + ["5e-7 nan 2.5 -1e-3"] + lines[5:], "not finite"),
    (lambda lines: lines[:4] + [lines[3]] + lines[5:], "strictly increasing"),
    (lambda lines: lines[:1], "rows"),
    (lambda lines: [], "empty"),
])
def test_garbled_files_raise(tmp_path, edit, message):
    path = tran_file(tmp_path)
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")

    with pytest.raises(DataError, match=message):
        wave.read(path, ["v(outp)"])


def test_missing_file_column_and_scale(tmp_path):
    path = tran_file(tmp_path)
    with pytest.raises(DataError, match="not found"):
        wave.read(tmp_path / "absent.txt", ["v(outp)"])
    with pytest.raises(DataError, match="v\\(vdd\\)"):
        wave.read(path, ["v(outp)", "v(vdd)"])
    with pytest.raises(DataError, match="expected frequency"):
        wave.read(path, ["v(outp)"], scale="frequency")


def test_name_written_three_times(tmp_path):
    t = np.linspace(0, 1, 8)
    path = write(tmp_path / "x.txt", ["time", "v(a)", "v(a)", "v(a)"], np.column_stack([t, t, t, t]))
    with pytest.raises(DataError, match="3 times"):
        wave.read(path, ["v(a)"])


def test_operating_point_needs_one_row(tmp_path):
    path = tran_file(tmp_path)
    with pytest.raises(DataError, match="exactly 1"):
        wave.read_op(path, ["v(outp)"])


def test_mean_weights_by_time():
    # a ramp crowded with samples near its start, where a sample mean is far off
    t = np.concatenate([np.linspace(0, 0.1, 50), [0.5, 1.0]])
    assert np.mean(t) < 0.1
    assert wave.mean(t, t, 0.0, 1.0) == pytest.approx(0.5)
    assert wave.mean(t, t, 0.25, 0.75) == pytest.approx(0.5)


def test_resample_and_window_checks():
    t = np.array([0.0, 0.1, 0.5, 1.0])
    grid, values = wave.resample(t, 2 * t, 0.0, 1.0, 4)

    assert grid == pytest.approx([0, 0.25, 0.5, 0.75])
    assert values == pytest.approx([0, 0.5, 1.0, 1.5])
    with pytest.raises(DataError, match="outside the record"):
        wave.resample(t, t, -0.5, 1.0, 4)
    with pytest.raises(DataError, match="empty window"):
        wave.mean(t, t, 0.5, 0.5)


def test_settled_mean_of_a_flat_tail():
    t = np.linspace(0, 20e-6, 401)
    v = np.where(t < 8e-6, 5e-3, 2e-3)
    assert wave.settled_mean(t, v, 5e-6, 1e-3) == pytest.approx(2e-3, rel=1e-12)


def test_settled_mean_refuses_a_drift():
    # 0.4 % a window, as a supply current with a slow well node still moving
    t = np.linspace(0, 20e-6, 401)
    v = 1e-3 * (1 + 800 * t)
    with pytest.raises(DataError, match="not settled"):
        wave.settled_mean(t, v, 5e-6, 1e-3)
    with pytest.raises(DataError, match="not settled"):
        wave.settled_mean(t, -v, 5e-6, 1e-3)
    assert wave.settled_mean(t, v, 5e-6, 1e-2) == pytest.approx(1e-3 * (1 + 800 * 17.5e-6), rel=1e-9)


def test_settled_mean_needs_two_windows():
    t = np.linspace(0, 8e-6, 81)
    with pytest.raises(DataError):
        wave.settled_mean(t, np.ones_like(t), 5e-6, 1e-3)
