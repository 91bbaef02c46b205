import numpy as np
import pytest

from lednam import spectrum
from lednam.wave import DataError

F0 = 1e3
HARMONICS_DBC = {2: -40.0, 3: -50.0, 5: -63.0}


def uneven_time(periods, per_period=200, seed=1):
    # steps between 30 % and 100 % of the maximum, as a simulator with a step limit writes them
    rng = np.random.default_rng(seed)
    limit = 1 / (F0 * per_period)
    steps = rng.uniform(0.3, 1.0, int(periods * per_period / 0.3)) * limit
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= periods / F0]


def tone(t, amplitude=0.8, phase=0.3):
    v = amplitude * np.cos(2 * np.pi * F0 * t + phase)
    for order, level in HARMONICS_DBC.items():
        v += amplitude * 10 ** (level / 20) * np.cos(2 * np.pi * order * F0 * t + order * phase)
    return v + 0.2


def test_harmonics_and_thd_recovered():
    t = uneven_time(12)
    result = spectrum.analyse(t, tone(t), F0, 10)

    assert abs(result.fundamental) == pytest.approx(0.8, rel=1e-4)
    for order, level in HARMONICS_DBC.items():
        assert 20 * np.log10(result.harmonics[order] / 0.8) == pytest.approx(level, abs=0.1)
    assert sorted(result.harmonics) == list(range(2, 41))
    expected = 10 * np.log10(sum(10 ** (level / 10) for level in HARMONICS_DBC.values()))
    assert result.thd_dbc == pytest.approx(expected, abs=0.1)


def test_high_harmonics_count_up_to_the_40th():
    # an edge shows as a comb of high orders that a sum to the 10th would miss
    t = uneven_time(6, per_period=2000)
    v = np.cos(2 * np.pi * F0 * t)
    for order, level in {2: -80.0, 13: -62.0, 40: -70.0, 41: -40.0}.items():
        v += 10 ** (level / 20) * np.cos(2 * np.pi * order * F0 * t)

    result = spectrum.analyse(t, v, F0, 4)
    expected = 10 * np.log10(10 ** -8.0 + 10 ** -6.2 + 10 ** -7.0)
    assert result.thd_dbc == pytest.approx(expected, abs=0.05)
    assert 20 * np.log10(result.harmonics[13]) == pytest.approx(-62.0, abs=0.05)
    assert 41 not in result.harmonics


def test_only_the_last_periods_are_analysed():
    # a louder start-up transient before the analysed periods must not count
    t = uneven_time(12)
    v = tone(t)
    early = t < t[-1] - 11 / F0
    v[early] += 0.5 * np.cos(2 * np.pi * 2 * F0 * t[early])

    result = spectrum.analyse(t, v, F0, 10)
    assert 20 * np.log10(result.harmonics[2] / 0.8) == pytest.approx(-40.0, abs=0.1)


def test_phase_is_referred_to_the_window_start():
    t = uneven_time(5)
    start = t[-1] - 4 / F0
    result = spectrum.analyse(t, np.sin(2 * np.pi * F0 * (t - start)), F0, 4)
    assert np.degrees(np.angle(result.fundamental)) == pytest.approx(-90.0, abs=0.1)


def test_gain_of_an_inverting_stage():
    t = uneven_time(6)
    reference = 0.5 * np.cos(2 * np.pi * F0 * t)
    output = -2.0 * reference + 1e-3 * np.cos(6 * np.pi * F0 * t)

    assert spectrum.gain_db(t, output, reference, F0, 5) == pytest.approx(20 * np.log10(2), abs=0.01)
    assert spectrum.gain_db(t, reference, output, F0, 5) == pytest.approx(-20 * np.log10(2), abs=0.01)
    assert spectrum.amplitude(t, output, F0, 5) == pytest.approx(1.0, rel=1e-3)


def test_too_few_periods_raise():
    t = uneven_time(3)
    with pytest.raises(DataError, match="fewer than 4 periods"):
        spectrum.analyse(t, tone(t), F0, 4)


def test_missing_fundamental_raises():
    t = uneven_time(3)
    with pytest.raises(DataError, match="no fundamental"):
        spectrum.analyse(t, np.full_like(t, 2.5), F0, 2)
    with pytest.raises(DataError, match="no fundamental"):
        spectrum.analyse(t, np.zeros_like(t), F0, 2)


def test_coarse_record_raises():
    t = np.linspace(0, 4 / F0, 4 * 12 + 1)
    with pytest.raises(DataError, match="too coarse"):
        spectrum.analyse(t, tone(t), F0, 2)
