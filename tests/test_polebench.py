import shutil
from pathlib import Path

import numpy as np
import pytest

from lednam import polebench, poles
from lednam.polebench import BenchError
from lednam.wave import DataError

import wrdata

ROOT = Path(__file__).resolve().parents[1]
TOY = Path(__file__).parent / "cases" / "toy_stages" / "toy_stages.cir"
US = 1e-6
TWO_PI = 2 * np.pi


def write(path, columns):
    return wrdata.write(path, columns, digits=12)


# toy stages through ngspice

def toy_expected(mode):
    """Conductance and capacitance of the toy, rows o1 o2 o3 out cm, columns as the bench's."""
    differential = mode == "dm"
    rows = {name: index for index, name in enumerate((*polebench.NODES, "cm"))}
    columns = {name: index for index, name in enumerate(polebench.COLUMNS[mode])}
    G = np.zeros((5, len(columns)))
    C = np.zeros((5, len(columns)))

    def put(matrix, row, column, value):
        if column in columns:
            matrix[rows[row], columns[column]] += value

    put(G, "o1", "sum", -100e-6)
    put(C, "o1", "sum", -0.02e-12)
    put(G, "o1", "o1", 0.1e-6)
    put(C, "o1", "o1", 0.1e-12 + 3e-12 + 0.02e-12 + (0.5e-12 if differential else 0))
    put(C, "o1", "out", -3e-12)
    put(G, "o1", "cm", 40e-6)

    put(G, "o2", "o1", -200e-6)
    put(G, "o2", "o2", 20e-6 + (20e-6 if differential else 0))
    put(C, "o2", "o2", 6e-12)
    put(C, "o2", "out", -5e-12)

    put(G, "o3", "o2", -500e-6)
    put(G, "o3", "o3", 50e-6)
    put(C, "o3", "o3", 2e-12)
    put(C, "o3", "out", -1.5e-12)

    put(G, "out", "o2", 10e-3)
    put(G, "out", "o3", 8e-3)
    put(G, "out", "out", 0.5e-3)
    put(C, "out", "out", 13.5e-12)
    for node, value in (("o1", 3e-12), ("o2", 5e-12), ("o3", 1.5e-12)):
        put(C, "out", node, -value)

    put(G, "cm", "cm", 40e-6)
    put(C, "cm", "cm", 0.6e-12)
    put(G, "cm", "out", 0 if differential else 12e-6)
    return G, C


@pytest.fixture(scope="module")
def toy_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("toy")
    levels = {name: 1.0 for name in polebench.LEVELS}
    deck = [TOY.read_text(), *polebench.holding_sources(levels), ".control", *polebench.stimulus_control(), ".endc", ".end", ""]
    (folder / "toy.sp").write_text("\n".join(deck))
    polebench.run_ngspice(folder, "toy.sp", "toy.log")
    return folder


@pytest.mark.parametrize("mode", ["dm", "cm"])
def test_toy_admittance_from_ngspice(toy_run, mode):
    f, Y = polebench.read_admittance(toy_run, mode)
    G, C = toy_expected(mode)

    # the differential mode leaves cm_ctrl alone, so the bench drops that row
    if mode == "dm":
        assert np.abs(Y[:, 4, :]).max() < 1e-12 * np.abs(Y).max()
        Y, G, C = Y[:, :4, :], G[:4], C[:4]
    fit = poles.fit_admittance(f, Y, polebench.F_FIT, polebench.F_CHECK)

    assert fit.conductance == pytest.approx(G, rel=1e-6, abs=1e-12)
    assert fit.capacitance == pytest.approx(C, rel=1e-6, abs=1e-19)
    assert fit.error < 1e-6


def test_toy_systems(toy_run):
    f, differential = polebench.read_admittance(toy_run, "dm")
    _, common = polebench.read_admittance(toy_run, "cm")
    systems = polebench.build_systems(f, differential, common)

    G, C = toy_expected("dm")
    half = systems.differential
    assert half.conductance == pytest.approx(G[:4, 1:], rel=1e-6, abs=1e-12)
    assert half.capacitance == pytest.approx(C[:4, 1:], rel=1e-6, abs=1e-19)
    assert half.source_g == pytest.approx([100e-6, 0, 0, 0], abs=1e-12)
    assert half.source_c == pytest.approx([0.02e-12, 0, 0, 0], abs=1e-19)

    # common-mode loop: cm_ctrl first, the CMFB's pull on cm_ctrl as the source
    loop = systems.common_loop
    assert loop.conductance[0] == pytest.approx([40e-6, 0, 0, 0, 0], abs=1e-12)
    assert loop.conductance[1] == pytest.approx([40e-6, 0.1e-6, 0, 0, 0], rel=1e-6, abs=1e-12)
    assert loop.source_g == pytest.approx([-12e-6, 0, 0, 0, 0], rel=1e-6, abs=1e-12)

    # 12 uS of CMFB into the 3 pF Miller capacitor crosses near 0.64 MHz
    unity = poles.unity(loop.loaded(0, 100e-12))
    assert unity == pytest.approx(12e-6 / (TWO_PI * 3e-12), rel=0.1)

    figures = dict(polebench.figures(systems, True))
    hand = poles.half_circuit(half, 2 / 100, 100e-12)
    assert figures["gm1_ma_per_v"] == pytest.approx(0.1, rel=1e-6)
    assert figures["gm_n_ma_per_v"] == pytest.approx(10, rel=1e-6)
    assert figures["c2_pf"] == pytest.approx(5, rel=1e-6)
    assert figures["ratio_min"] == pytest.approx(poles.summary(half.loaded(0.02, 100e-12)).spacing)
    assert figures["f4_hand_mhz"] == pytest.approx((10e-3 + 8e-3 + 0.02) / (TWO_PI * 100e-12) / 1e6)
    assert figures["ft_hand_mhz"] == pytest.approx(poles.textbook(hand)["unity"] / 1e6)
    assert figures["ft_cm_mhz"] == pytest.approx(unity / 1e6)


def test_line_load_follows_the_range(toy_run):
    f, differential = polebench.read_admittance(toy_run, "dm")
    _, common = polebench.read_admittance(toy_run, "cm")
    systems = polebench.build_systems(f, differential, common)
    high = dict(polebench.figures(systems, True))
    low = dict(polebench.figures(systems, False))

    # the half circuit carries half the line: 50 ohm in range H, 300 ohm in range L
    assert high["f4_hand_mhz"] == pytest.approx((18e-3 + 1 / 50) / (TWO_PI * 100e-12) / 1e6)
    assert low["f4_hand_mhz"] == pytest.approx((18e-3 + 1 / 300) / (TWO_PI * 100e-12) / 1e6)
    assert high["ratio_cm"] == low["ratio_cm"]


# broken records

def copy_toy(toy_run, folder):
    for path in toy_run.glob("*.txt"):
        shutil.copy(path, folder / path.name)


def test_missing_column_file(toy_run, tmp_path):
    copy_toy(toy_run, tmp_path)
    (tmp_path / "dm_o2.txt").unlink()
    with pytest.raises(DataError, match="dm_o2.txt: file not found"):
        polebench.read_admittance(tmp_path, "dm")


def test_garbled_column_files(toy_run, tmp_path):
    copy_toy(toy_run, tmp_path)
    path = tmp_path / "cm_out.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]) + "\n")
    with pytest.raises(DataError, match="unparsable"):
        polebench.read_admittance(tmp_path, "cm")

    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 2)[0]]) + "\n")
    with pytest.raises(DataError, match="columns"):
        polebench.read_admittance(tmp_path, "cm")

    path.write_text("")
    with pytest.raises(DataError, match="empty"):
        polebench.read_admittance(tmp_path, "cm")


def test_real_record_is_not_an_admittance(tmp_path):
    f = np.logspace(3, 9, 61)
    for node in polebench.COLUMNS["dm"]:
        write(tmp_path / f"dm_{node}.txt", {"frequency": f, **{name: 1e-6 * f for name in polebench.CURRENTS}})
    with pytest.raises(DataError, match="not complex"):
        polebench.read_admittance(tmp_path, "dm")


def test_columns_with_other_frequencies(toy_run, tmp_path):
    copy_toy(toy_run, tmp_path)
    path = tmp_path / "dm_o3.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(DataError, match="frequencies differ"):
        polebench.read_admittance(tmp_path, "dm")


def test_failed_deck_raises(tmp_path):
    (tmp_path / "bad.sp").write_text("Bad deck\nR1 a 0 1k\nXundefined a 0 no_such_cell\n.op\n.end\n")
    with pytest.raises(BenchError, match="ngspice failed"):
        polebench.run_ngspice(tmp_path, "bad.sp", "bad.log")
    assert (tmp_path / "bad.log").is_file()


# closed-loop levels

def levels_file(folder, outp=1.66, outn=1.64, wobble=0.0):
    t = np.linspace(0, 10 * US, 501)
    columns = {"time": t}
    for index, (name, vector) in enumerate(polebench.LEVELS.items()):
        level = {"outp": outp, "outn": outn}.get(name, 1.0 + 0.1 * index)
        columns[vector] = level + wobble * np.sin(TWO_PI * t / US) * (name == "o2n") + 0 * t
    return write(folder / "levels.txt", columns)


def test_levels(tmp_path):
    levels = polebench.read_levels(levels_file(tmp_path), 3.3)
    assert list(levels) == list(polebench.LEVELS)
    assert levels["outp"] == pytest.approx(1.66) and levels["outn"] == pytest.approx(1.64)
    assert levels["cm_ctrl"] == pytest.approx(2.0)


@pytest.mark.parametrize("outp, outn, shift, common", [(1.72, 1.70, -0.02, "1.7100"), (1.58, 1.60, 0.02, "1.5900")])
def test_levels_common_mode_off(tmp_path, outp, outn, shift, common):
    polebench.read_levels(levels_file(tmp_path, outp + shift, outn + shift), 3.3)
    with pytest.raises(BenchError, match=f"common mode is {common} V"):
        polebench.read_levels(levels_file(tmp_path, outp, outn), 3.3)


def test_levels_not_settled(tmp_path):
    polebench.read_levels(levels_file(tmp_path, wobble=0.4e-3), 3.3)
    with pytest.raises(BenchError, match="o2n moves by 1.20 mV"):
        polebench.read_levels(levels_file(tmp_path, wobble=0.6e-3), 3.3)


def test_levels_missing_node(tmp_path):
    path = levels_file(tmp_path)
    header, *rows = path.read_text().splitlines()
    path.write_text("\n".join([header.replace("v(xdut.xcore.cm_ctrl)", "v(cm)"), *rows]) + "\n")
    with pytest.raises(DataError, match="missing column"):
        polebench.read_levels(path, 3.3)


# the command

def test_wire_loads_of_the_core():
    text = ".subckt lednam_core a vss\nXa a vss lednam_input_stage\nCw_a a vss 30f\n.ends\n"
    assert polebench.core_wire_loads(text) == ["Cw_a a 0 30f"]
    # the drawn core carries its wiring in the extraction, not in the schematic
    assert polebench.core_wire_loads((ROOT / "circuit" / "lednam_core.spice").read_text()) == []
    with pytest.raises(DataError, match="lednam_core"):
        polebench.core_wire_loads(".subckt other a b\n.ends\n")


def test_blocks_of_the_core():
    text = (ROOT / "circuit" / "lednam_core.spice").read_text()
    blocks = {line.split()[0]: line.split()[1:] for line in polebench.core_blocks(text)}
    assert blocks["Xcm"] == ["outp", "outn", "cm_fb", "nbias", "vdd", "0", "lednam_cmfb"]
    assert blocks["Xin"][4] == "cm_ctrl" and blocks["Xin"][-2] == "0"
    assert "Xfb" not in blocks and "XC1p" not in blocks
    assert "Xcomp" in blocks and len(blocks) == 10
    assert blocks["Xcomp"][4] == "outp" and blocks["Xcomp"][9] == "outn"
    with pytest.raises(DataError, match="no block instances"):
        polebench.core_blocks(".subckt lednam_core a b\nR1 a b 1k\n.ends\n")


def signoff_environment(monkeypatch, folder, **changes):
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    values = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_VDD": "3.3", "SIGNOFF_RANGE_H": "1"} | changes
    for name, value in values.items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    monkeypatch.chdir(ROOT)


@pytest.mark.parametrize("range_h", ["1", "0", "1.0", "0.0"])
def test_command_fails_without_its_cells(tmp_path, monkeypatch, capsys, range_h):
    # the range passes as signoff writes it, so the deck runs and fails for want of cells
    signoff_environment(monkeypatch, tmp_path, SIGNOFF_RANGE_H=range_h)
    assert polebench.main() == 1
    out, err = capsys.readouterr()
    assert out == "" and "op.sp: ngspice failed" in err
    assert (tmp_path / "op.log").is_file()


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_RANGE_H", "2", "SIGNOFF_RANGE_H must be 1 or 0"),
    ("SIGNOFF_RANGE_H", "high", "SIGNOFF_RANGE_H must be 1 or 0"),
    ("SIGNOFF_RANGE_H", None, "SIGNOFF_RANGE_H is not set"),
    ("SIGNOFF_VDD", "-3", "SIGNOFF_VDD must be positive"),
    ("SIGNOFF_NETLIST", "/nonexistent/cells.spice", "is not a file"),
])
def test_command_environment(tmp_path, monkeypatch, capsys, name, value, message):
    signoff_environment(monkeypatch, tmp_path, **{name: value})
    assert polebench.main() == 1
    out, err = capsys.readouterr()
    assert out == "" and message in err
