"""Loop gain from a Tian probe and its phase margin."""

from dataclasses import dataclass

import numpy as np

from .wave import DataError


def return_ratio(v1, i1, v2, i2):
    """Return ratio T of the loop through the probe.

    Vi sits in series from node x (driven by the amplifier, positive
    terminal) to node y (feeding back), and Ii injects into x from ground.
    Run 1 has Vi = 1, Ii = 0 and run 2 has Vi = 0, Ii = 1. v is V(x) and i
    is ngspice's i(Vi), the current from x through Vi into y. T is positive
    at low frequency for negative feedback.

    This is the two-port form of Tian et al., "Striving for small-signal
    stability", IEEE Circuits and Devices Magazine, 2001. If the network
    seen from the probe is Ix = a Vx + b Vy and Iy = c Vx + d Vy, it gives
    T = (b + c) / (a + d). Without reverse transmission (c = 0) this is
    Middlebrook's (Tv Ti - 1) / (Tv + Ti + 2) with Tv = v1 / (1 - v1) and
    Ti = (1 - i2) / i2.
    """
    v1, i1, v2, i2 = (np.asarray(value, dtype=complex) for value in (v1, i1, v2, i2))

    # q = T / (1 + T)
    q = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(q == 1):
        raise DataError("probe quantities give an infinite return ratio")
    return q / (1 - q)


def balanced_ratio(mode, v1p, v1n, i1p, i1n, v2p, v2n, i2p, i2n):
    """Return ratio of the differential ("dm") or common-mode ("cm") loop.

    The two probes are driven +1/-1 for dm and +1/+1 for cm, and the half
    sum or half difference of the p and n quantities goes into the
    single-ended formula.
    """
    if mode == "dm":
        half = lambda p, n: (np.asarray(p) - np.asarray(n)) / 2
    elif mode == "cm":
        half = lambda p, n: (np.asarray(p) + np.asarray(n)) / 2
    else:
        raise ValueError(f"mode must be dm or cm, not {mode}")
    return return_ratio(half(v1p, v1n), half(i1p, i1n), half(v2p, v2n), half(i2p, i2n))


@dataclass(frozen=True)
class Margin:
    phase_deg: float
    frequency_hz: float
    crossings: tuple


def checked_response(f, T, least=3):
    """f and T as float and complex vectors, after checks that fail on a garbled sweep."""
    f = np.asarray(f, dtype=float)
    T = np.asarray(T, dtype=complex)
    if f.ndim != 1 or f.shape != T.shape or len(f) < least:
        raise DataError(f"frequency and return ratio must be matching vectors of {least} or more points")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise DataError("frequencies must be positive and increasing")
    if not np.all(np.isfinite(T)) or np.any(T == 0):
        raise DataError("return ratio has zero or non-finite points")
    return f, T


def _crossings(f, T, ac_coupled=False):
    """(frequency, phase in degrees unwrapped from the first point) at each unity crossing of |T|.

    A loop closed through a capacitor alone, such as a Miller loop opened by
    itself, has no gain at low frequency: with ac_coupled its first point
    must lie below unity, and it must cross at least once.
    """
    f, T = checked_response(f, T)
    magnitude = np.log(np.abs(T))
    phase = np.degrees(np.unwrap(np.angle(T)))

    # Both ends must be decided, else a crossing may lie outside the sweep.
    if ac_coupled:
        if magnitude[0] >= 0:
            raise DataError(f"|T| = {abs(T[0]):.3g} at {f[0]:g} Hz, an ac-coupled loop must start below unity")
    else:
        if magnitude[0] <= 0:
            raise DataError(f"|T| = {abs(T[0]):.3g} at {f[0]:g} Hz, no loop gain at the first point")
        # A loop gain near -1 at the first point is positive feedback.
        if abs(phase[0]) > 135:
            raise DataError(f"T has {phase[0]:.0f} degrees at {f[0]:g} Hz, not a negative-feedback loop")
    if magnitude[-1] >= 0:
        raise DataError(f"|T| = {abs(T[-1]):.3g} at {f[-1]:g} Hz, sweep ends before the last crossing")

    # crossings, interpolated in log f
    logf = np.log(f)
    crossings = []
    above = magnitude >= 0
    for index in np.flatnonzero(above[:-1] != above[1:]):
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        frequency = np.exp(logf[index] + fraction * (logf[index + 1] - logf[index]))
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossings.append((float(frequency), float(angle)))
    if not crossings:
        raise DataError("|T| never crosses unity")
    return crossings


def phase_margin(f, T, ac_coupled=False):
    """Smallest phase margin over every unity crossing of |T|.

    The margin at a crossing is how far T lies from -1 there, in degrees of
    phase either way: 180 less the magnitude of its phase wrapped into
    (-180, 180]. With every loop opened at the output drains, the phase of T
    rises through +90 degrees at low frequency, so a phase unwrapped from the
    first point says nothing. This reading cannot tell a stable loop from
    an unstable one with the same distance to -1, which the kick response
    decides. Returns a Margin with the worst margin, its frequency and all
    (frequency, margin) pairs. ac_coupled is as for a Miller loop alone.
    """
    crossings = [(frequency, 180 - abs((angle + 180) % 360 - 180))
                 for frequency, angle in _crossings(f, T, ac_coupled)]
    frequency, margin = min(crossings, key=lambda crossing: crossing[1])
    return Margin(margin, frequency, tuple(crossings))


def outer_margin(f, T):
    """Smallest phase margin of a single loop whose phase falls from the first point.

    The margin at each unity crossing is 180 degrees plus the phase of T
    unwrapped from the first point, so a loop whose phase has passed -180
    degrees before it crosses reads a negative margin. This is the reading
    for an outer loop with its inner loops closed.
    """
    crossings = [(frequency, 180 + angle) for frequency, angle in _crossings(f, T)]
    frequency, margin = min(crossings, key=lambda crossing: crossing[1])
    return Margin(margin, frequency, tuple(crossings))


NO_CROSSING_DB = -200.0


@dataclass(frozen=True)
class Crossing:
    gain_db: float
    frequency_hz: float
    below: int
    least_db: float
    crossings: tuple


def negative_crossings(f, T):
    """(frequency, gain in dB) wherever T crosses the negative real axis, interpolated in log f."""
    f, T = checked_response(f, T)
    angle = np.angle(-T)
    gain = np.log(np.abs(T))
    logf = np.log(f)
    crossings = []
    for index in np.flatnonzero((angle[:-1] >= 0) != (angle[1:] >= 0)):
        # a sign change of the angle near zero, not its wrap at the positive real axis
        if abs(angle[index]) >= np.pi / 2 or abs(angle[index + 1]) >= np.pi / 2:
            continue
        fraction = angle[index] / (angle[index] - angle[index + 1])
        frequency = np.exp(logf[index] + fraction * (logf[index + 1] - logf[index]))
        level = gain[index] + fraction * (gain[index + 1] - gain[index])
        crossings.append((float(frequency), float(20 * level / np.log(10))))
    return crossings


def conditional_gain(f, T, ac_coupled=False):
    """Largest gain at a -180 degree crossing of T below its last unity crossing.

    Above 0 dB the loop is conditionally stable: if its gain drops by as
    much as at a crossing, as in clipping or slew, -1 lies on T there. With
    no crossing below the last unity crossing, the figure is the largest gain
    at a crossing above it, which lies below 0 dB and is minus the gain
    margin, and with no crossing in the sweep at all it is NO_CROSSING_DB.
    below counts the crossings below the last unity crossing, and least_db is
    the least gain above 0 dB among them, the smallest drop that puts -1 on
    T (NO_CROSSING_DB when there is none).
    """
    unity = _crossings(f, T, ac_coupled)[-1][0]
    crossings = negative_crossings(f, T)
    below = [crossing for crossing in crossings if crossing[0] < unity]
    if below:
        frequency, gain = max(below, key=lambda crossing: crossing[1])
    elif crossings:
        frequency, gain = max(crossings, key=lambda crossing: crossing[1])
    else:
        frequency, gain = float("nan"), NO_CROSSING_DB
    least = min((crossing[1] for crossing in below if crossing[1] > 0), default=NO_CROSSING_DB)
    return Crossing(gain, frequency, len(below), least, tuple(crossings))


def probe_ratio(v, i):
    """Return ratio of a loop opened by N Tian probes at once.

    v and i hold the node voltage on the driven side of each probe and the
    current through its voltage source, shaped (2N, N, points): run, then
    probe. Run k drives the voltage source of probe k alone with 1, run N + k
    the current source of probe k alone. The runs give the admittances seen
    at the probes, Ix = A Vx + B Vy and Iy = C Vx + D Vy, and the return
    difference of the set is det(A + B + C + D) / det(A + D). For one probe
    this is return_ratio's (b + c) / (a + d) plus 1.
    """
    v = np.asarray(v, dtype=complex)
    i = np.asarray(i, dtype=complex)
    if v.ndim != 3 or v.shape != i.shape or v.shape[0] != 2 * v.shape[1]:
        raise DataError(f"probe quantities must be shaped (2N, N, points), not {v.shape} and {i.shape}")
    count = v.shape[1]

    # per point, one column a run: voltages and currents, x side over y side
    unit = np.eye(count)
    zero = np.zeros((count, count))
    voltage_x = v.transpose(2, 1, 0)
    current = i.transpose(2, 1, 0)
    X = np.concatenate([voltage_x, voltage_x - np.concatenate([unit, zero], axis=1)], axis=1)
    J = np.concatenate([np.concatenate([zero, unit], axis=1) - current, current], axis=1)
    if np.any(np.linalg.det(X) == 0):
        raise DataError("probe runs are not independent")
    Y = np.swapaxes(np.linalg.solve(np.swapaxes(X, 1, 2), np.swapaxes(J, 1, 2)), 1, 2)
    A, B = Y[:, :count, :count], Y[:, :count, count:]
    C, D = Y[:, count:, :count], Y[:, count:, count:]
    reference = np.linalg.det(A + D)
    if np.any(reference == 0):
        raise DataError("probe quantities give an infinite return ratio")
    return np.linalg.det(A + B + C + D) / reference - 1


def balanced_probe_ratio(mode, v_p, v_n, i_p, i_n):
    """probe_ratio of the differential ("dm") or common-mode ("cm") loop through pairs of probes."""
    if mode == "dm":
        sign = -1
    elif mode == "cm":
        sign = 1
    else:
        raise ValueError(f"mode must be dm or cm, not {mode}")
    half = lambda p, n: (np.asarray(p) + sign * np.asarray(n)) / 2
    return probe_ratio(half(v_p, v_n), half(i_p, i_n))


def ring_growth(t, v, kick, span):
    """Ring left late in a kick response over the ring just after it.

    The deviation from the mean of the last span is taken over the first
    span after the kick and over the last span of the record, and the peak
    of the later over the peak of the earlier is returned. A stable loop
    gives far less than 1, a growing oscillation more.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if span <= 0 or kick < t[0] or kick + 2 * span > t[-1]:
        raise DataError(f"a kick at {kick:g} s with spans of {span:g} s does not fit the record "
                        f"{t[0]:g} to {t[-1]:g} s")
    late = t >= t[-1] - span
    final = np.mean(v[late])
    early = (t >= kick) & (t <= kick + span)
    first = np.max(np.abs(v[early] - final))
    if first == 0:
        raise DataError("the kick moved nothing")
    return float(np.max(np.abs(v[late] - final)) / first)
