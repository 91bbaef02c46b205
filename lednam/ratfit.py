"""Exact poles of the whole driver from a rational fit of its outer return ratio.

benches/poles.sp opens the outer loop for AC only at the far end of Rf with
Tian's probe, differential mode, every inner loop closed and every node of
the transistor driver in place. This module reads its records, forms the
return ratio T, fits T as a rational function by vector fitting (Gustavsen
and Semlyen, IEEE Trans. Power Delivery 14(3), 1999, with the relaxed
weight of Gustavsen, 21(3), 2006), and ranks the poles of the fit.

The order of the fit is the least that brings the largest relative error
|fit - T| / |T| over the sweep within ERROR_BOUND, 1e-6. A pole and a zero of the
fit within DOUBLET of the pole's magnitude are a doublet, printed and not
ranked. A pole whose own partial fraction stays under MINOR of T around its
frequency is minor, as the extra real poles of an order that is too high
are, and is not ranked either. The least-magnitude pole left is the
dominant one, and ratio_min is poles.spacing over it and the poles left
below RANK_LIMIT: the least of f2/fT and each f(k+1)/f(k). A complex pair
enters as its two poles, of one magnitude, so any pair gives 1. fT is the unity crossing of the
open-loop gain A = T / beta, beta being the DC feedback factor of Rf
against Rin and the source, read from the operating point.
"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np
import scipy.linalg

from . import bench_io, loop, poles, post, wave
from .bench_io import emit
from .wave import DataError

LOOP_FILE = "loop_dm.txt"
OP_FILE = "op.txt"
REPORT_FILE = "poles.txt"
SIDES = {"p": ("v(outp)", "v(xdut.sum_p)", "v(inp_s)"), "n": ("v(outn)", "v(xdut.sum_n)", "v(inn_s)")}

# The records carry about 5e-9 of relative error, where the fits of the
# driver level off. At 1e-3 the fits of range L still merge the real poles
# near 130 and 200 MHz and the pole-zero pairs near 30 MHz, and read 2.3 to
# 2.5 where the resolved fits read 1.5 to 1.7; from 1e-6 on they agree.
ERROR_BOUND = 1e-6
MAX_ORDER = 30
ITERATIONS = 40
DOUBLET = 0.10
MINOR = 0.02
RANK_LIMIT = 200e6

# the fit works in s / (2 pi 1 MHz), which keeps its columns near 1
W_SCALE = 2 * np.pi * 1e6


class FitError(DataError):
    """A response that no rational function of the allowed orders fits within its bound."""


# vector fitting

def _columns(s, poles_):
    """Real partial-fraction columns: 1/(s-a) for a real pole a, and for a pair a, a* the two columns
    1/(s-a) + 1/(s-a*) and j/(s-a) - j/(s-a*), whose real coefficients c1, c2 give the residue c1 + j c2 at a."""
    columns = []
    for a in poles_:
        if a.imag == 0:
            columns.append(1 / (s - a.real))
        else:
            columns.append(1 / (s - a) + 1 / (s - np.conj(a)))
            columns.append(1j / (s - a) - 1j / (s - np.conj(a)))
    return np.stack(columns, axis=1)


def _realization(poles_):
    """Real A and b with c (sI - A)^-1 b equal to the columns' combination c."""
    size = sum(1 if a.imag == 0 else 2 for a in poles_)
    A = np.zeros((size, size))
    b = np.zeros(size)
    k = 0
    for a in poles_:
        if a.imag == 0:
            A[k, k] = a.real
            b[k] = 1
            k += 1
        else:
            A[k:k + 2, k:k + 2] = [[a.real, a.imag], [-a.imag, a.real]]
            b[k] = 2
            k += 2
    return A, b


def _solve(M, y):
    """Least squares with the columns scaled to unit norm."""
    scale = np.linalg.norm(M, axis=0)
    scale[scale == 0] = 1
    try:
        x = np.linalg.lstsq(M / scale, y, rcond=None)[0]
    except np.linalg.LinAlgError as error:
        raise FitError(f"least squares failed ({error})") from None
    return x / scale


def _stacked(M):
    return np.concatenate([M.real, M.imag], axis=0)


def _representatives(roots):
    """Real roots and one root of each conjugate pair, the one with a positive imaginary part."""
    return np.array([complex(root.real, 0) if root.imag == 0 else root for root in roots if root.imag >= 0])


def _relocate(s, H, weight, poles_):
    """One pole relocation: the zeros of the relaxed weight sigma become the new poles."""
    columns = _columns(s, poles_)
    count = columns.shape[1]
    ones = np.ones((len(s), 1))
    rows = _stacked(np.concatenate([columns, ones, -H[:, None] * columns, -H[:, None] * ones], axis=1)
                    * weight[:, None])
    # relaxation: the real part of sigma sums to the number of points
    level = np.linalg.norm(weight * H) / len(s)
    relax = np.concatenate([np.zeros(count + 1), np.sum(columns.real, axis=0), [len(s)]]) * level
    x = _solve(np.vstack([rows, relax]), np.concatenate([np.zeros(len(rows)), [len(s) * level]]))
    sigma_c, sigma_d = x[count + 1:2 * count + 1], x[-1]
    if abs(sigma_d) < 1e-8:
        sigma_d = 1e-8 if sigma_d >= 0 else -1e-8
    A, b = _realization(poles_)
    return _representatives(np.linalg.eigvals(A - np.outer(b, sigma_c) / sigma_d))


def _initial_poles(order, w_low, w_high):
    """Lightly damped pairs spread in log over the band, and one real pole for an odd order."""
    pairs = order // 2
    starts = [complex(-w / 100, w) for w in np.geomspace(w_low, w_high, pairs)] if pairs else []
    if order % 2:
        starts.append(complex(-np.sqrt(w_low * w_high), 0))
    return np.array(starts)


@dataclass(frozen=True)
class RationalFit:
    """T(s) = constant + the columns of the poles times the coefficients, s in rad/s.

    poles holds each real pole and one pole of each pair (positive imaginary
    part), in rad/s; order counts a pair twice. error is the largest
    |fit - T| / |T| over the fitted sweep.
    """

    poles: np.ndarray
    coefficients: np.ndarray
    constant: float
    order: int
    error: float

    def response(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return _columns(s, self.poles) @ self.coefficients + self.constant

    def terms(self, f):
        """Each pole's own partial fraction (a pair's two together) at the frequencies f."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        columns = _columns(s, self.poles)
        result = []
        k = 0
        for a in self.poles:
            width = 1 if a.imag == 0 else 2
            result.append(columns[:, k:k + width] @ self.coefficients[k:k + width])
            k += width
        return result

    def zeros(self):
        """Finite zeros in rad/s by magnitude, real ones and one of each pair, from the generalized eigenvalues
        of [[A, b], [c, d]] against diag(1, ..., 1, 0) in the fit's scaled frequency."""
        A, b = _realization(self.poles / W_SCALE)
        size = len(A)
        M = np.zeros((size + 1, size + 1))
        M[:size, :size] = A
        M[:size, size] = b
        M[size, :size] = self.coefficients / W_SCALE
        M[size, size] = self.constant
        N = np.eye(size + 1)
        N[size, size] = 0
        roots = scipy.linalg.eigvals(M, N)
        roots = roots[np.isfinite(roots)] * W_SCALE
        # a real zero comes out of the generalized problem with a rounding-sized imaginary part
        roots = np.where(np.abs(roots.imag) <= 1e-9 * np.abs(roots), roots.real + 0j, roots)
        found = _representatives(roots)
        return found[np.argsort(np.abs(found), kind="stable")]

    def weights(self, span=0.5, points=21):
        """Largest |term| / |T| of each pole over a decade centred on its magnitude."""
        result = []
        for index, a in enumerate(self.poles):
            f = abs(a) / (2 * np.pi) * np.logspace(-span, span, points)
            result.append(float(np.max(np.abs(self.terms(f)[index]) / np.abs(self.response(f)))))
        return np.array(result)


def vector_fit(f, H, order, iterations=ITERATIONS):
    """Fit H at the frequencies f (Hz) with order poles, weighted for relative error."""
    f, H = loop.checked_response(f, H, 8)
    if order < 1 or order + 1 > len(f):
        raise DataError(f"order {order} does not suit {len(f)} points")
    s = 2j * np.pi * f / W_SCALE
    weight = 1 / np.abs(H)
    fitted = _initial_poles(order, s[0].imag, s[-1].imag)
    for _ in range(iterations):
        fitted = _relocate(s, H, weight, fitted)

    columns = np.concatenate([_columns(s, fitted), np.ones((len(s), 1))], axis=1)
    x = _solve(_stacked(columns * weight[:, None]), _stacked((H * weight)[:, None])[:, 0])
    fit = RationalFit(fitted * W_SCALE, x[:-1] * W_SCALE, float(x[-1]), order, 0.0)
    error = float(np.max(np.abs(fit.response(f) - H) / np.abs(H)))
    return RationalFit(fit.poles, fit.coefficients, fit.constant, order, error)


def fit_by_error(f, H, bound=ERROR_BOUND, max_order=MAX_ORDER):
    """The fit of least order whose error is within bound, and the error of every order tried."""
    tried = []
    for order in range(1, max_order + 1):
        fit = vector_fit(f, H, order)
        tried.append((order, fit.error))
        if fit.error <= bound:
            return fit, tried
    best = min(tried, key=lambda item: item[1])
    raise FitError(f"no fit of order 1 to {max_order} is within {100 * bound:g} % "
                   f"(best {100 * best[1]:.3g} % at order {best[0]})")


# poles, doublets and the spacing figure

@dataclass(frozen=True)
class Pole:
    value: complex
    weight: float
    kind: str
    zero: complex = None

    @property
    def hz(self):
        return abs(self.value) / (2 * np.pi)

    @property
    def damping(self):
        return -self.value.real / abs(self.value)


def classify(fit, f_low, doublet=DOUBLET, minor=MINOR):
    """The fit's poles by magnitude, each "dominant", "ranked", "doublet" (with its zero), "minor"
    or "unresolved".

    Poles and zeros are paired one to one, closest first, where the zero
    lies within doublet times the pole's magnitude of it, and the pole lies
    inside the sweep, since below it a pole and a zero cannot be told apart
    from one pole. The dominant pole
    is the lowest pole that is neither. The sweep, from f_low, sees the
    poles below f_low only as their sum, so any other pole there is
    unresolved; the dominant pole of a driver usually lies there too.
    """
    zeros = fit.zeros()
    weights = fit.weights()
    candidates = sorted(
        (abs(p - z) / abs(p), i, j) for i, p in enumerate(fit.poles) for j, z in enumerate(zeros)
        if abs(p - z) <= doublet * abs(p) and abs(p) >= 2 * np.pi * f_low)
    partner = {}
    used = set()
    for _, i, j in candidates:
        if i not in partner and j not in used:
            partner[i] = zeros[j]
            used.add(j)

    found = []
    for i, p in enumerate(fit.poles):
        if i in partner:
            found.append(Pole(complex(p), float(weights[i]), "doublet", complex(partner[i])))
        elif weights[i] < minor:
            found.append(Pole(complex(p), float(weights[i]), "minor"))
        else:
            found.append(Pole(complex(p), float(weights[i]), "ranked"))
    found.sort(key=lambda pole: pole.hz)
    dominant = None
    for index, pole in enumerate(found):
        if pole.kind != "ranked":
            continue
        if dominant is None:
            dominant = index
            found[index] = Pole(pole.value, pole.weight, "dominant")
        elif pole.hz < f_low:
            found[index] = Pole(pole.value, pole.weight, "unresolved")
    return found


@dataclass(frozen=True)
class PoleFigure:
    ratio_min: float
    unity_hz: float
    f_low: float
    dominant: Pole
    counted: list
    doublets: list
    minor: list
    every: list


def pole_figure(fit, unity_hz, f_low, limit=RANK_LIMIT):
    """ratio_min and the poles it counts: the lowest ranked pole and every ranked pole below limit."""
    every = classify(fit, f_low)
    dominant = [pole for pole in every if pole.kind == "dominant"]
    ranked = [pole for pole in every if pole.kind == "ranked"]
    if not dominant or not ranked:
        raise FitError("the fit has no dominant pole and non-dominant pole to rank")
    counted = ranked[:1] + [pole for pole in ranked[1:] if pole.hz < limit]
    magnitudes = [dominant[0].hz]
    for pole in counted:
        magnitudes += [pole.hz] * (2 if pole.value.imag else 1)
    ratio = poles.spacing(magnitudes, unity_hz)
    below = lambda kind: [pole for pole in every if pole.kind == kind and pole.hz < limit]
    return PoleFigure(ratio, unity_hz, f_low, dominant[0], counted, below("doublet"),
                      below("minor") + below("unresolved"), every)


# the bench's records

def read_loop(path):
    """Frequencies and differential return ratio from the probe record."""
    return post.return_ratio(path, "dm")


def read_operating_point(path, vdd):
    """DC feedback factor beta, the mean of both sides, after the output common-mode check.

    No current enters the input stage's gates, so Rf and Rin with the
    source resistor carry one current, and beta = (Rin + Rs) / (Rin + Rs + Rf)
    = (v(sum) - v(in_s)) / (v(out) - v(in_s)).
    """
    op = wave.read_op(path, [name for side in SIDES.values() for name in side])
    fault = bench_io.common_mode_fault((op["v(outp)"] + op["v(outn)"]) / 2, vdd, " at the operating point")
    if fault:
        raise DataError(fault)
    betas = []
    for out, summing, source in SIDES.values():
        span = op[out] - op[source]
        if abs(span) < 1e-3:
            raise DataError(f"{out} sits at its input's level, beta cannot be read")
        beta = (op[summing] - op[source]) / span
        if not 0 < beta < 1:
            raise DataError(f"feedback factor {beta:.4g} from {summing} is not between 0 and 1")
        betas.append(beta)
    return float(np.mean(betas))


def _pole_text(pole):
    kind = "real" if pole.value.imag == 0 else "pair"
    text = f"{pole.hz / 1e6:12.6g} MHz  damping {pole.damping:7.4f}  {kind:4}  weight {pole.weight:9.3g}  {pole.kind}"
    if pole.zero is not None:
        text += f" with the zero at {abs(pole.zero) / (2 * np.pi * 1e6):.6g} MHz ({-pole.zero.real / abs(pole.zero):.3f})"
    return text


def report(fit, figure, tried, beta, bound, limit):
    """The whole fit, for the run's folder."""
    lines = [
        f"order {fit.order}, largest relative error {100 * fit.error:.4g} % (bound {100 * bound:g} %)",
        "errors by order: " + ", ".join(f"{order}: {100 * error:.3g} %" for order, error in tried),
        f"beta {beta:.6g}, fT of A = T/beta {figure.unity_hz / 1e6:.6g} MHz, ratio_min {figure.ratio_min:.6g} "
        f"over the poles below {limit / 1e6:g} MHz",
        "poles:",
        *("  " + _pole_text(pole) for pole in figure.every),
        *([f"  the dominant pole lies below the sweep's {figure.f_low:g} Hz, where the fit extrapolates it"]
          if figure.dominant.hz < figure.f_low else []),
        "zeros:",
        *(f"  {abs(z) / (2 * np.pi * 1e6):12.6g} MHz  damping {-z.real / abs(z):7.4f}"
          for z in sorted(fit.zeros(), key=abs)),
    ]
    return "\n".join(lines) + "\n"


def figures(figure, fit, beta, loop_unity_hz, bound, check=None):
    result = [
        ("ratio_min", figure.ratio_min),
        ("ft_mhz", figure.unity_hz / 1e6),
        ("ft_loop_mhz", loop_unity_hz / 1e6),
        ("beta", beta),
    ]
    # a dominant pole below the sweep is known only as the lowest pole
    if figure.dominant.hz >= figure.f_low:
        result.append(("p1_hz", figure.dominant.hz))
    for index, pole in enumerate(figure.counted, 2):
        result += [(f"p{index}_mhz", pole.hz / 1e6), (f"p{index}_damping", pole.damping)]
    for index, pole in enumerate(figure.doublets, 1):
        result += [(f"doublet{index}_pole_mhz", pole.hz / 1e6),
                   (f"doublet{index}_zero_mhz", abs(pole.zero) / (2 * np.pi * 1e6))]
    result += [
        ("minor_poles", len(figure.minor)),
        ("rhp_poles", sum(pole.value.real > 0 for pole in figure.counted)),
        ("fit_order", fit.order),
        ("fit_err_pct", 100 * fit.error),
        ("fit_bound_pct", 100 * bound),
    ]
    if check is not None:
        result.append(("ratio_min_order_up", check))
    return result


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m lednam.ratfit",
        description="Exact pole spacing of the driver from benches/poles.sp, read in SIGNOFF_DIR.")
    parser.add_argument("--bound", type=float, default=ERROR_BOUND,
                        help="largest relative fit error, which sets the order (default %(default)g)")
    parser.add_argument("--limit", type=float, default=RANK_LIMIT,
                        help="poles at or above this frequency (Hz) are not ranked (default %(default)g)")
    parser.add_argument("--max-order", type=int, default=MAX_ORDER, help="highest order tried (default %(default)d)")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        folder = bench_io.folder()
        beta = read_operating_point(folder / OP_FILE, bench_io.positive("SIGNOFF_VDD"))
        f, T = read_loop(folder / LOOP_FILE)
        unity = poles.unity_frequency(f, T / beta)
        loop_unity = poles.unity_frequency(f, T)
        fit, tried = fit_by_error(f, T, args.bound, args.max_order)
        figure = pole_figure(fit, unity, f[0], args.limit)

        # the same figure from a fit of two more poles, which should not move it
        try:
            check = pole_figure(vector_fit(f, T, fit.order + 2), unity, f[0], args.limit).ratio_min
        except DataError as error:
            print(f"lednam.ratfit: no check at order {fit.order + 2} ({error})", file=sys.stderr)
            check = None
        (folder / REPORT_FILE).write_text(report(fit, figure, tried, beta, args.bound, args.limit))
        result = figures(figure, fit, beta, loop_unity, args.bound, check)
    except (DataError, OSError) as error:
        print(f"lednam.ratfit: {error}", file=sys.stderr)
        return 1
    return emit("lednam.ratfit", result)


if __name__ == "__main__":
    sys.exit(main())
