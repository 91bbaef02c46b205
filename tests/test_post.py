import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lednam import loop, post
from wrdata import write

import probes

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
US = 1e-6
F0 = 1e3


def run(monkeypatch, capsys, folder, argv, vdd="5", range_h=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    if range_h is None:
        monkeypatch.delenv("SIGNOFF_RANGE_H", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_RANGE_H", range_h)
    code = post.main(argv)
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, out, err


def uneven(stop, step, seed=3):
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(0.4, 1.0, int(stop / step / 0.4) + 2) * step)])
    return t[t <= stop]


# tone benches

def thd_file(folder, offset=0.0):
    t = uneven(5 / F0, 1 / (100 * F0))
    phase = 2 * np.pi * F0 * t
    output = np.cos(phase) + 0.01 * np.cos(2 * phase) + 0.003 * np.cos(3 * phase)
    source = -0.5 * np.cos(phase)
    return write(folder / "thd.txt", {
        "time": t, "v(outp)": 2.5 + offset + output / 2, "v(outn)": 2.5 + offset - output / 2,
        "v(inp)": 2.5 + source / 2, "v(inn)": 2.5 - source / 2})


def test_thd(tmp_path, monkeypatch, capsys):
    thd_file(tmp_path)
    code, figures, out, err = run(monkeypatch, capsys, tmp_path, ["thd", "--f0", "1e3", "--periods", "4"])

    assert code == 0 and err == ""
    assert list(figures) == ["thd_dbc", "gain_db", "vout_vpp"]
    assert figures["thd_dbc"] == pytest.approx(20 * np.log10(np.hypot(0.01, 0.003)), abs=0.1)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(2), abs=0.02)
    assert figures["vout_vpp"] == pytest.approx(2.0, rel=2e-3)


def test_thd_operating_point(tmp_path, monkeypatch, capsys):
    thd_file(tmp_path, offset=0.1)
    code, figures, out, err = run(monkeypatch, capsys, tmp_path, ["thd", "--f0", "1e3", "--periods", "4"])

    assert code == 1 and out == ""
    assert "2.6000 V" in err and len(err.splitlines()) == 1


def test_thd_record_too_short(tmp_path, monkeypatch, capsys):
    thd_file(tmp_path)
    code, _, out, err = run(monkeypatch, capsys, tmp_path, ["thd", "--f0", "1e3", "--periods", "6"])
    assert code == 1 and out == "" and "window" in err


def test_psrr(tmp_path, monkeypatch, capsys):
    t = uneven(4 / F0, 1 / (100 * F0))
    phase = 2 * np.pi * F0 * t
    output = 1e-4 * np.cos(phase + 0.5)
    write(tmp_path / "psrr.txt", {
        "time": t, "v(outp)": 2.5 + output / 2, "v(outn)": 2.5 - output / 2,
        "v(vdd)": 5 + 0.1 * np.cos(phase)})
    code, figures, out, err = run(monkeypatch, capsys, tmp_path, ["psrr", "--f0", "1e3", "--periods", "3"])

    assert code == 0
    assert figures == {"psrr_db": pytest.approx(60.0, abs=0.05)}

    monkeypatch.setenv("SIGNOFF_F0", "1000.0")
    code, swept, _, err = run(monkeypatch, capsys, tmp_path, ["psrr", "--periods", "3"])
    assert code == 0, err
    assert swept == figures


# averaged benches

def averaged_time():
    return np.linspace(0, 20 * US, 201)


def settled(t, early, late):
    # a different level before 10 us keeps the averaging window honest
    return np.where(t < 10 * US, early, late)


def iq_file(folder, mn_p=1.4e-3, mn_n=0.8e-3, names=(post.MN_P, post.MN_N), common=2.5):
    t = averaged_time()
    return write(folder / "iq.txt", {
        "time": t, "v(outp)": common + 0 * t, "v(outn)": common + 0 * t,
        "i(vddo)": settled(t, -20e-3, -7e-3),
        "i(vinp)": settled(t, 0.0, 0.4e-3), "i(vinn)": settled(t, 0.0, 0.6e-3),
        names[0]: settled(t, 0.0, mn_p), names[1]: settled(t, 0.0, mn_n)})


@pytest.mark.parametrize("range_h, deviation", [("1", 40.0), ("0", -60.0), ("1.0", 40.0), ("0.0", -60.0)])
def test_iq(tmp_path, monkeypatch, capsys, range_h, deviation):
    iq_file(tmp_path)
    argv = ["iq", "--nominal-h", "1e-3", "--nominal-l", "2e-3", "--window", "5e-6"]
    code, figures, out, err = run(monkeypatch, capsys, tmp_path, argv, range_h=range_h)

    assert code == 0
    assert figures == pytest.approx({"dev_pct": deviation, "iq_p_ma": 1.4, "iq_n_ma": 0.8, "iq_supply_ma": 3.0,
                                     "cm_offset_mv": 0.0}, abs=1e-9)


def test_iq_off_its_operating_point_still_reads_the_currents(tmp_path, monkeypatch, capsys):
    # outputs latched at 0.2 V with both Mn nearly off
    iq_file(tmp_path, mn_p=0.05e-3, mn_n=0.02e-3, common=0.2)
    argv = ["iq", "--nominal-h", "1e-3", "--nominal-l", "2e-3", "--window", "5e-6"]
    code, figures, out, err = run(monkeypatch, capsys, tmp_path, argv, range_h="1")

    assert code == 0
    assert figures["dev_pct"] == pytest.approx(-98.0)
    assert figures["cm_offset_mv"] == pytest.approx(-2300.0)
    assert "output common mode is 0.2000 V" in err


def test_iq_named_devices_and_range(tmp_path, monkeypatch, capsys):
    iq_file(tmp_path, mn_p=0.8e-3, mn_n=1.4e-3, names=("@m.xa[id]", "@m.xb[id]"))
    argv = ["iq", "--nominal-h", "1e-3", "--nominal-l", "2e-3", "--window", "5e-6",
            "--mn-p", "@m.xa[id]", "--mn-n", "@m.xb[id]"]
    code, figures, _, _ = run(monkeypatch, capsys, tmp_path, argv, range_h="1")
    assert code == 0 and figures["dev_pct"] == pytest.approx(40.0)

    code, _, out, err = run(monkeypatch, capsys, tmp_path, argv, range_h=None)
    assert code == 1 and out == "" and "SIGNOFF_RANGE_H" in err

    code, _, out, err = run(monkeypatch, capsys, tmp_path, argv[:-4], range_h="1")
    assert code == 1 and "missing column" in err


@pytest.mark.parametrize("range_h", ["0.5", "2", "high", ""])
def test_iq_range_must_be_one_or_zero(tmp_path, monkeypatch, capsys, range_h):
    iq_file(tmp_path)
    argv = ["iq", "--nominal-h", "1e-3", "--nominal-l", "2e-3", "--window", "5e-6"]
    code, _, out, err = run(monkeypatch, capsys, tmp_path, argv, range_h=range_h)
    assert code == 1 and out == "" and "SIGNOFF_RANGE_H" in err


def test_power(tmp_path, monkeypatch, capsys):
    t = averaged_time()
    write(tmp_path / "power.txt", {
        "time": t, "v(outp)": 2.5 + 0 * t, "v(outn)": 2.5 + 0 * t,
        "i(vdd)": settled(t, -5e-3, -1e-3), "i(vddo)": settled(t, -9e-3, -3e-3)})
    code, figures, _, _ = run(monkeypatch, capsys, tmp_path, ["power", "--window", "5e-6"])

    assert code == 0 and figures == {"power_mw": pytest.approx(20.0)}


def test_power_refuses_a_current_still_moving(tmp_path, monkeypatch, capsys):
    t = averaged_time()
    write(tmp_path / "power.txt", {
        "time": t, "v(outp)": 2.5 + 0 * t, "v(outn)": 2.5 + 0 * t,
        "i(vdd)": -1e-3 * (1 + t / (100 * US)), "i(vddo)": settled(t, -9e-3, -3e-3)})
    code, figures, out, err = run(monkeypatch, capsys, tmp_path, ["power", "--window", "5e-6"])

    assert code == 1 and out == "" and "not settled" in err


# settling benches

def toggle_file(folder):
    t = np.union1d(np.arange(0, 301) * US,
                   np.concatenate([np.arange(100, 150, 0.25), np.arange(200, 250, 0.25)]) * US)
    first = (t > 100 * US) & (t <= 200 * US)
    second = t > 200 * US
    since_first = (t - 100 * US) / US
    since_second = (t - 200 * US) / US
    differential = np.where(first, 1 - np.exp(-since_first / 2), 0.0)
    differential = np.where(second, np.exp(-since_second / 3), differential)
    common = 2.5 + np.where(first, 0.05 * np.exp(-since_first / 4), 0.0)
    common = np.where(second, 2.5 + 0.02 * np.exp(-since_second), common)
    return write(folder / "toggle.txt", {
        "time": t, "v(outp)": common + differential / 2, "v(outn)": common - differential / 2})


def test_toggle(tmp_path, monkeypatch, capsys):
    toggle_file(tmp_path)
    argv = ["toggle", "--edges", "100e-6,200e-6", "--tol", "2e-3", "--final-window", "10e-6"]
    code, figures, _, err = run(monkeypatch, capsys, tmp_path, argv)

    # differential after the second edge: 3 us time constant, 1 V into 2 mV
    assert code == 0, err
    assert figures == {"settle_us": pytest.approx(3 * np.log(500), abs=0.02)}


@pytest.mark.parametrize("edges, message", [
    ("200e-6,100e-6", "not increasing"),
    ("100e-6,400e-6", "not in the record"),
    ("5e-6,200e-6", "before the first edge"),
])
def test_toggle_bad_edges(tmp_path, monkeypatch, capsys, edges, message):
    toggle_file(tmp_path)
    argv = ["toggle", "--edges", edges, "--tol", "2e-3", "--final-window", "10e-6"]
    code, _, out, err = run(monkeypatch, capsys, tmp_path, argv)
    assert code == 1 and out == "" and message in err


def startup_file(path, start, differential, common):
    t = np.arange(0, 301) * 0.2 * US
    since = np.clip(t - start, 0, None) / US
    differential = np.where(t > start, differential(since), 0.0)
    common = np.where(t > start, common(since), 0.0)
    return write(path, {"time": t, "v(outp)": common + differential / 2, "v(outn)": common - differential / 2})


def startup_cases(folder):
    # case a: common mode from 1.5 V with 2 us; case b: differential from -0.3 V with 3 us
    startup_file(folder / "a.txt", 10 * US, lambda s: 0.5 * np.exp(-s), lambda s: 2.5 - np.exp(-s / 2))
    startup_file(folder / "b.txt", 0.0, lambda s: -0.3 * np.exp(-s / 3),
                 lambda s: 2.5 + 0.01 * np.exp(-s / 0.5))
    return 2 * np.log(500), 3 * np.log(150)


@pytest.mark.parametrize("order", [("a.txt:10e-6", "b.txt:0"), ("b.txt:0", "a.txt:10e-6")])
def test_startup(tmp_path, monkeypatch, capsys, order):
    case_a, case_b = startup_cases(tmp_path)
    argv = ["startup", "--tol", "2e-3", "--final-window", "10e-6", "--case", *order]
    code, figures, _, err = run(monkeypatch, capsys, tmp_path, argv)

    assert code == 0, err
    assert case_b > case_a
    assert figures == {"settle_us": pytest.approx(case_b, abs=0.02)}


def test_startup_measures_each_case_from_its_own_start(tmp_path, monkeypatch, capsys):
    case_a, _ = startup_cases(tmp_path)
    argv = ["startup", "--tol", "2e-3", "--final-window", "10e-6", "--case", "a.txt:10e-6"]
    code, figures, _, _ = run(monkeypatch, capsys, tmp_path, argv)
    assert code == 0 and figures == {"settle_us": pytest.approx(case_a, abs=0.02)}

    argv[-1] = "a.txt:0"
    code, figures, _, _ = run(monkeypatch, capsys, tmp_path, argv)
    assert code == 0 and figures == {"settle_us": pytest.approx(case_a + 10, abs=0.02)}


def test_startup_missing_case(tmp_path, monkeypatch, capsys):
    startup_cases(tmp_path)
    argv = ["startup", "--tol", "2e-3", "--final-window", "10e-6", "--case", "a.txt:10e-6", "c.txt:0"]
    code, _, out, err = run(monkeypatch, capsys, tmp_path, argv)
    assert code == 1 and out == "" and "c.txt" in err


# loop bench, on the ngspice output of the balanced toy loop

def toy_margin(gain, shunt):
    f = np.logspace(np.log10(2e3), np.log10(2e6), 20001)
    load = 2e3 + shunt
    ratio = gain / ((1 + 1j * f / 1e3) * (1 + 1j * f / 200e3)) * shunt / load * load / (1e3 + load)
    return loop.phase_margin(f, ratio)


LOOP = ["loop", "--kick-dm", "0.5e-6", "--kick-cm", "2.5e-6", "--span", "0.5e-6", "--kick-load", "2e-10"]


def loop_case(folder, load=2e-10, growth_dm=-4.0, growth_cm=-4.0):
    for name in ("loop_dm.txt", "loop_cm.txt"):
        shutil.copy(CASES / "toy_balanced" / name, folder)
    write(folder / "op.txt", {"cm": [2.5], "v(outp)": [2.5], "v(outn)": [2.5], "load": [load]})
    if load != 2e-10:
        return

    # one record: antiphase kick at 0.5 us, in-phase kick at 2.5 us
    t = np.linspace(0, 4.5e-6, 4501)

    def ring(growth, kick):
        after = np.clip(t - kick, 0, None)
        return np.where(t >= kick, 0.02 * np.exp(growth * after / 1e-6) * np.sin(2 * np.pi * 20e6 * after), 0)

    differential = ring(growth_dm, 0.5e-6)
    common = 2.5 + ring(growth_cm, 2.5e-6)
    write(folder / "kick.txt", {"time": t, "v(outp)": common + differential / 2, "v(outn)": common - differential / 2})


def test_loop(tmp_path, monkeypatch, capsys):
    loop_case(tmp_path)
    code, figures, _, err = run(monkeypatch, capsys, tmp_path, LOOP)

    differential = toy_margin(1000, 1 / (1 / 1e3 + 1 / 2e3 + 1 / 500))
    common = toy_margin(200, 1 / (1 / 1e3 + 1 / 2e3))
    assert code == 0, err
    assert list(figures) == ["pm_diff_deg", "pm_cm_deg", "f_diff_hz", "f_cm_hz",
                             "cross_gain_dm_db", "cross_count_dm", "cross_least_dm_db",
                             "cross_gain_cm_db", "cross_count_cm", "cross_least_cm_db",
                             "cross_gain_db", "ring_dm", "ring_cm"]
    # each ring is read 1.5 us after its kick, from the last 0.5 us before the next kick or the end
    assert figures["ring_dm"] == pytest.approx(np.exp(-4.0 * 1.5), rel=0.1)
    assert figures["ring_cm"] == pytest.approx(np.exp(-4.0 * 1.5), rel=0.1)
    assert figures["pm_diff_deg"] == pytest.approx(differential.phase_deg, abs=0.5)
    assert figures["pm_cm_deg"] == pytest.approx(common.phase_deg, abs=0.5)
    assert figures["f_diff_hz"] == pytest.approx(differential.frequency_hz, rel=0.01)
    assert figures["f_cm_hz"] == pytest.approx(common.frequency_hz, rel=0.01)
    assert common.phase_deg - differential.phase_deg > 10

    # two poles never reach -180 degrees, which is said
    assert figures["cross_gain_db"] == figures["cross_gain_dm_db"] == loop.NO_CROSSING_DB
    assert figures["cross_count_dm"] == figures["cross_count_cm"] == 0
    assert err.count("never crosses -180 degrees") == 2


def test_loop_without_a_kick_away_from_the_kick_load(tmp_path, monkeypatch, capsys):
    loop_case(tmp_path, load=5e-11)
    code, figures, _, err = run(monkeypatch, capsys, tmp_path, LOOP)
    assert code == 0, err
    assert "ring_dm" not in figures and "pm_diff_deg" in figures

    # a kick where none is read means the deck and the post disagree
    shutil.copy(tmp_path / "op.txt", tmp_path / "op_away.txt")
    loop_case(tmp_path)
    shutil.copy(tmp_path / "op_away.txt", tmp_path / "op.txt")
    code, _, out, err = run(monkeypatch, capsys, tmp_path, LOOP)
    assert code == 1 and out == "" and "kick.txt" in err


@pytest.mark.parametrize("cross, worst", [(0.3e-3, "cm"), (-0.3e-3, "dm")])
def test_loop_crossing_figures(tmp_path, monkeypatch, capsys, cross, worst):
    # three poles: both modes cross -180 degrees above unity, with unequal gains
    f = np.logspace(3, 9, 241)
    shape = 1 / (1 + 1j * f / 1e5) ** 3
    toy = probes.Branches(f, G_x=[1e-5], plate=[np.full(f.shape, 1e-5, complex)], own=[1e-3 * shape],
                          cross=[cross * shape], G_out=1e-6)
    for mode in ("dm", "cm"):
        v_p, v_n, i_p, i_n = toy.modal_runs(mode, [0])
        names = dict(zip(post.LOOP_NAMES, [v_p[0, 0], v_n[0, 0], i_p[0, 0], i_n[0, 0],
                                      v_p[1, 0], v_n[1, 0], i_p[1, 0], i_n[1, 0]]))
        write(tmp_path / f"loop_{mode}.txt", {"frequency": f, **names}, digits=12)
    write(tmp_path / "op.txt", {"cm": [2.5], "v(outp)": [2.5], "v(outn)": [2.5], "load": [0.0]})
    code, figures, _, err = run(monkeypatch, capsys, tmp_path, LOOP)
    assert code == 0, err

    for mode in ("dm", "cm"):
        crossing = loop.conditional_gain(f, toy.expected(mode, [0]))
        assert crossing.below == 1 and crossing.gain_db > 10
        assert figures[f"cross_gain_{mode}_db"] == pytest.approx(crossing.gain_db, abs=1e-3)
        assert figures[f"cross_least_{mode}_db"] == pytest.approx(crossing.least_db, abs=1e-3)
    assert figures["cross_gain_db"] == figures[f"cross_gain_{worst}_db"]
    assert figures["cross_gain_dm_db"] != figures["cross_gain_cm_db"]


@pytest.mark.parametrize("growth_dm, growth_cm, mode", [(-4.0, 0.3, "cm"), (0.3, -4.0, "dm")])
def test_loop_that_does_not_settle_fails(tmp_path, monkeypatch, capsys, growth_dm, growth_cm, mode):
    loop_case(tmp_path, growth_dm=growth_dm, growth_cm=growth_cm)
    code, _, out, err = run(monkeypatch, capsys, tmp_path, LOOP)
    assert code == 1 and out == "" and f"the {mode} loop does not settle" in err


def test_loop_failures(tmp_path, monkeypatch, capsys):
    loop_case(tmp_path)

    code, _, out, err = run(monkeypatch, capsys, tmp_path, LOOP, vdd="4.5")
    assert code == 1 and out == "" and "2.5000 V" in err

    lines = (tmp_path / "loop_cm.txt").read_text().splitlines()
    (tmp_path / "loop_cm.txt").write_text("\n".join(lines[:5] + [lines[5][:-20]] + lines[6:]) + "\n")
    code, _, out, err = run(monkeypatch, capsys, tmp_path, LOOP)
    assert code == 1 and out == "" and "loop_cm.txt" in err

    (tmp_path / "loop_cm.txt").unlink()
    code, _, out, err = run(monkeypatch, capsys, tmp_path, LOOP)
    assert code == 1 and out == "" and "not found" in err

    loop_case(tmp_path)
    (tmp_path / "kick.txt").unlink()
    code, _, out, err = run(monkeypatch, capsys, tmp_path, LOOP)
    assert code == 1 and out == "" and "kick.txt" in err

    # the load the deck ran at must be in its operating point
    loop_case(tmp_path)
    write(tmp_path / "op.txt", {"cm": [2.5], "v(outp)": [2.5], "v(outn)": [2.5]})
    code, _, out, err = run(monkeypatch, capsys, tmp_path, LOOP)
    assert code == 1 and out == "" and "load" in err

    # kicks too close together
    loop_case(tmp_path)
    code, _, out, err = run(monkeypatch, capsys, tmp_path, [*LOOP[:4], "1.0e-6", *LOOP[5:]])
    assert code == 1 and out == "" and "no room" in err


# inputs that cannot be measured

def with_field(line, index, text):
    fields = line.split()
    fields[index] = text
    return " ".join(fields)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:1], "rows"),
    (lambda lines: lines[:50] + [with_field(lines[50], 1, "nan")] + lines[51:], "not finite"),
    (lambda lines: lines[:50] + [with_field(lines[50], 3, "-inf")] + lines[51:], "not finite"),
    (lambda lines: lines[:50] + ["0.0 2.5"] + lines[51:], "columns"),
    (lambda lines: [lines[0].replace("v(outn)", "v(outm)")] + lines[1:], "v(outn)"),
    (lambda lines: lines[:50] + [lines[50].replace("e", "?", 1)] + lines[51:], "unparsable"),
])
def test_damaged_file(tmp_path, monkeypatch, capsys, damage, message):
    path = iq_file(tmp_path)
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    argv = ["iq", "--nominal-h", "1e-3", "--nominal-l", "2e-3", "--window", "5e-6"]
    code, _, out, err = run(monkeypatch, capsys, tmp_path, argv, range_h="1")
    assert code == 1 and out == "" and message in err


def test_environment_is_required(tmp_path, monkeypatch, capsys):
    thd_file(tmp_path)
    argv = ["thd", "--f0", "1e3", "--periods", "4"]
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(argv) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err

    code, _, _, err = run(monkeypatch, capsys, tmp_path / "absent", argv)
    assert code == 1 and "not a folder" in err

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert post.main(argv) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_missing_option_fails(tmp_path, monkeypatch, capsys):
    thd_file(tmp_path)
    monkeypatch.delenv("SIGNOFF_PERIODS", raising=False)
    code, _, out, err = run(monkeypatch, capsys, tmp_path, ["thd", "--f0", "1e3"])
    assert code == 1 and out == "" and "SIGNOFF_PERIODS is not set" in err

    with pytest.raises(SystemExit) as exit_info:
        post.main(["thd", "--f0", "1e3", "--periods"])
    assert exit_info.value.code != 0


# swept tone benches take f0 and periods from signoff's environment

def test_tone_from_the_environment(tmp_path, monkeypatch, capsys):
    thd_file(tmp_path)
    _, given, _, _ = run(monkeypatch, capsys, tmp_path, ["thd", "--f0", "1e3", "--periods", "4"])

    monkeypatch.setenv("SIGNOFF_F0", "1000.0")
    monkeypatch.setenv("SIGNOFF_PERIODS", "4.0")
    code, swept, _, err = run(monkeypatch, capsys, tmp_path, ["thd"])
    assert code == 0, err
    assert swept == given
    assert swept["thd_dbc"] == pytest.approx(20 * np.log10(np.hypot(0.01, 0.003)), abs=0.1)


def test_options_win_over_the_environment(tmp_path, monkeypatch, capsys):
    thd_file(tmp_path)
    monkeypatch.setenv("SIGNOFF_F0", "2000")
    monkeypatch.setenv("SIGNOFF_PERIODS", "9")
    code, figures, _, err = run(monkeypatch, capsys, tmp_path, ["thd", "--f0", "1e3", "--periods", "4"])
    assert code == 0, err
    assert figures["vout_vpp"] == pytest.approx(2.0, rel=2e-3)


@pytest.mark.parametrize("f0, periods, message", [
    (None, "4", "SIGNOFF_F0 is not set"),
    ("1e3", None, "SIGNOFF_PERIODS is not set"),
    ("1e3", "4.5", "SIGNOFF_PERIODS must be a whole number"),
    ("1e3", "0", "SIGNOFF_PERIODS must be positive"),
    ("1e3", "four", "SIGNOFF_PERIODS is not a number"),
    ("-1e3", "4", "SIGNOFF_F0 must be positive"),
])
def test_bad_tone_in_the_environment(tmp_path, monkeypatch, capsys, f0, periods, message):
    thd_file(tmp_path)
    for name, value in (("SIGNOFF_F0", f0), ("SIGNOFF_PERIODS", periods)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    code, _, out, err = run(monkeypatch, capsys, tmp_path, ["thd"])
    assert code == 1 and out == "" and message in err


def test_module_runs_from_another_folder(tmp_path):
    t = averaged_time()
    write(tmp_path / "power.txt", {
        "time": t, "v(outp)": 2.5 + 0 * t, "v(outn)": 2.5 + 0 * t,
        "i(vdd)": -1e-3 + 0 * t, "i(vddo)": -3e-3 + 0 * t})
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="5", PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "lednam.post", "power", "--window", "5e-6"]

    result = subprocess.run(command, cwd=elsewhere, env=environment, capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout == "power_mw = 20\n" and result.stderr == ""

    environment["SIGNOFF_VDD"] = "6"
    result = subprocess.run(command, cwd=elsewhere, env=environment, capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and "2.5000 V" in result.stderr


def test_startup_record_that_begins_just_after_zero(tmp_path, monkeypatch, capsys):
    # ngspice with uic writes its first point a fraction of a step past zero
    t = np.concatenate([[2e-10], np.arange(1, 301) * 0.2 * US])
    differential = 0.4 * np.exp(-t / (2 * US))
    write(tmp_path / "late.txt", {"time": t, "v(outp)": 2.5 + differential / 2, "v(outn)": 2.5 - differential / 2})
    argv = ["startup", "--tol", "2e-3", "--final-window", "10e-6", "--case", "late.txt:0"]
    code, figures, _, err = run(monkeypatch, capsys, tmp_path, argv)
    assert code == 0, err
    assert figures == {"settle_us": pytest.approx(2 * np.log(200), abs=0.02)}

    argv[-1] = "late.txt:-1e-6"
    code, _, out, err = run(monkeypatch, capsys, tmp_path, argv)
    assert code == 1 and out == "" and "not in the record" in err
