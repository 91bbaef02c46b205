import numpy as np
import pytest

from lednam import model, modelbench
from lednam.wave import DataError


def test_spline_follows_a_smooth_curve_and_is_flat_outside():
    x = np.linspace(-1, 1, 400)
    y = np.tanh(2 * x)
    spline = model.fit_spline(x, y, -1, 1)
    assert np.max(np.abs(spline(x) - y)) < 2e-3
    assert spline.derivative(0.0) == pytest.approx(2.0, rel=0.01)
    assert spline(3.0) == pytest.approx(spline(1.0))
    assert spline(-3.0) == pytest.approx(spline(-1.0))


def test_spline_keeps_the_sign_of_a_falling_curve():
    x = np.linspace(0, 2, 300)
    spline = model.fit_spline(x, -3 * x, 0, 2)
    assert spline.derivative(1.0) == pytest.approx(-3.0, rel=1e-3)


def test_spline_parameters_match_the_verilog_a_names():
    spline = model.fit_spline(np.linspace(0, 1, 100), np.linspace(0, 1, 100), 0, 1)
    names = spline.parameters("t1")
    assert set(names) == {"t1_lo", "t1_hi", *(f"t1_{k}" for k in range(16))}


@pytest.mark.parametrize("x, y", [
    (np.linspace(0, 1, 100), np.linspace(0, 1, 99)),
    (np.linspace(0, 1, 30), np.linspace(0, 1, 30)),
    (np.linspace(0, 1, 100), np.r_[np.nan, np.ones(99)]),
])
def test_spline_refuses_bad_curves(x, y):
    with pytest.raises(DataError):
        model.fit_spline(x, y, 0, 1)


def _square_law(s, drain, threshold, sign):
    overdrive = np.maximum(sign * (s - threshold), 0) + 0.05
    return 1e-3 * overdrive**2 * (1 + 0.1 * (drain - 1.5))


def test_device_fit_reads_both_devices_of_a_push_pull_pair():
    s = np.tile(np.linspace(1, 5, 400), 3)
    drain = np.repeat([1.0, 1.5, 2.0], 400)
    pull_up = _square_law(s, drain, 3.5, -1)
    pull_down = _square_law(s, drain, 2.5, 1)
    up = model.fit_device(s, drain, pull_up, 1, 5, 1.5, 1e-6)
    down = model.fit_device(s, drain, pull_down, 1, 5, 1.5, 1e-6)
    for device, truth, point in ((up, pull_up, 1.5), (down, pull_down, 4.5)):
        near = np.argmin(np.abs(s[400:800] - point)) + 400
        assert device.current(s[near], drain[near]) == pytest.approx(truth[near], rel=0.02)
    # the pull-up falls with s and the pull-down rises
    assert up.current(2.0, 1.5) > up.current(3.0, 1.5)
    assert down.current(4.0, 1.5) > down.current(3.0, 1.5)
    # a higher drain raises the current by the 10 % a volt of the curve
    assert down.current(4.5, 2.0) / down.current(4.5, 1.0) == pytest.approx(1.05 / 0.95, rel=0.01)


def test_device_fit_refuses_a_current_read_the_wrong_way_round():
    s = np.tile(np.linspace(1, 5, 200), 3)
    drain = np.repeat([1.0, 1.5, 2.0], 200)
    with pytest.raises(DataError):
        model.fit_device(s, drain, -_square_law(s, drain, 2.5, 1), 1, 5, 1.5, 1e-6)


def test_device_fit_needs_three_drain_voltages():
    s = np.tile(np.linspace(1, 5, 200), 2)
    drain = np.repeat([1.0, 2.0], 200)
    with pytest.raises(DataError):
        model.fit_device(s, drain, _square_law(s, drain, 2.5, 1), 1, 5, 1.5, 1e-6)


def test_charge_integrates_the_capacitance():
    s = np.linspace(0, 2, 201)
    charge = model.charge(s, 1e-12 * (1 + s))
    assert charge[-1] == pytest.approx(1e-12 * (2 + 2), rel=1e-6)
    assert charge[0] == 0


@pytest.mark.parametrize("s, c", [
    (np.array([0.0, 1.0, 0.5]), np.ones(3)),
    (np.linspace(0, 1, 3), np.array([1.0, -1.0, 1.0])),
    (np.linspace(0, 1, 3), np.ones(2)),
])
def test_charge_refuses_bad_samples(s, c):
    with pytest.raises(DataError):
        model.charge(s, c)


def test_slope_at_reads_a_line_and_its_sign():
    x = np.linspace(0, 1, 101)
    assert model.slope_at(x, 5 - 2 * x, 0.5, 0.05) == pytest.approx(-2)
    with pytest.raises(DataError):
        model.slope_at(x, x, 3.0, 0.05)


def test_model_card_lists_every_value_and_refuses_nan():
    card = model.model_card("fit", {"b": 2.0, "a": 1e-12})
    assert card.splitlines() == [".model fit lednam_amp", "+ a=1e-12", "+ b=2"]
    with pytest.raises(DataError):
        model.model_card("fit", {"a": float("nan")})


def test_echoed_reads_the_deck_lines_and_refuses_garbage():
    log = "noise\ncharge 1.0 2e-12\ncharge 1.5 3E-12\n"
    assert modelbench.echoed(log, "charge").tolist() == [[1.0, 2e-12], [1.5, 3e-12]]
    with pytest.raises(DataError):
        modelbench.echoed(log, "coupling")
    with pytest.raises(DataError):
        modelbench.echoed("charge 1.0 nan-ish\n", "charge")


def test_ramps_hold_each_source_outside_its_window():
    windows = [modelbench.Window("a", 0.0, 1.0, {}), modelbench.Window("b", 2.0, 3.0, {"a": 0.25})]
    pwl, stop = modelbench.ramp_sources(windows, {"a": 0.5, "b": 2.5})
    span = 2 * modelbench.SETTLE + modelbench.RAMP
    assert stop == pytest.approx(2 * span)
    a = np.array(pwl["a"].split(), dtype=float).reshape(-1, 2)
    b = np.array(pwl["b"].split(), dtype=float).reshape(-1, 2)
    t = np.linspace(0, stop, 2001)
    level_a = np.interp(t, a[:, 0], a[:, 1])
    level_b = np.interp(t, b[:, 0], b[:, 1])
    first = modelbench.ramp_window(t, 0)
    second = modelbench.ramp_window(t, 1)
    assert level_a[first][0] < level_a[first][-1]
    assert np.ptp(level_b[first]) == 0
    assert np.allclose(level_a[second], 0.25)
    assert level_b[second][0] < level_b[second][-1]
    assert not np.any(first & second)


def test_bench_body_renames_the_device_and_loads_the_model():
    text = "title\n.include ../circuit/lednam.spice\nXdut a b lednam\n.control\noptran 0 0 0 100n 100u 0\nrun\n.endc\n"
    body = modelbench.bench_body(text, "lednam_model")
    assert body == ["Xdut a b lednam_model", ".control", "pre_osdi lednam.osdi", "run", ".endc"]
    assert "optran 0 0 0 100n 100u 0" in modelbench.bench_body(text, "lednam", osdi=False)
    assert "pre_osdi lednam.osdi" not in modelbench.bench_body(text, "lednam", osdi=False)
    with pytest.raises(DataError):
        modelbench.bench_body("title\nXdut a b other\n", "lednam_model")


def test_with_range_follows_the_title():
    assert modelbench.with_range("title\nrest\n", False) == "title\n.param range_h=0\nrest\n"
