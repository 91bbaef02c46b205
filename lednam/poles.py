"""Poles and open-loop gain of the differential half circuit."""

from dataclasses import dataclass

import numpy as np

from .wave import DataError


@dataclass(frozen=True)
class HalfCircuit:
    """Small-signal half circuit in siemens and farads.

    Nodes o1, o2 and o3 are the outputs of stages 1 to 3 and out is the
    driver output. Stages 2 and 3 are non-inverting, the output stage drives
    out from o3 (Mp) and o2 (Mn), and the Miller capacitors cc1 to cc3 run
    from out back to o1, o2 and o3.
    """

    gm1: float
    gm2: float
    gm3: float
    gmp: float
    gmn: float
    g_o1: float
    g_o2: float
    g_o3: float
    g_out: float
    c_o1: float
    c_o2: float
    c_o3: float
    c_out: float
    cc1: float
    cc2: float
    cc3: float
    g_load: float
    c_load: float

    def matrices(self):
        """Nodal G and C (order o1, o2, o3, out) and the input vector."""
        G = np.array([
            [self.g_o1, 0, 0, 0],
            [-self.gm2, self.g_o2, 0, 0],
            [0, -self.gm3, self.g_o3, 0],
            [0, self.gmn, self.gmp, self.g_out + self.g_load],
        ], dtype=float)
        miller = self.cc1 + self.cc2 + self.cc3
        C = np.array([
            [self.c_o1 + self.cc1, 0, 0, -self.cc1],
            [0, self.c_o2 + self.cc2, 0, -self.cc2],
            [0, 0, self.c_o3 + self.cc3, -self.cc3],
            [-self.cc1, -self.cc2, -self.cc3, self.c_out + self.c_load + miller],
        ], dtype=float)
        source = np.array([self.gm1, 0, 0, 0], dtype=float)
        return G, C, source

    def system(self):
        G, C, source = self.matrices()
        return NodalSystem(G, C, source)


@dataclass(frozen=True)
class NodalSystem:
    """Linear system (G + sC) v = (g + s c) vin with the output on the last node.

    G and C are nodal matrices in siemens and farads, and source_g and
    source_c give the current that the input drives into each node per volt.
    """

    conductance: np.ndarray
    capacitance: np.ndarray
    source_g: np.ndarray
    source_c: np.ndarray = None

    def __post_init__(self):
        G = np.array(self.conductance, dtype=float)
        C = np.array(self.capacitance, dtype=float)
        size = len(G)
        source_c = np.zeros(size) if self.source_c is None else self.source_c
        vectors = [np.array(self.source_g, dtype=float), np.array(source_c, dtype=float)]
        if G.shape != (size, size) or C.shape != (size, size):
            raise DataError(f"G is {G.shape} and C is {C.shape}, both must be square and equal")
        if any(vector.shape != (size,) for vector in vectors):
            raise DataError(f"the source must have {size} entries")
        if not all(np.all(np.isfinite(array)) for array in (G, C, *vectors)):
            raise DataError("the system has entries that are not finite")
        for name, value in zip(("conductance", "capacitance", "source_g", "source_c"), (G, C, *vectors)):
            object.__setattr__(self, name, value)

    def matrices(self):
        return self.conductance, self.capacitance, self.source_g

    def system(self):
        return self

    def loaded(self, g_load, c_load):
        """The same system with a conductance and a capacitance from the output to ground."""
        G = self.conductance.copy()
        C = self.capacitance.copy()
        G[-1, -1] += g_load
        C[-1, -1] += c_load
        return NodalSystem(G, C, self.source_g, self.source_c)


def poles(circuit):
    """Complex poles in Hz, sorted by magnitude."""
    G, C, _ = circuit.matrices()
    try:
        roots = np.linalg.eigvals(-np.linalg.solve(C, G)) / (2 * np.pi)
    except np.linalg.LinAlgError:
        raise DataError("capacitance matrix is singular, every node needs a capacitance") from None
    return roots[np.argsort(np.abs(roots), kind="stable")]


def transfer(circuit, f):
    """Open-loop gain out/vin at the frequencies f (complex)."""
    system = circuit.system()
    G, C = system.conductance, system.capacitance
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    matrix = G[None, :, :] + s[:, None, None] * C[None, :, :]
    source = system.source_g[None, :] + s[:, None] * system.source_c[None, :]
    return np.linalg.solve(matrix, source[..., None])[:, -1, 0]


def unity_frequency(f, gain):
    """First frequency where |gain| falls through 1, interpolated in log f."""
    f = np.asarray(f, dtype=float)
    magnitude = np.log(np.abs(gain))
    if magnitude[0] <= 0:
        raise DataError(f"gain is below 1 at {f[0]:g} Hz")
    below = np.flatnonzero(magnitude < 0)
    if below.size == 0:
        raise DataError(f"gain stays above 1 up to {f[-1]:g} Hz")
    index = below[0] - 1
    fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    return float(np.exp(np.log(f[index]) + fraction * np.log(f[index + 1] / f[index])))


@dataclass(frozen=True)
class PoleSummary:
    poles_hz: np.ndarray
    magnitudes_hz: np.ndarray
    unity_hz: float
    spacing: float


def half_circuit(system, g_load, c_load):
    """Hand model of a four-node system (o1, o2, o3, out) with the given load.

    The stage transconductances and the Miller capacitors are read off the
    off-diagonal entries. Every other coupling between the nodes is dropped.
    """
    G, C = system.conductance, system.capacitance
    if G.shape != (4, 4):
        raise DataError(f"a half circuit has 4 nodes, the system has {len(G)}")
    cc1, cc2, cc3 = -C[0, 3], -C[1, 3], -C[2, 3]
    return HalfCircuit(
        gm1=system.source_g[0], gm2=-G[1, 0], gm3=-G[2, 1], gmp=G[3, 2], gmn=G[3, 1],
        g_o1=G[0, 0], g_o2=G[1, 1], g_o3=G[2, 2], g_out=G[3, 3],
        c_o1=C[0, 0] - cc1, c_o2=C[1, 1] - cc2, c_o3=C[2, 2] - cc3, c_out=C[3, 3] - cc1 - cc2 - cc3,
        cc1=cc1, cc2=cc2, cc3=cc3, g_load=g_load, c_load=c_load)


def textbook(circuit):
    """Hand estimates of the unity frequency and the three non-dominant poles in Hz."""
    if min(circuit.cc1, circuit.cc2, circuit.cc3) <= 0:
        raise DataError("the estimates need all three Miller capacitors")
    output = circuit.gmn + circuit.gmp + circuit.g_load
    return {
        "unity": circuit.gm1 / (2 * np.pi * circuit.cc1),
        "f2": circuit.gm2 / (2 * np.pi * circuit.cc2),
        "f3": circuit.gm3 / (2 * np.pi * circuit.cc3) * circuit.gmp / output,
        "f4": output / (2 * np.pi * circuit.c_load),
    }


def unity(circuit, points_per_decade=200):
    """Unity-gain frequency of out/vin, searched from two decades below the first pole."""
    magnitudes = np.abs(poles(circuit))
    if magnitudes[0] == 0:
        raise DataError("pole at DC, every node needs a conductance")
    low = np.log10(magnitudes[0]) - 2
    high = np.log10(magnitudes[-1]) + 2
    f = np.logspace(low, high, int((high - low) * points_per_decade) + 1)
    return unity_frequency(f, transfer(circuit, f))


def spacing(magnitudes, unity_hz):
    """Least of f2/fT and each f(k+1)/f(k) over the pole magnitudes f1, f2, ...

    The magnitudes are taken in order of size, so f1 is the dominant pole,
    which enters no ratio. A complex pair enters twice, so it gives 1.
    """
    ordered = np.sort(np.asarray(magnitudes, dtype=float))
    if len(ordered) < 2:
        raise DataError(f"the spacing needs the dominant pole and one more, not {len(ordered)} poles")
    if not np.all(np.isfinite(ordered)) or ordered[0] < 0 or not unity_hz > 0:
        raise DataError("pole magnitudes and the unity frequency must be finite and positive")
    return float(np.min(np.concatenate([[ordered[1] / unity_hz], ordered[2:] / ordered[1:-1]])))


def summary(circuit, points_per_decade=200, unity_hz=None):
    """Poles, unity-gain frequency and the pole-spacing figure.

    The spacing is the least of f2/fT, f3/f2 and f4/f3 over the magnitudes
    of the three non-dominant poles, so a complex pair gives 1. A loop that
    is closed through another input (the common-mode loop) passes its own
    unity-gain frequency in unity_hz.
    """
    roots = poles(circuit)
    magnitudes = np.abs(roots)
    if unity_hz is None:
        unity_hz = unity(circuit, points_per_decade)
    return PoleSummary(roots, magnitudes, float(unity_hz), spacing(magnitudes, unity_hz))


@dataclass(frozen=True)
class AdmittanceFit:
    conductance: np.ndarray
    capacitance: np.ndarray
    f_fit: float
    f_check: float
    error: float
    worst: tuple


def _point(f, target):
    index = int(np.argmin(np.abs(np.log(f / target))))
    if abs(np.log(f[index] / target)) > 0.01:
        raise DataError(f"the sweep has no point within 1% of {target:g} Hz")
    return index


def fit_admittance(f, Y, f_fit, f_check):
    """G + jwC from an admittance sweep Y[frequency, row, column].

    G and C are read at the sweep point nearest f_fit and compared with the
    sweep at the point nearest f_check. The error of an entry is its
    deviation over the largest entry of its row there. The fit keeps the
    worst error and its (row, column).
    """
    f = np.asarray(f, dtype=float)
    Y = np.asarray(Y, dtype=complex)
    if Y.ndim != 3 or len(Y) != len(f):
        raise DataError(f"admittance of shape {Y.shape} does not match {len(f)} frequencies")
    if not np.all(np.isfinite(Y)):
        raise DataError("admittance has points that are not finite")
    if np.any(f <= 0):
        raise DataError("frequencies must be positive")
    low, high = _point(f, f_fit), _point(f, f_check)
    if high == low:
        raise DataError("the fit and the check need two different frequencies")

    conductance = Y[low].real.copy()
    capacitance = Y[low].imag / (2 * np.pi * f[low])
    model = conductance + 2j * np.pi * f[high] * capacitance
    scale = np.max(np.abs(Y[high]), axis=1, keepdims=True)
    if np.any(scale == 0):
        raise DataError(f"a row of the admittance is zero at {f[high]:g} Hz")
    deviation = np.abs(model - Y[high]) / scale
    worst = np.unravel_index(int(np.argmax(deviation)), deviation.shape)
    return AdmittanceFit(conductance, capacitance, float(f[low]), float(f[high]),
                         float(deviation[worst]), tuple(int(index) for index in worst))
