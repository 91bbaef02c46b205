import numpy as np
import pytest

from lednam import poles, ratfit
from lednam.ratfit import FitError
from lednam.wave import DataError

import wrdata

TWO_PI = 2 * np.pi
# the bench's sweep, 40 points a decade from 1 kHz to 1 GHz
SWEEP = np.logspace(3, 9, 241)
BETA = 0.5


def real(f_hz):
    return -TWO_PI * f_hz


def pair(f_hz, damping):
    w = TWO_PI * f_hz
    return complex(-damping * w, w * np.sqrt(1 - damping ** 2))


def response(f, pole_list, zero_list=(), gain=1.0):
    """gain times prod(1 - s/z) / prod(1 - s/p), a pair given by one pole and taken with its conjugate."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    value = np.full(s.shape, gain, dtype=complex)
    for roots, power in ((pole_list, -1), (zero_list, 1)):
        for root in roots:
            both = [root] if root.imag == 0 else [root, np.conj(root)]
            for one in both:
                value *= (1 - s / one) ** power
    return value


def loop_with(pole_list, zero_list=(), ft=3e6, dominant=10.0):
    """A return ratio with its dominant pole below the sweep and |T / BETA| near 1 at ft."""
    return lambda f: response(f, [real(dominant), *pole_list], zero_list, gain=BETA * ft / dominant)


def exact_unity(T):
    f = np.logspace(5, 8, 30001)
    return poles.unity_frequency(f, T(f) / BETA)


# a doublet at 4 MHz (zero 5 % above), a pair at 9 MHz, real poles at 25,
# 60 and 150 MHz, and one at 250 MHz above the ranking limit
KNOWN = loop_with([real(4e6), pair(9e6, 0.5), real(25e6), real(60e6), real(150e6), real(250e6)],
                  [complex(real(4.2e6), 0)])


def figure_of(T, **options):
    fit, _ = ratfit.fit_by_error(SWEEP, T(SWEEP), **options)
    return fit, ratfit.pole_figure(fit, poles.unity_frequency(SWEEP, T(SWEEP) / BETA), SWEEP[0])


def test_known_response_with_a_doublet_and_a_pair():
    fit, figure = figure_of(KNOWN)
    unity = exact_unity(KNOWN)
    assert 2.8e6 < unity < 3.2e6
    assert figure.unity_hz == pytest.approx(unity, rel=1e-3)

    # the doublet is set apart, else 4 MHz / fT would be the least ratio
    assert [pole.hz for pole in figure.doublets] == pytest.approx([4e6], rel=1e-4)
    assert abs(figure.doublets[0].zero) / TWO_PI == pytest.approx(4.2e6, rel=1e-4)

    # the pair gives 1; 250 MHz is past the limit
    assert [pole.hz for pole in figure.counted] == pytest.approx([9e6, 25e6, 60e6, 150e6], rel=1e-4)
    assert figure.counted[0].damping == pytest.approx(0.5, rel=1e-4)
    assert [pole.damping for pole in figure.counted[1:]] == pytest.approx([1, 1, 1], rel=1e-6)
    assert figure.ratio_min == 1.0
    assert fit.error <= ratfit.ERROR_BOUND
    assert not figure.minor


def test_too_low_an_order_fails_its_bound():
    data = KNOWN(SWEEP)
    assert ratfit.vector_fit(SWEEP, data, 4).error > ratfit.ERROR_BOUND
    with pytest.raises(FitError, match="within"):
        ratfit.fit_by_error(SWEEP, data, max_order=4)


def test_order_is_the_least_within_the_bound():
    fit, tried = ratfit.fit_by_error(SWEEP, KNOWN(SWEEP))
    assert tried[-1] == (fit.order, fit.error)
    assert all(error > ratfit.ERROR_BOUND for _, error in tried[:-1])
    # six real poles and a pair: the whole response
    assert fit.order == 8


def test_extra_order_adds_no_ranked_pole():
    data = KNOWN(SWEEP)
    unity = poles.unity_frequency(SWEEP, data / BETA)
    exact = ratfit.pole_figure(ratfit.vector_fit(SWEEP, data, 8), unity, SWEEP[0])
    for order in (10, 12):
        fit = ratfit.vector_fit(SWEEP, data, order)
        figure = ratfit.pole_figure(fit, unity, SWEEP[0])
        assert figure.ratio_min == pytest.approx(exact.ratio_min, rel=1e-3)
        assert [pole.hz for pole in figure.counted] == pytest.approx([pole.hz for pole in exact.counted], rel=1e-3)
        spare = [pole for pole in figure.every if pole.kind in ("minor", "doublet", "unresolved")]
        assert len(spare) >= 1 + (order - 8) // 2


@pytest.mark.parametrize("first, second, has_pair", [
    (pair(9e6, 0.4), real(30e6), True),
    (real(9e6), pair(30e6, 0.4), True),
    (real(30e6), real(9e6), False),
    (real(9e6), real(30e6), False),
    (pair(30e6, 0.7), pair(9e6, 0.4), True),
])
def test_unequal_poles_in_both_orders(first, second, has_pair):
    T = loop_with([first, second], ft=1e6)
    fit, figure = figure_of(T)
    assert [pole.hz for pole in figure.counted] == pytest.approx([9e6, 30e6], rel=1e-4)
    expected = 1.0 if has_pair else min(9e6 / exact_unity(T), 30 / 9)
    assert figure.ratio_min == pytest.approx(expected, rel=1e-3)
    assert poles.spacing([1, 30e6, 9e6], 1e6) == poles.spacing([1, 9e6, 30e6], 1e6) == pytest.approx(30 / 9)


def test_real_poles_give_their_least_ratio():
    T = loop_with([real(4e6), real(9e6), real(25e6), real(60e6), real(150e6), real(250e6)],
                  [complex(real(4.2e6), 0)])
    fit, figure = figure_of(T)
    assert [pole.hz for pole in figure.counted] == pytest.approx([9e6, 25e6, 60e6, 150e6], rel=1e-4)
    assert figure.ratio_min == pytest.approx(min(9e6 / exact_unity(T), 25 / 9, 60 / 25, 150 / 60), rel=1e-3)
    assert figure.ratio_min == pytest.approx(2.4, rel=1e-3)


def test_a_pair_is_a_pair():
    fit, figure = figure_of(loop_with([pair(5e6, 0.3)], ft=2e6))
    (only,) = figure.counted
    assert only.value.imag > 0 and only.damping == pytest.approx(0.3, rel=1e-4)
    assert figure.ratio_min == 1.0


def test_a_right_half_plane_zero_is_no_doublet():
    T = loop_with([real(20e6), real(80e6)], [complex(-real(21e6), 0)], ft=2e6)
    fit, figure = figure_of(T)
    assert not figure.doublets
    assert [pole.hz for pole in figure.counted] == pytest.approx([20e6, 80e6], rel=1e-4)
    assert abs(fit.zeros()[0]) / TWO_PI == pytest.approx(21e6, rel=1e-4)
    assert fit.zeros()[0].real > 0


def test_no_pole_to_rank():
    with pytest.raises(FitError, match="non-dominant"):
        figure_of(loop_with([], ft=2e6))


def test_response_must_be_a_sweep():
    with pytest.raises(DataError, match="increasing"):
        ratfit.vector_fit(SWEEP[::-1], KNOWN(SWEEP), 4)
    with pytest.raises(DataError, match="non-finite"):
        ratfit.vector_fit(SWEEP, np.where(SWEEP > 1e6, np.nan, KNOWN(SWEEP)), 4)
    with pytest.raises(DataError, match="matching"):
        ratfit.vector_fit(SWEEP[:5], KNOWN(SWEEP[:5]), 2)


# the bench's records

OP = {"v(outp)": 1.644, "v(outn)": 1.646, "v(xdut.sum_p)": 1.272, "v(xdut.sum_n)": 1.273,
      "v(inp_s)": 0.9, "v(inn_s)": 0.9}


def write_op(folder, **changes):
    values = {**OP, **changes}
    return wrdata.write(folder / ratfit.OP_FILE, {"vdd": np.array([3.3]), **{k: np.array([v]) for k, v in values.items()}})


def write_loop(folder, T, f=SWEEP):
    # a probe record that gives T: q = T / (1 + T) on the voltage run, the rest zero
    q = T / (1 + T)
    zero = np.zeros(len(f), dtype=complex)
    columns = {"frequency": f, "v1p": q, "v1n": -q, "i1p": zero, "i1n": zero,
               "v2p": zero, "v2n": zero, "i2p": zero, "i2n": zero}
    return wrdata.write(folder / ratfit.LOOP_FILE, columns, digits=12)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    return tmp_path


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_bench_prints_the_figures(bench, capsys):
    write_op(bench)
    beta = np.mean([(1.272 - 0.9) / (1.644 - 0.9), (1.273 - 0.9) / (1.646 - 0.9)])
    write_loop(bench, KNOWN(SWEEP) * beta / BETA)
    assert ratfit.main([]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["beta"] == pytest.approx(beta)
    assert printed["ft_mhz"] == pytest.approx(exact_unity(KNOWN) / 1e6, rel=1e-3)
    assert printed["ratio_min"] == 1.0
    assert printed["ratio_min_order_up"] == 1.0
    assert [printed[f"p{k}_mhz"] for k in range(2, 6)] == pytest.approx([9, 25, 60, 150], rel=1e-4)
    assert printed["p2_damping"] == pytest.approx(0.5, rel=1e-4)
    assert printed["doublet1_pole_mhz"] == pytest.approx(4, rel=1e-4)
    assert printed["doublet1_zero_mhz"] == pytest.approx(4.2, rel=1e-4)
    assert printed["fit_order"] == 8 and printed["fit_err_pct"] <= printed["fit_bound_pct"] == 1e-4
    assert "p1_hz" not in printed and "p6_mhz" not in printed
    assert "doublet" in (bench / ratfit.REPORT_FILE).read_text()


def test_missing_files_fail(bench, capsys):
    assert ratfit.main([]) == 1
    assert "op.txt: file not found" in capsys.readouterr().err
    write_op(bench)
    assert ratfit.main([]) == 1
    assert "loop_dm.txt: file not found" in capsys.readouterr().err


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("e-0", "x-0", 1), "unparsable"),
    (lambda text: "\n".join(text.splitlines()[:4]), "rows"),
    (lambda text: text.replace("v2p", "v9p"), "missing column"),
    (lambda text: "\n".join(line.rsplit(" ", 1)[0] for line in text.splitlines()), "not complex|columns"),
    (lambda text: "", "empty"),
])
def test_garbled_loop_file_fails(bench, capsys, garble, message):
    write_op(bench)
    path = write_loop(bench, KNOWN(SWEEP))
    path.write_text(garble(path.read_text()))
    assert ratfit.main([]) == 1
    assert capsys.readouterr().err.startswith("lednam.ratfit: ")


def test_common_mode_off_fails(bench, capsys):
    write_op(bench, **{"v(outp)": 1.70, "v(outn)": 1.71})
    write_loop(bench, KNOWN(SWEEP))
    assert ratfit.main([]) == 1
    assert "common mode" in capsys.readouterr().err


def test_garbled_operating_point_fails(bench, capsys):
    write_op(bench, **{"v(xdut.sum_p)": 1.7})
    write_loop(bench, KNOWN(SWEEP))
    assert ratfit.main([]) == 1
    assert "feedback factor" in capsys.readouterr().err


def test_response_without_a_unity_crossing_fails(bench, capsys):
    write_op(bench)
    write_loop(bench, KNOWN(SWEEP) / 1e4)
    assert ratfit.main([]) == 1
    assert "below 1" in capsys.readouterr().err
