import numpy as np
import pytest

from lednam import overload
from lednam.wave import DataError

from test_post import run
from wrdata import write

F0 = 1e3
PERIOD = 1 / F0
OMEGA = 2 * np.pi * F0
DRIVE = 2.5
CLOSED_LOOP = 0.99 * np.exp(1j * (np.pi - 0.08))
AMPLITUDE = abs(CLOSED_LOOP) * DRIVE
LEVEL = 0.9 * AMPLITUDE
BAND = 0.01 * AMPLITUDE
OFFSET = 0.003


def linear(t):
    return OFFSET + np.real(CLOSED_LOOP * -1j * DRIVE * np.exp(1j * OMEGA * t))


def peaks():
    """Peaks of the linear waveform from the first, at about a quarter period."""
    lead = np.angle(CLOSED_LOOP * -1j * DRIVE)
    return (np.pi * np.arange(1, 5) - lead) / OMEGA


def overdrive_end(peak):
    return peak + np.arccos(LEVEL / AMPLITUDE) / OMEGA


def clipped(t, lags, bumps=()):
    """A clipped tone whose output stays at its level after each overdrive and then lags into the linear waveform.

    lags maps a peak's sign (+1 or -1) to its time constant. Each bump is
    (start, sign), a raised cosine of three bands and a fiftieth of a period.
    """
    ideal = linear(t)
    output = OFFSET + np.clip(ideal - OFFSET, -LEVEL, LEVEL)
    for peak in peaks():
        side = np.sign(linear(peak) - OFFSET)
        end = overdrive_end(peak)
        after = (t >= end) & (t < peak + PERIOD / 2 - (end - peak))
        held = OFFSET + side * LEVEL
        output[after] = ideal[after] + (held - ideal[after]) * np.exp(-(t[after] - end) / lags[side])
    for start, sign in bumps:
        width = PERIOD / 50
        inside = (t >= start) & (t <= start + width)
        output[inside] += sign * 3 * BAND * (1 - np.cos(2 * np.pi * (t[inside] - start) / width)) / 2

    # the record starts at the operating point
    return output + (OFFSET - output[0]) * np.exp(-t / (PERIOD / 200))


def known_recovery(peak, lag):
    """Time from the overdrive end until the lagging output is back within the band."""
    end = overdrive_end(peak)
    side = np.sign(linear(peak) - OFFSET)
    error = lambda t: (side * LEVEL - (linear(t) - OFFSET)) * np.exp(-(t - end) / lag)
    grid = np.linspace(end, end + 20 * lag, 20001)
    low = grid[np.argmax(np.abs(error(grid)))]
    high = grid[-1]
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(error(middle)) > BAND else (low, middle)
    return low - end


def record(lags, bumps=(), step=PERIOD / 4000, stop=1.8 * PERIOD):
    t = np.arange(0, stop + step / 2, step)
    return t, clipped(t, lags, bumps), DRIVE * np.sin(OMEGA * t)


def analyse(t, output, source):
    return overload.analyse(t, output, source, F0, CLOSED_LOOP, PERIOD / 2)


FAST, SLOW = PERIOD / 60, PERIOD / 25


def test_recovery_without_second_clipping():
    result = analyse(*record({1: FAST, -1: SLOW}))
    first, second = result.clippings

    assert result.band == pytest.approx(BAND, rel=1e-6)
    assert first.peak == pytest.approx(peaks()[1]) and second.peak == pytest.approx(peaks()[2])
    assert first.level == pytest.approx(LEVEL, abs=1e-6)
    assert first.recovery == pytest.approx(known_recovery(peaks()[1], FAST), rel=0.01)
    assert second.recovery == pytest.approx(known_recovery(peaks()[2], SLOW), rel=0.01)
    assert result.second_clips == 0


@pytest.mark.parametrize("lags", [{1: FAST, -1: SLOW}, {1: SLOW, -1: FAST}])
def test_worst_recovery_in_either_order(lags):
    result = analyse(*record(lags))
    slow_peak = peaks()[1] if lags[1] == SLOW else peaks()[2]
    assert result.worst == pytest.approx(known_recovery(slow_peak, SLOW), rel=0.01)
    assert known_recovery(slow_peak, SLOW) > 1.5 * known_recovery(slow_peak, FAST)


@pytest.mark.parametrize("which, bump_sign", [(0, 1), (0, -1), (1, 1), (1, -1)])
def test_second_clipping(which, bump_sign):
    peak = peaks()[1 + which]
    recovered = overdrive_end(peak) + known_recovery(peak, FAST)
    bumps = [(recovered + PERIOD / 40, bump_sign)]
    result = analyse(*record({1: FAST, -1: FAST}, bumps))

    assert [clipping.extra for clipping in result.clippings] == [1 - which, which]
    assert result.second_clips == 1
    bumped, plain = result.clippings[which], result.clippings[1 - which]
    assert bumped.recovered == pytest.approx(recovered + PERIOD / 40 + PERIOD / 50, abs=PERIOD / 200)
    assert plain.recovery == pytest.approx(known_recovery(plain.peak, FAST), rel=0.01)


def test_excursion_before_the_first_peak_is_not_analysed():
    result = analyse(*record({1: FAST, -1: FAST}, [(PERIOD / 2 + PERIOD / 20, -1)]))
    assert result.second_clips == 0


def test_no_clipping():
    t = np.arange(0, 1.8 * PERIOD, PERIOD / 4000)
    output = linear(t)
    output[0] = OFFSET
    result = analyse(t, output, DRIVE * np.sin(OMEGA * t))
    assert result.worst == 0 and result.second_clips == 0
    assert all(np.isnan(clipping.level) for clipping in result.clippings)


def test_gain_from_the_ac_point():
    assert overload.gain([F0], [-1.98 + 0.2j], [2.0], F0) == pytest.approx(-0.99 + 0.1j)
    with pytest.raises(DataError, match="one point"):
        overload.gain([2 * F0], [1.0], [2.0], F0)
    with pytest.raises(DataError, match="zero"):
        overload.gain([F0], [1.0], [0.0], F0)


def test_bad_records():
    t, output, source = record({1: FAST, -1: FAST})
    with pytest.raises(DataError, match="record ends"):
        analyse(t[t < 1.7 * PERIOD], output[t < 1.7 * PERIOD], source[t < 1.7 * PERIOD])
    with pytest.raises(DataError, match="not a tone"):
        analyse(t, output, np.sign(source))
    coarse = slice(None, None, 8)
    with pytest.raises(DataError, match="coarser"):
        analyse(t[coarse], output[coarse], source[coarse])


# the post handler, from files as the deck writes them

def bench_files(folder, output, t, source, common=2.5, ac=CLOSED_LOOP):
    write(folder / "overload.txt", {
        "time": t, "v(outp)": common + output / 2, "v(outn)": common - output / 2,
        "v(inp_s)": 0.9 + source / 2, "v(inn_s)": 0.9 - source / 2})
    write(folder / "ac.txt", {
        "frequency": np.array([F0]), "v(outp)": np.array([ac / 2]), "v(outn)": np.array([-ac / 2]),
        "v(inp_s)": np.array([0.5 + 0j]), "v(inn_s)": np.array([-0.5 + 0j])})


ARGV = ["overload", "--f0-h", "1e3", "--f0-l", "5e2"]


def test_post(tmp_path, monkeypatch, capsys):
    t, output, source = record({1: SLOW, -1: FAST})
    bench_files(tmp_path, output, t, source)
    code, figures, out, err = run(monkeypatch, capsys, tmp_path, ARGV, range_h="1")

    assert code == 0, err
    assert figures["recovery_us"] == pytest.approx(1e6 * known_recovery(peaks()[1], SLOW), rel=0.01)
    assert figures["recovery_1_us"] == figures["recovery_us"]
    assert figures["second_clips"] == 0 and figures["clippings"] == 2
    assert figures["clip_level_v"] == pytest.approx(LEVEL, abs=1e-5)

    # range L takes its own tone, which this record does not carry
    code, _, out, err = run(monkeypatch, capsys, tmp_path, ARGV, range_h="0")
    assert code == 1 and out == ""


def test_post_operating_point(tmp_path, monkeypatch, capsys):
    t, output, source = record({1: FAST, -1: FAST})
    bench_files(tmp_path, output, t, source, common=2.6)
    code, _, out, err = run(monkeypatch, capsys, tmp_path, ARGV, range_h="1")
    assert code == 1 and out == "" and "operating point" in err


def test_post_garbled(tmp_path, monkeypatch, capsys):
    t, output, source = record({1: FAST, -1: FAST})
    bench_files(tmp_path, output, t, source)
    (tmp_path / "ac.txt").unlink()
    code, _, out, err = run(monkeypatch, capsys, tmp_path, ARGV, range_h="1")
    assert code == 1 and out == "" and "ac.txt" in err

    bench_files(tmp_path, output, t, source)
    lines = (tmp_path / "overload.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "overload.txt").write_text("\n".join(lines) + "\n")
    code, _, out, err = run(monkeypatch, capsys, tmp_path, ARGV, range_h="1")
    assert code == 1 and out == "" and "unparsable" in err
