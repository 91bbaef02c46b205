import numpy as np
import pytest

from lednam import loop, post
from wrdata import write

import probes

F = np.logspace(3, 9, 121)
S = 2j * np.pi * F
SHAPE = 1 / (1 + 1j * F / 3e6) ** 3


def toys(c1_scale=1.0):
    # one toy a loop, each with its own numbers, so a swapped record shows
    return {
        "c1": probes.Branches(F, G_x=[2e-6], plate=[S * 2e-12], own=[c1_scale * 2e-3 * SHAPE],
                              cross=[c1_scale * 0.5e-3 * SHAPE], G_out=1e-4),
        "c2": probes.Branches(F, G_x=[3e-6], plate=[S * 4e-12], own=[3e-3 * SHAPE], cross=[-0.4e-3 * SHAPE], G_out=1e-4),
        "c3": probes.Branches(F, G_x=[2e-6, 4e-6], plate=[S * 2e-12, S * 3e-12], own=[2e-3 * SHAPE, 1e-3 * SHAPE],
                              cross=[0.5e-3 * SHAPE, 0.2e-3 * SHAPE], G_out=1e-4),
    }


def miller_case(folder, vdd=3.0, c1_scale=1.0):
    write(folder / "op.txt", {"vdd": [vdd], "v(outp)": [vdd / 2], "v(outn)": [vdd / 2]})
    for name, toy in toys(c1_scale).items():
        names = post.MILLER_LOOPS[name]
        for mode in ("dm", "cm"):
            v_p, v_n, i_p, i_n = toy.modal_runs(mode, list(range(len(names))))
            runs = [(kind, probe) for kind in "vi" for probe in names]
            for run, (kind, probe) in enumerate(runs):
                columns = {"frequency": F}
                for k, other in enumerate(names):
                    node = post.MILLER_NODES[other]
                    columns[f"v({node}p)"] = v_p[run, k]
                    columns[f"v({node}n)"] = v_n[run, k]
                for k, other in enumerate(names):
                    columns[f"i(v{other}p)"] = i_p[run, k]
                    columns[f"i(v{other}n)"] = i_n[run, k]
                write(folder / f"{mode}_{kind}_{probe}.txt", columns, digits=12)


def run(monkeypatch, capsys, folder, vdd="3.0"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    code = post.main(["miller"])
    out, err = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    return code, figures, out, err


@pytest.mark.parametrize("c1_scale, worst_loop", [(1.0, "c3"), (3.0, "c1")])
def test_miller(tmp_path, monkeypatch, capsys, c1_scale, worst_loop):
    miller_case(tmp_path, c1_scale=c1_scale)
    code, figures, _, err = run(monkeypatch, capsys, tmp_path)
    assert code == 0, err

    worst = []
    for name, toy in toys(c1_scale).items():
        for mode in ("dm", "cm"):
            ratio = toy.expected(mode, list(range(len(post.MILLER_LOOPS[name]))))
            margin = loop.phase_margin(F, ratio, ac_coupled=True)
            crossing = loop.conditional_gain(F, ratio, ac_coupled=True)
            assert figures[f"pm_{name}_{mode}_deg"] == pytest.approx(margin.phase_deg, abs=1e-3)
            assert figures[f"f_{name}_{mode}_hz"] == pytest.approx(margin.frequency_hz, rel=1e-4)
            assert figures[f"cross_gain_{name}_{mode}_db"] == pytest.approx(crossing.gain_db, abs=1e-3)
            assert figures[f"cross_count_{name}_{mode}"] == crossing.below
            worst.append(crossing.gain_db)
    assert figures["cross_gain_db"] == pytest.approx(max(worst), abs=1e-3)

    # the loops differ, and the worst is read from either end
    assert len({round(figures[f"pm_{name}_dm_deg"], 1) for name in ("c1", "c2", "c3")}) == 3
    assert max(figures[f"cross_gain_{worst_loop}_{mode}_db"] for mode in ("dm", "cm")) == figures["cross_gain_db"]


def test_miller_c3_opens_both_probes(tmp_path, monkeypatch, capsys):
    miller_case(tmp_path)
    toy = toys()["c3"]
    both = loop.phase_margin(F, toy.expected("dm", [0, 1]), ac_coupled=True).phase_deg
    first = loop.phase_margin(F, toy.expected("dm", [0]), ac_coupled=True).phase_deg
    code, figures, _, err = run(monkeypatch, capsys, tmp_path)
    assert code == 0, err
    assert abs(both - first) > 5
    assert figures["pm_c3_dm_deg"] == pytest.approx(both, abs=1e-3)


def test_miller_failures(tmp_path, monkeypatch, capsys):
    miller_case(tmp_path)
    code, _, out, err = run(monkeypatch, capsys, tmp_path, vdd="3.3")
    assert code == 1 and out == "" and "1.6500 V" in err

    (tmp_path / "cm_i_c3x.txt").unlink()
    code, _, out, err = run(monkeypatch, capsys, tmp_path)
    assert code == 1 and out == "" and "cm_i_c3x.txt" in err

    # a run on another frequency grid
    miller_case(tmp_path)
    lines = (tmp_path / "dm_i_c2.txt").read_text().splitlines()
    fields = lines[3].split()
    fields[0] = f"{float(fields[0]) * 1.01:.12e}"
    (tmp_path / "dm_i_c2.txt").write_text("\n".join(lines[:3] + [" ".join(fields)] + lines[4:]) + "\n")
    code, _, out, err = run(monkeypatch, capsys, tmp_path)
    assert code == 1 and out == "" and "dm_i_c2.txt" in err and "frequencies" in err

    # a real column where the run is complex
    miller_case(tmp_path)
    write(tmp_path / "dm_v_c1.txt", {"frequency": F, "v(o1p)": F * 0 + 1, "v(o1n)": F * 0 + 1,
                                     "i(vc1p)": F * 0 + 1, "i(vc1n)": F * 0 + 1})
    code, _, out, err = run(monkeypatch, capsys, tmp_path)
    assert code == 1 and out == "" and "dm_v_c1.txt" in err and "not complex" in err
