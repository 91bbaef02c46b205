"""Recovery of the differential output from clipping on an overdriven tone.

The linear waveform is the source tone through the closed-loop gain at the
tone frequency (from an AC point at the operating point), added to the
operating point's output. The output is out of band while it is more than
BAND of that waveform's peak away from it. Each peak of the linear waveform
where the output is out of band is a clipping, which owns the time up to
the next peak. It recovers at the end of the last excursion that it owns,
and every owned excursion after the first is a second clipping.
"""

from dataclasses import dataclass

import numpy as np

from .wave import DataError

BAND = 0.01
COARSEST_STEP = 1e-3


@dataclass(frozen=True)
class Clipping:
    peak: float
    level: float
    overdrive_end: float
    recovered: float
    extra: int

    @property
    def recovery(self):
        return max(0.0, self.recovered - self.overdrive_end)


@dataclass(frozen=True)
class Recovery:
    clippings: list
    band: float
    linear_peak: float

    @property
    def worst(self):
        return max((clipping.recovery for clipping in self.clippings), default=0.0)

    @property
    def second_clips(self):
        return sum(clipping.extra for clipping in self.clippings)


def tone(t, source, f0):
    """Complex amplitude X of the source, x(t) = x0 + Re(X exp(j 2 pi f0 t)), and x0."""
    phase = 2 * np.pi * f0 * np.asarray(t, dtype=float)
    basis = np.column_stack([np.ones_like(phase), np.cos(phase), np.sin(phase)])
    terms, *_ = np.linalg.lstsq(basis, source, rcond=None)
    residue = np.max(np.abs(source - basis @ terms))
    amplitude = abs(complex(terms[1], -terms[2]))
    if amplitude <= 0 or residue > 1e-3 * amplitude:
        raise DataError(f"the source is not a tone at {f0:g} Hz")
    return complex(terms[1], -terms[2]), float(terms[0])


def gain(frequency, output, source, f0):
    """Closed-loop gain at f0 from one AC point of the output and the source."""
    frequency = np.atleast_1d(frequency)
    if len(frequency) != 1 or not np.isclose(frequency[0], f0, rtol=1e-6):
        raise DataError(f"the AC record is not one point at {f0:g} Hz")
    drive = complex(np.atleast_1d(source)[0])
    if drive == 0:
        raise DataError("the AC source is zero")
    return complex(np.atleast_1d(output)[0]) / drive


def excursions(t, error, band):
    """(start, stop, sign) of each interval where |error| exceeds band, crossings interpolated.

    An interval still open at either end of the record reaches -inf or inf
    there. sign is that of the error where the interval starts.
    """
    outside = np.abs(error) > band
    found = []
    index = 0
    while index < len(t):
        if not outside[index]:
            index += 1
            continue
        first = index
        while index < len(t) and outside[index]:
            index += 1
        start = -np.inf if first == 0 else _crossing(t, error, band, first - 1)
        stop = np.inf if index == len(t) else _crossing(t, error, band, index - 1)
        found.append((float(start), float(stop), float(np.sign(error[first]))))
    return found


def _crossing(t, error, band, index):
    """Where |error| passes band between samples index and index + 1."""
    outer = error[index] if abs(error[index]) > band else error[index + 1]
    edge = band if outer > 0 else -band
    fraction = (error[index] - edge) / (error[index] - error[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def analyse(t, output, source, f0, closed_loop, start):
    """Clippings at the two peaks of the linear waveform in the period from start.

    The record must reach half a period past the second peak. A clipping's
    level is the furthest its output gets on the peak's side, and the
    overdrive ends when the linear waveform falls back to that level. Right
    after the peak the output may still sit at its level while the linear
    waveform passes it, so an excursion on the far side that starts there
    belongs to the clipping itself. Excursions between start and the first
    peak belong to the clipping before, which is not analysed.
    """
    t = np.asarray(t, dtype=float)
    output = np.asarray(output, dtype=float)
    source = np.asarray(source, dtype=float)
    period = 1 / f0
    if not t[0] <= start < t[-1]:
        raise DataError(f"analysis start {start:g} s is not in the record {t[0]:g} to {t[-1]:g} s")
    first = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    coarsest = float(np.max(np.diff(t[first:])))
    if coarsest > COARSEST_STEP * period:
        raise DataError(f"time step {coarsest:g} s is coarser than {COARSEST_STEP:g} of a period")

    # linear waveform
    drive, _ = tone(t, source, f0)
    phasor = closed_loop * drive
    amplitude = abs(phasor)
    lead = np.angle(phasor)
    offset = output[0]
    linear = offset + amplitude * np.cos(2 * np.pi * f0 * t + lead)
    band = BAND * amplitude

    # peaks in the period
    count = np.arange(np.floor(2 * f0 * start) - 2, np.ceil(2 * f0 * t[-1]) + 2)
    peaks = (count * np.pi - lead) / (2 * np.pi * f0)
    peaks = peaks[(peaks >= start) & (peaks < start + period)]
    stop = peaks[-1] + period / 2
    if stop > t[-1]:
        raise DataError(f"the record ends at {t[-1]:g} s, before {stop:g} s, half a period past the last peak")

    inside = (t >= start) & (t <= stop)
    times, out = t[inside], output[inside]
    found = excursions(times, out - linear[inside], band)

    clippings = []
    for peak in peaks:
        side = np.sign(np.cos(2 * np.pi * f0 * peak + lead))
        next_peak = peak + period / 2
        own = [span for span in found if span[0] <= peak <= span[1]]
        owned = [span for span in found if peak < span[0] and span[1] < next_peak]
        if not own:
            clippings.append(Clipping(float(peak), np.nan, float(peak), float(peak), len(owned)))
            continue

        clip_start, clip_stop, _ = own[0]
        held = (times >= clip_start) & (times <= clip_stop)
        level = float(np.max(side * (out[held] - offset)))
        if owned and owned[0][2] == side:
            # still at its level while the linear waveform passes
            at = np.interp(owned[0][0], times, out)
            if side * (at - offset) >= level - 2 * band:
                clip_stop = owned[0][1]
                owned = owned[1:]
                held = (times >= clip_start) & (times <= clip_stop)
                level = float(np.max(side * (out[held] - offset)))

        overdrive_end = peak + np.arccos(np.clip(level / amplitude, -1, 1)) / (2 * np.pi * f0)
        recovered = owned[-1][1] if owned else clip_stop
        if clip_stop >= next_peak:
            recovered = next_peak
        clippings.append(Clipping(float(peak), level, float(overdrive_end), float(recovered), len(owned)))

    return Recovery(clippings, band, amplitude)
