import pytest

from lednam import corebench, post
from lednam.wave import DataError

from test_post import averaged_time, run, uneven, F0
from wrdata import write

CORE = """* core
.subckt lednam_core inp outp vss
Xa inp outp vss lednam_input_stage
.ends lednam_core
"""
WRAPPER = """* top
.subckt lednam inp outp vss
Xcore inp outp vss lednam_core
.ends lednam
"""
DECK = """Bench title
.include ../circuit/lednam.spice
.include fixture.spice
Vdd vdd 0 {vdd}
Xdut inp outp 0 lednam
.control
save v(outp)
tran 1n 1u
wrdata thd.txt v(outp)
.endc
.end
"""


def test_core_and_wrapper_are_renamed():
    text = corebench.schematic_core(CORE, WRAPPER)
    assert ".subckt lednam_core_schematic inp outp vss" in text
    assert ".ends lednam_core_schematic" in text
    assert ".subckt lednam_schematic inp outp vss" in text
    assert "Xcore inp outp vss lednam_core_schematic" in text
    assert "lednam_input_stage" in text and "lednam_core\n" not in text


def test_core_must_be_there():
    with pytest.raises(DataError, match="not found"):
        corebench.schematic_core("* nothing\n", WRAPPER)


def test_deck_takes_the_schematic_core(tmp_path):
    deck = corebench.schematic_deck(DECK, ['.include "h.spice"'], tmp_path / "core.spice", tmp_path / "f.spice",
                                    extra=("@m.x[id]",))
    lines = deck.splitlines()
    assert lines[0] == "Bench title, schematic core" and lines[1] == '.include "h.spice"'
    assert f'.include "{tmp_path / "core.spice"}"' in lines
    assert f'.include "{tmp_path / "f.spice"}"' in lines
    assert "Xdut inp outp 0 lednam_schematic" in lines
    assert "save v(outp) @m.x[id]" in lines and "wrdata thd.txt v(outp) @m.x[id]" in lines
    assert not any("../circuit" in line for line in lines)


@pytest.mark.parametrize("drop, message", [
    ("Xdut inp outp 0 lednam\n", "no dut"),
    (".include ../circuit/lednam.spice\n", "no core"),
    ("wrdata thd.txt v(outp)\n", "no wrdata"),
])
def test_deck_missing_lines_fail(tmp_path, drop, message):
    with pytest.raises(DataError, match=message):
        corebench.schematic_deck(DECK.replace(drop, ""), [], tmp_path / "c", tmp_path / "f", extra=("@m.x[id]",))


def test_deck_with_another_device_fails(tmp_path):
    with pytest.raises(DataError, match="not lednam"):
        corebench.schematic_deck(DECK.replace("0 lednam\n", "0 other\n"), [], tmp_path / "c", tmp_path / "f")


# floor figure

MP = ("@m.p1[id]", "@m.p2[id]")
MN = ("@m.n1[id]", "@m.n2[id]")


def floor_file(folder, mp_least, mn_least):
    import numpy as np
    t = uneven(5 / F0, 1 / (200 * F0))
    phase = 2 * np.pi * F0 * t
    output = np.cos(phase)
    # class AB: each device dips to its floor once a period
    mp = 5e-3 + 4.5e-3 * np.cos(phase)
    mn = 5e-3 - 4.5e-3 * np.cos(phase)
    columns = {"time": t, "v(outp)": 2.5 + output / 2, "v(outn)": 2.5 - output / 2,
               MP[0]: mp + mp_least - 0.5e-3, MP[1]: mp + 1e-3,
               MN[0]: mn + 2e-3, MN[1]: mn + mn_least - 0.5e-3}
    # an early dip before the analysed periods must not count
    early = t < 0.9 / F0
    columns[MP[1]] = np.where(early, 1e-6, columns[MP[1]])
    return write(folder / "thd.txt", columns)


class Args:
    f0 = F0
    periods = 4
    mp = MP
    mn = MN


@pytest.mark.parametrize("mp_least, mn_least, least", [(0.3e-3, 0.7e-3, 0.3), (0.9e-3, 0.4e-3, 0.4)])
def test_floor_takes_the_least_device(tmp_path, mp_least, mn_least, least):
    floor_file(tmp_path, mp_least, mn_least)
    figures = dict(post.floor(Args, post.Bench(tmp_path, 5.0)))
    assert figures["floor_ma"] == pytest.approx(least, abs=2e-3)
    assert figures["floor_mp_ma"] == pytest.approx(1e3 * mp_least, abs=2e-3)
    assert figures["floor_mn_ma"] == pytest.approx(1e3 * mn_least, abs=2e-3)


def test_floor_needs_its_columns(tmp_path):
    floor_file(tmp_path, 0.3e-3, 0.7e-3)

    class Other(Args):
        mn = ("@m.n1[id]", "@m.missing[id]")

    with pytest.raises(DataError, match="missing"):
        post.floor(Other, post.Bench(tmp_path, 5.0))


def test_command_fails_without_the_environment(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert corebench.main(["floor", "--f0", "1e5", "--periods", "4"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
