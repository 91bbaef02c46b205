from pathlib import Path

import numpy as np
import pytest

from lednam import loop, wave
from lednam.wave import DataError

import probes

CASES = Path(__file__).parent / "cases"
LOOP_NAMES = ["v1p", "v1n", "i1p", "i1n", "v2p", "v2n", "i2p", "i2n"]

# toy loop: inverting VCVS with poles, output resistance RO, divider R1 into R2 || RIN
RO, R1, R2, RIN, RX = 1e3, 2e3, 1e3, 2e3, 1e3


def parallel(*resistors):
    return 1 / sum(1 / resistor for resistor in resistors)


def amplifier(f, gain, poles=(1e3,)):
    response = gain * np.ones_like(f, dtype=complex)
    for pole in poles:
        response /= 1 + 1j * f / pole
    return response


def toy_ratio(f, gain, shunt, poles=(1e3,)):
    load = R1 + shunt
    return amplifier(f, gain, poles) * shunt / load * load / (RO + load)


def single_runs(f, gain):
    # closed-form probe quantities of the single-ended toy loop
    load = R1 + parallel(R2, RIN)
    loop_gain = amplifier(f, gain) * parallel(R2, RIN) / load
    y1 = -1 / (1 + loop_gain + RO / load)
    x2 = 1 / (1 / load + (1 + loop_gain) / RO)
    return 1 + y1, y1 / load, x2, x2 / load


def balanced_runs(f, mode, gain_dm=1000.0, gain_cm=200.0, poles=(1e3, 200e3)):
    """Probe quantities of the balanced toy loop by nodal analysis.

    Unknowns are x, y, n on each side and the currents through the two probe
    sources, which run from x to y.
    """
    sign = -1.0 if mode == "dm" else 1.0
    shape = amplifier(f, 1.0, poles)
    runs = []
    for voltage, current in ((1.0, 0.0), (0.0, 1.0)):
        rows = []
        for k, pole in enumerate(shape):
            own = -pole * (gain_dm + gain_cm) / 2
            other = pole * (gain_dm - gain_cm) / 2
            M = np.zeros((8, 8), dtype=complex)
            b = np.zeros(8, dtype=complex)
            for side, drive in ((0, 1.0), (1, sign)):
                x, y, n, i = 3 * side, 3 * side + 1, 3 * side + 2, 6 + side
                n_other = 3 * (1 - side) + 2
                M[x, x], M[x, y] = 1, -1
                b[x] = drive * voltage
                M[y, x], M[y, i] = -1 / RO, -1
                M[y, n], M[y, n_other] = own / RO, other / RO
                b[y] = -drive * current
                M[n, i], M[n, y], M[n, n] = 1, -1 / R1, 1 / R1
                M[i, y], M[i, n] = 1 / R1, -1 / R1 - 1 / R2 - 1 / RIN - 1 / RX
                M[i, n_other] = 1 / RX
            solution = np.linalg.solve(M, b)
            rows.append((solution[0], solution[3], solution[6], solution[7]))
        runs.append(np.array(rows).T)
    (v1p, v1n, i1p, i1n), (v2p, v2n, i2p, i2n) = runs
    return v1p, v1n, i1p, i1n, v2p, v2n, i2p, i2n


def two_port_runs(a, b, c, d):
    # the network seen from the probe, Ix = a Vx + b Vy and Iy = c Vx + d Vy
    total = a + b + c + d
    return (b + d) / total, (c * b - a * d) / total, 1 / total, (c + d) / total


def test_single_ended_toy_loop():
    f = np.logspace(1, 6, 26)
    v1, i1, v2, i2 = single_runs(f, 1000.0)
    expected = toy_ratio(f, 1000.0, parallel(R2, RIN))

    assert loop.return_ratio(v1, i1, v2, i2) == pytest.approx(expected, rel=1e-12)
    # voltage or current injection alone is off by more than 30 %
    assert abs(v1[0] / (1 - v1[0]) / expected[0] - 1) > 0.3
    assert abs((1 - i2[0]) / i2[0] / expected[0] - 1) > 0.3


def test_single_ended_toy_loop_from_ngspice():
    data = wave.read(CASES / "toy_single" / "loop.txt", ["v1", "i1", "v2", "i2"], scale="frequency")
    ratio = loop.return_ratio(data["v1"], data["i1"], data["v2"], data["i2"])
    assert ratio == pytest.approx(toy_ratio(data["frequency"], 1000.0, parallel(R2, RIN)), rel=1e-6)


def test_reverse_transmission_and_middlebrook_form():
    a, b, c, d = 1e-3 + 2e-4j, 5e-2 - 1e-3j, 3e-5 + 1e-5j, 4e-4 + 3e-4j
    assert loop.return_ratio(*two_port_runs(a, b, c, d)) == pytest.approx((b + c) / (a + d), rel=1e-12)

    # without reverse transmission Tian's form equals (Tv Ti - 1) / (Tv + Ti + 2)
    v1, i1, v2, i2 = two_port_runs(a, b, 0, d)
    voltage_ratio = v1 / (1 - v1)
    current_ratio = (1 - i2) / i2
    middlebrook = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    assert loop.return_ratio(v1, i1, v2, i2) == pytest.approx(middlebrook, rel=1e-12)


@pytest.mark.parametrize("mode, gain, shunt", [
    ("dm", 1000.0, parallel(R2, RIN, RX / 2)),
    ("cm", 200.0, parallel(R2, RIN)),
])
def test_balanced_toy_loop(mode, gain, shunt):
    f = np.logspace(2, 7, 21)
    quantities = balanced_runs(f, mode)
    expected = toy_ratio(f, gain, shunt, poles=(1e3, 200e3))

    assert loop.balanced_ratio(mode, *quantities) == pytest.approx(expected, rel=1e-9)
    other = "cm" if mode == "dm" else "dm"
    assert np.all(np.abs(loop.balanced_ratio(other, *quantities)) < 1e-9 * np.abs(expected))


def test_balanced_modes_differ():
    f = np.array([100.0])
    dm = loop.balanced_ratio("dm", *balanced_runs(f, "dm"))
    cm = loop.balanced_ratio("cm", *balanced_runs(f, "cm"))
    assert abs(dm[0]) > 2 * abs(cm[0])


@pytest.mark.parametrize("mode, gain, shunt", [
    ("dm", 1000.0, parallel(R2, RIN, RX / 2)),
    ("cm", 200.0, parallel(R2, RIN)),
])
def test_balanced_toy_loop_from_ngspice(mode, gain, shunt):
    data = wave.read(CASES / "toy_balanced" / f"loop_{mode}.txt", LOOP_NAMES, scale="frequency")
    ratio = loop.balanced_ratio(mode, *(data[name] for name in LOOP_NAMES))
    expected = toy_ratio(data["frequency"], gain, shunt, poles=(1e3, 200e3))
    assert ratio == pytest.approx(expected, rel=1e-6)


def test_one_pole_margin():
    f = np.logspace(0, 8, 801)
    margin = loop.phase_margin(f, 1000 / (1 + 1j * f / 1e3))

    crossing = 1e3 * np.sqrt(1000 ** 2 - 1)
    assert margin.frequency_hz == pytest.approx(crossing, rel=1e-3)
    assert margin.phase_deg == pytest.approx(180 - np.degrees(np.arctan(crossing / 1e3)), abs=0.05)


def test_two_pole_margin():
    gain, first, second = 1000.0, 1e3, 1e6
    f = np.logspace(0, 9, 181)
    margin = loop.phase_margin(f, gain / ((1 + 1j * f / first) * (1 + 1j * f / second)))

    # |T| = 1 is a quadratic in f squared
    quadratic = [1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2]
    crossing = np.sqrt(max(np.roots(quadratic).real))
    expected = 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))
    assert 45 < expected < 60
    assert margin.phase_deg == pytest.approx(expected, abs=0.5)
    assert margin.frequency_hz == pytest.approx(crossing, rel=0.01)


def test_dominant_pole_below_the_sweep():
    # T is already near -90 degrees at the first point, as in the driver
    gain, first, second = 1e8, 0.1, 3e6
    f = np.logspace(3, 9, 241)
    margin = loop.phase_margin(f, gain / ((1 + 1j * f / first) * (1 + 1j * f / second)))

    quadratic = [1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2]
    crossing = np.sqrt(max(np.roots(quadratic).real))
    expected = 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))
    assert 30 < expected < 45
    assert margin.phase_deg == pytest.approx(expected, abs=0.5)
    assert margin.frequency_hz == pytest.approx(crossing, rel=0.01)


def test_margin_is_the_distance_to_minus_one():
    # three poles: T passes -1 with 52 degrees to spare on the far side
    f = np.logspace(0, 7, 701)
    margin = loop.phase_margin(f, 100 / (1 + 1j * f / 1e3) ** 3)

    x = np.sqrt(100 ** (2 / 3) - 1)
    assert margin.phase_deg == pytest.approx(3 * np.degrees(np.arctan(x)) - 180, abs=0.1)
    assert margin.phase_deg == pytest.approx(52.7, abs=0.1)


def test_margin_of_a_phase_that_rises_past_180():
    # as with every loop opened at the drains: +210.5 degrees at the crossing is 30.5 from -1
    f = np.logspace(3, 8, 501)
    phase = np.interp(np.log10(f), [3, 6, 8], [80, 204, 230])
    T = 10 ** (5 - np.log10(f) * 5 / 6.5) * np.exp(1j * np.radians(phase))
    margin = loop.phase_margin(f, T)

    crossing = 10 ** 6.5
    assert margin.frequency_hz == pytest.approx(crossing, rel=0.01)
    assert margin.phase_deg == pytest.approx((204 + 26 * 0.25) - 180, abs=0.2)


NODES = [1e2, 1e3, 1e4, 1e5, 1e6, 1e7]
MAGNITUDES = [1e3, 1e2, 0.5, 2.0, 0.5, 1e-2]


def piecewise(phases_deg):
    # log |T| and phase linear in log f between nodes that sit on the grid
    f = np.logspace(2, 7, 401)
    log_magnitude = np.interp(np.log(f), np.log(NODES), np.log(MAGNITUDES))
    phase = np.interp(np.log(f), np.log(NODES), phases_deg)
    return f, np.exp(log_magnitude + 1j * np.radians(phase))


def node_crossings(phases_deg):
    crossings = []
    for k in (1, 2, 3):
        low, high = np.log(MAGNITUDES[k]), np.log(MAGNITUDES[k + 1])
        fraction = low / (low - high)
        frequency = NODES[k] * (NODES[k + 1] / NODES[k]) ** fraction
        crossings.append((frequency, 180 + phases_deg[k] + fraction * (phases_deg[k + 1] - phases_deg[k])))
    return crossings


@pytest.mark.parametrize("phases, worst", [
    ([0, -60, -160, -120, -90, -80], 0),
    ([0, -60, -90, -100, -170, -175], 2),
])
def test_worst_of_several_crossings(phases, worst):
    expected = node_crossings(phases)
    margin = loop.phase_margin(*piecewise(phases))

    assert np.array(margin.crossings) == pytest.approx(np.array(expected), rel=1e-9)
    assert margin.phase_deg == pytest.approx(expected[worst][1], rel=1e-9)
    assert margin.frequency_hz == pytest.approx(expected[worst][0], rel=1e-9)
    assert margin.phase_deg == min(pair[1] for pair in margin.crossings)


@pytest.mark.parametrize("ratio, message", [
    (lambda f: 0.5 / (1 + 1j * f / 1e3), "first point"),
    (lambda f: np.exp(-1j * f / 1e6), "first point"),
    (lambda f: 1e6 / (1 + 1j * f / 1e3), "sweep ends"),
    (lambda f: -1000 / (1 + 1j * f / 1e3), "negative-feedback"),
])
def test_margin_raises(ratio, message):
    f = np.logspace(0, 6, 121)
    with pytest.raises(DataError, match=message):
        loop.phase_margin(f, ratio(f))


def test_crossing_on_the_last_point_raises():
    f = np.logspace(0, 6, 121)
    ratio = 1e6 / (1 + 1j * f / 1.0)
    ratio = ratio / abs(ratio[-1])
    with pytest.raises(DataError, match="sweep ends"):
        loop.phase_margin(f, ratio)


def kick_response(growth, span=1e-6):
    t = np.linspace(0, 6 * span, 6001)
    after = np.clip(t - span, 0, None)
    ring = np.where(t >= span, 0.02 * np.exp(growth * after / span) * np.sin(2 * np.pi * 10 * after / span), 0)
    return t, 1.5 + ring


@pytest.mark.parametrize("growth, low, high", [(-2.0, 0, 1e-3), (0.5, 5, 20)])
def test_ring_growth(growth, low, high):
    t, v = kick_response(growth)
    assert low < loop.ring_growth(t, v, 1e-6, 1e-6) < high


def test_ring_growth_of_a_known_decay():
    t, v = kick_response(-1.0)
    # peaks near e^-0.025 early and e^-4 late
    assert loop.ring_growth(t, v, 1e-6, 1e-6) == pytest.approx(np.exp(-4.025 + 0.025), rel=0.05)


@pytest.mark.parametrize("kick, span, message", [(5e-6, 1e-6, "does not fit"), (1e-6, 0, "does not fit")])
def test_ring_growth_bad_windows(kick, span, message):
    t, v = kick_response(-1.0)
    with pytest.raises(DataError, match=message):
        loop.ring_growth(t, v, kick, span)


def test_ring_growth_of_nothing():
    t = np.linspace(0, 6e-6, 601)
    with pytest.raises(DataError, match="moved nothing"):
        loop.ring_growth(t, np.ones_like(t), 1e-6, 1e-6)


def test_outer_margin_of_a_two_pole_loop():
    gain, first, second = 1e8, 0.1, 3e6
    f = np.logspace(3, 9, 241)
    margin = loop.outer_margin(f, gain / ((1 + 1j * f / first) * (1 + 1j * f / second)))

    quadratic = [1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2]
    crossing = np.sqrt(max(np.roots(quadratic).real))
    expected = 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))
    assert margin.phase_deg == pytest.approx(expected, abs=0.5)
    assert margin.frequency_hz == pytest.approx(crossing, rel=0.01)


def test_outer_margin_is_negative_past_minus_180():
    # three poles: the phase passes -180 before |T| = 1, so the loop is unstable
    f = np.logspace(0, 7, 701)
    margin = loop.outer_margin(f, 100 / (1 + 1j * f / 1e3) ** 3)

    x = np.sqrt(100 ** (2 / 3) - 1)
    assert margin.phase_deg == pytest.approx(180 - 3 * np.degrees(np.arctan(x)), abs=0.1)
    assert margin.phase_deg == pytest.approx(-52.7, abs=0.1)
    # the distance to -1 reads the same size with the other sign
    assert loop.phase_margin(f, 100 / (1 + 1j * f / 1e3) ** 3).phase_deg == pytest.approx(52.7, abs=0.1)


@pytest.mark.parametrize("phases, worst", [
    ([0, -60, -160, -120, -90, -80], 0),
    ([0, -60, -90, -100, -170, -175], 2),
])
def test_outer_margin_takes_the_worst_crossing(phases, worst):
    expected = node_crossings(phases)
    margin = loop.outer_margin(*piecewise(phases))
    assert margin.phase_deg == pytest.approx(expected[worst][1], rel=1e-9)
    assert margin.frequency_hz == pytest.approx(expected[worst][0], rel=1e-9)


def test_outer_margin_raises_without_a_crossing():
    f = np.logspace(0, 6, 121)
    with pytest.raises(DataError, match="sweep ends"):
        loop.outer_margin(f, 1e6 / (1 + 1j * f / 1e3))


# crossings of -180 degrees

def shaped(gains_db, phases_deg):
    # gain in dB and phase linear in log f between nodes on the grid, 80 points a decade
    f = np.logspace(2, 7, 401)
    gain = np.interp(np.log10(f), np.log10(NODES), gains_db)
    phase = np.interp(np.log10(f), np.log10(NODES), phases_deg)
    return f, 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


FALLING = [80, 60, 40, 20, -20, -60]


@pytest.mark.parametrize("gains, phases, largest, least", [
    # the larger crossing first: 53.3 dB at 10^3.33 Hz, then 11.1 dB at 10^5.22 Hz
    (FALLING, [-90, -160, -220, -200, -110, -100], (10 ** (3 + 1 / 3), 60 - 20 / 3), (10 ** (5 + 2 / 9), 20 - 40 * 2 / 9)),
    # the larger crossing second: 8.7 dB at 10^3.33 Hz, then 46.7 dB at 10^5.33 Hz
    ([20, 6, 14, 60, 20, -60], [-100, -160, -220, -200, -140, -100], (10 ** (5 + 1 / 3), 60 - 40 / 3), (10 ** (3 + 1 / 3), 6 + 8 / 3)),
])
def test_conditional_crossings(gains, phases, largest, least):
    crossing = loop.conditional_gain(*shaped(gains, phases))
    assert crossing.below == 2
    assert crossing.gain_db == pytest.approx(largest[1], abs=1e-6)
    assert crossing.frequency_hz == pytest.approx(largest[0], rel=1e-6)
    assert crossing.least_db == pytest.approx(least[1], abs=1e-6)


def test_crossing_above_unity_gives_the_gain_margin():
    # unity at 10^5.5 Hz, -180 degrees at 10^6.33 Hz with -33.3 dB
    crossing = loop.conditional_gain(*shaped(FALLING, [-90, -120, -150, -160, -170, -200]))
    assert crossing.below == 0
    assert crossing.gain_db == pytest.approx(-20 - 40 / 3, abs=1e-6)
    assert crossing.frequency_hz == pytest.approx(10 ** (6 + 1 / 3), rel=1e-6)
    assert crossing.least_db == loop.NO_CROSSING_DB


def test_crossing_at_low_gain_below_unity_is_not_conditional():
    # the phase dips past -180 degrees only where |T| is below 1: -13.3 dB, then -4 dB
    f, T = shaped([20, -10, -20, 4, -20, -60], [-90, -170, -200, -170, -120, -100])
    crossing = loop.conditional_gain(f, T)
    assert crossing.below == 2
    assert crossing.gain_db == pytest.approx(-4, abs=1e-6)
    assert crossing.frequency_hz == pytest.approx(10 ** (4 + 2 / 3), rel=1e-6)
    assert crossing.least_db == loop.NO_CROSSING_DB


def test_no_crossing_at_all():
    f = np.logspace(0, 8, 321)
    crossing = loop.conditional_gain(f, 1e4 / ((1 + 1j * f / 10) * (1 + 1j * f / 1e6)))
    assert crossing.gain_db == crossing.least_db == loop.NO_CROSSING_DB
    assert crossing.below == 0 and crossing.crossings == ()
    assert np.isnan(crossing.frequency_hz)


def test_crossing_of_a_three_pole_loop():
    # -180 degrees at sqrt(3) times the pole, where |T| = 100 / 8
    f = np.logspace(0, 7, 701)
    crossing = loop.conditional_gain(f, 100 / (1 + 1j * f / 1e3) ** 3)
    assert crossing.frequency_hz == pytest.approx(np.sqrt(3) * 1e3, rel=1e-3)
    assert crossing.gain_db == pytest.approx(20 * np.log10(100 / 8), abs=0.01)
    assert crossing.below == 1


@pytest.mark.parametrize("f, T, message", [
    (np.logspace(2, 7, 401), np.where(np.arange(401) == 200, np.nan, 1.0), "non-finite"),
    (np.logspace(2, 7, 401), np.ones(400), "matching"),
    (np.logspace(7, 2, 401), np.ones(401), "increasing"),
])
def test_crossing_of_garbled_input_raises(f, T, message):
    with pytest.raises(DataError, match=message):
        loop.conditional_gain(f, T)


# a Miller loop alone: no gain at low frequency

MILLER_GAINS = [-60, -30, 10, 20, -10, -50]
MILLER_PHASES = [90, 95, 120, 170, 200, 250]


def test_miller_loop_margin_and_crossing():
    f, T = shaped(MILLER_GAINS, MILLER_PHASES)
    margin = loop.phase_margin(f, T, ac_coupled=True)

    # up through unity at 10^3.75 Hz (113.75 degrees), down at 10^5.67 Hz (190 degrees)
    assert np.array(margin.crossings) == pytest.approx(
        np.array([(10 ** 3.75, 180 - 113.75), (10 ** (5 + 2 / 3), 10)]), rel=1e-9)
    assert margin.phase_deg == pytest.approx(10, abs=1e-9)

    crossing = loop.conditional_gain(f, T, ac_coupled=True)
    assert crossing.gain_db == pytest.approx(10, abs=1e-6)
    assert crossing.frequency_hz == pytest.approx(10 ** (5 + 1 / 3), rel=1e-6)


def test_miller_loop_needs_its_reading():
    f, T = shaped(MILLER_GAINS, MILLER_PHASES)
    with pytest.raises(DataError, match="first point"):
        loop.phase_margin(f, T)
    with pytest.raises(DataError, match="start below unity"):
        loop.phase_margin(*shaped([10, -30, 10, 20, -10, -50], MILLER_PHASES), ac_coupled=True)
    with pytest.raises(DataError, match="never crosses"):
        loop.phase_margin(*shaped([-60, -30, -10, -5, -10, -50], MILLER_PHASES), ac_coupled=True)


# several probes at once

def test_one_probe_is_tians_ratio():
    a, b, c, d = 1e-3 + 2e-4j, 5e-2 - 1e-3j, 3e-5 + 1e-5j, 4e-4 + 3e-4j
    v1, i1, v2, i2 = two_port_runs(a, b, c, d)
    ratio = loop.probe_ratio(np.array([[[v1]], [[v2]]]), np.array([[[i1]], [[i2]]]))
    assert ratio[0] == pytest.approx((b + c) / (a + d), rel=1e-12)

    f = np.logspace(1, 6, 26)
    single = single_runs(f, 1000.0)
    v = np.array([[single[0]], [single[2]]])
    i = np.array([[single[1]], [single[3]]])
    assert loop.probe_ratio(v, i) == pytest.approx(loop.return_ratio(*single), rel=1e-9)


def branches_toy():
    f = np.logspace(3, 9, 121)
    s = 2j * np.pi * f
    shape = 1 / (1 + 1j * f / 3e6) ** 3
    return probes.Branches(f, G_x=[2e-6, 4e-6], plate=[s * 2e-12, s * 3e-12],
                           own=[2e-3 * shape, 1e-3 * shape], cross=[0.5e-3 * shape, 0.2e-3 * shape], G_out=1e-4)


def test_four_probes_give_both_modes_at_once():
    # the p and n probes of both branches, each driven alone: the product of the modes' return differences
    toy = branches_toy()
    v, i = probes.single_runs(toy.admittance([(0, 0), (1, 0), (0, 1), (1, 1)]))
    expected = (1 + toy.expected("dm", [0, 1])) * (1 + toy.expected("cm", [0, 1])) - 1
    assert loop.probe_ratio(v, i) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("mode", ["dm", "cm"])
def test_balanced_pairs_of_probes(mode):
    toy = branches_toy()
    both = loop.balanced_probe_ratio(mode, *toy.modal_runs(mode, [0, 1]))
    assert both == pytest.approx(toy.expected(mode, [0, 1]), rel=1e-6)

    # the second branch carries part of the loop
    first = loop.balanced_probe_ratio(mode, *toy.modal_runs(mode, [0]))
    assert first == pytest.approx(toy.expected(mode, [0]), rel=1e-6)
    assert np.max(np.abs(both / first - 1)) > 0.1


@pytest.mark.parametrize("mode", ["dm", "cm"])
def test_balanced_pair_is_the_balanced_ratio(mode):
    f = np.logspace(2, 7, 21)
    v1p, v1n, i1p, i1n, v2p, v2n, i2p, i2n = balanced_runs(f, mode)
    ratio = loop.balanced_probe_ratio(mode, [[v1p], [v2p]], [[v1n], [v2n]], [[i1p], [i2p]], [[i1n], [i2n]])
    assert ratio == pytest.approx(loop.balanced_ratio(mode, v1p, v1n, i1p, i1n, v2p, v2n, i2p, i2n), rel=1e-9)


def test_probe_ratio_raises():
    v = np.ones((4, 2, 5))
    with pytest.raises(DataError, match="shaped"):
        loop.probe_ratio(v, np.ones((4, 2, 6)))
    with pytest.raises(DataError, match="shaped"):
        loop.probe_ratio(np.ones((3, 2, 5)), np.ones((3, 2, 5)))
    with pytest.raises(DataError, match="not independent"):
        loop.probe_ratio(v, v)
    with pytest.raises(ValueError, match="dm or cm"):
        loop.balanced_probe_ratio("xm", v, v, v, v)
