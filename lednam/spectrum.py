"""Coherent single-tone analysis of transient records."""

from dataclasses import dataclass

import numpy as np

from .wave import DataError, resample

HIGHEST_HARMONIC = 40


@dataclass(frozen=True)
class Tone:
    fundamental: complex
    harmonics: dict
    thd_dbc: float

    @property
    def amplitude(self):
        return abs(self.fundamental)


def _points(periods):
    count = 4096
    while count < 64 * periods:
        count *= 2
    return count


def analyse(t, v, f0, periods, points=None):
    """Fundamental and harmonics 2 to 40 over the last whole periods of a record.

    Returns a Tone. The fundamental is the complex peak amplitude with its
    phase taken against a cosine at the start of the analysed window, the
    harmonics map order to peak amplitude, and thd_dbc is the harmonic sum
    against the fundamental.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    periods = int(periods)
    if f0 <= 0 or periods < 1:
        raise DataError(f"bad tone {f0:g} Hz over {periods} periods")
    span = periods / f0
    start = t[-1] - span
    if start < t[0] - 1e-9 * span:
        raise DataError(
            f"record of {t[-1] - t[0]:g} s holds fewer than {periods} periods of {f0:g} Hz")
    start = max(start, t[0])

    # A step coarser than half a period of the highest harmonic cannot carry
    # it, and interpolation would silently hide the distortion.
    first = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    coarsest = np.max(np.diff(t[first:]))
    if coarsest > 1 / (2 * HIGHEST_HARMONIC * f0):
        raise DataError(
            f"time step {coarsest:g} s is too coarse for harmonic {HIGHEST_HARMONIC} of {f0:g} Hz")

    # rectangular window over whole periods
    count = points or _points(periods)
    if count < 64 * periods:
        raise DataError(f"{count} points give fewer than 64 per period")
    _, samples = resample(t, v, start, t[-1], count)
    bins = np.fft.rfft(samples) * 2 / count

    fundamental = complex(bins[periods])
    if abs(fundamental) <= 1e-12 * max(np.max(np.abs(samples)), np.finfo(float).tiny):
        raise DataError(f"no fundamental at {f0:g} Hz")

    harmonics = {order: float(abs(bins[order * periods]))
                 for order in range(2, HIGHEST_HARMONIC + 1)
                 if order * periods < count // 2}
    total = np.sqrt(sum(value ** 2 for value in harmonics.values()))
    if total == 0:
        raise DataError("harmonic content is exactly zero")
    return Tone(fundamental, harmonics, float(20 * np.log10(total / abs(fundamental))))


def amplitude(t, v, f0, periods):
    """Peak amplitude of the tone at f0 over the last whole periods."""
    return analyse(t, v, f0, periods).amplitude


def gain_db(t, output, reference, f0, periods):
    """Magnitude in dB of output against reference at f0."""
    return float(20 * np.log10(amplitude(t, output, f0, periods)
                               / amplitude(t, reference, f0, periods)))
