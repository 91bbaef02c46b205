"""Figures of the Lednam testbenches, printed as name = value lines."""

import argparse
import sys

import numpy as np

from . import bench_io, iq, loop, settle, spectrum, wave
from .bench_io import emit
from .wave import DataError

SETTLED = 1e-3
RING_LIMIT = 0.5
MN_P = "@m.xdut.xcore.xoutp.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]"
MN_N = "@m.xdut.xcore.xoutn.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]"
LOOP_NAMES = ["v1p", "v1n", "i1p", "i1n", "v2p", "v2n", "i2p", "i2n"]


class OperatingPointError(Exception):
    pass


class Bench:
    def __init__(self, folder, vdd):
        self.folder = folder
        self.vdd = vdd

    def path(self, name):
        return self.folder / name

    def check_common_mode(self, level, where):
        fault = bench_io.common_mode_fault(level, self.vdd, f" {where}")
        if fault:
            raise OperatingPointError(fault)


def _environment():
    return Bench(bench_io.folder(), bench_io.positive("SIGNOFF_VDD"))


def _outputs(path, extra=()):
    data = wave.read(path, ["v(outp)", "v(outn)", *extra], scale="time")
    t = data["time"]
    differential = data["v(outp)"] - data["v(outn)"]
    common = (data["v(outp)"] + data["v(outn)"]) / 2
    return data, t, differential, common


def _tone(args):
    """Tone frequency and whole periods, from the options or else from a sweep's SIGNOFF_F0 and SIGNOFF_PERIODS."""
    f0 = args.f0 if args.f0 is not None else bench_io.positive("SIGNOFF_F0")
    periods = args.periods if args.periods is not None else bench_io.count("SIGNOFF_PERIODS")
    return f0, periods


def thd(args, bench):
    f0, periods = _tone(args)
    data, t, output, common = _outputs(bench.path("thd.txt"), ["v(inp)", "v(inn)"])
    start = t[-1] - periods / f0
    bench.check_common_mode(wave.mean(t, common, start, t[-1]), "over the analysed periods")

    tone = spectrum.analyse(t, output, f0, periods)
    reference = spectrum.analyse(t, data["v(inp)"] - data["v(inn)"], f0, periods)
    return [
        ("thd_dbc", tone.thd_dbc),
        ("gain_db", 20 * np.log10(tone.amplitude / reference.amplitude)),
        ("vout_vpp", 2 * tone.amplitude),
    ]


def floor(args, bench):
    """Least drain current of the output PMOS and NMOS over the analysed periods."""
    data, t, _, common = _outputs(bench.path("thd.txt"), [*args.mp, *args.mn])
    start = t[-1] - args.periods / args.f0
    bench.check_common_mode(wave.mean(t, common, start, t[-1]), "over the analysed periods")

    inside = t >= start
    least = {kind: min(float(np.min(data[name][inside])) for name in names)
             for kind, names in (("mp", args.mp), ("mn", args.mn))}
    return [("floor_ma", 1e3 * min(least.values())),
            ("floor_mp_ma", 1e3 * least["mp"]), ("floor_mn_ma", 1e3 * least["mn"])]


def psrr(args, bench):
    f0, periods = _tone(args)
    data, t, output, common = _outputs(bench.path("psrr.txt"), ["v(vdd)"])
    start = t[-1] - periods / f0
    bench.check_common_mode(wave.mean(t, common, start, t[-1]), "over the analysed periods")

    ripple = spectrum.amplitude(t, data["v(vdd)"], f0, periods)
    residue = spectrum.amplitude(t, output, f0, periods)
    return [("psrr_db", 20 * np.log10(ripple / residue))]


def quiescent(args, bench):
    names = ["i(vddo)", "i(vinp)", "i(vinn)", args.mn_p, args.mn_n]
    data, t, _, common = _outputs(bench.path("iq.txt"), names)
    start = t[-1] - args.window
    average = lambda name: wave.mean(t, data[name], start, t[-1])

    # Off its operating point the output stage still has a quiescent current,
    # and a latched output reads near -100 %, so the figure is printed anyway.
    level = wave.mean(t, common, start, t[-1])
    try:
        bench.check_common_mode(level, "over the averaging window")
    except OperatingPointError as error:
        print(f"lednam.post iq: {error}; the currents below are read there", file=sys.stderr)

    nominal = args.nominal_h if bench_io.range_h() else args.nominal_l
    drain_p = average(args.mn_p)
    drain_n = average(args.mn_n)

    # ngspice counts source current into the positive terminal
    supply = -wave.settled_mean(t, data["i(vddo)"], args.window, SETTLED)
    per_side = iq.supply_per_side(supply, average("i(vinp)"), average("i(vinn)"))
    return [
        ("dev_pct", iq.deviation_pct(drain_p, drain_n, nominal)),
        ("iq_p_ma", 1e3 * drain_p),
        ("iq_n_ma", 1e3 * drain_n),
        ("iq_supply_ma", 1e3 * per_side),
        ("cm_offset_mv", 1e3 * (level - bench.vdd / 2)),
    ]


def power(args, bench):
    data, t, _, common = _outputs(bench.path("power.txt"), ["i(vdd)", "i(vddo)"])
    start = t[-1] - args.window
    bench.check_common_mode(wave.mean(t, common, start, t[-1]), "over the averaging window")

    current = wave.settled_mean(t, -data["i(vdd)"] - data["i(vddo)"], args.window, SETTLED)
    return [("power_mw", 1e3 * bench.vdd * current)]


def _settle_both(t, differential, common, start, stop, args):
    return max(settle.settling_time(t, signal, start, args.tol, args.final_window, stop)
               for signal in (differential, common))


def toggle(args, bench):
    _, t, differential, common = _outputs(bench.path("toggle.txt"))
    edges = args.edges
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise DataError(f"edges {edges} are not increasing")
    for edge in edges:
        if not t[0] < edge < t[-1]:
            raise DataError(f"edge at {edge:g} s is not in the record {t[0]:g} to {t[-1]:g} s")
    if edges[0] - args.final_window < t[0]:
        raise DataError(f"no {args.final_window:g} s of record before the first edge")
    bench.check_common_mode(wave.mean(t, common, edges[0] - args.final_window, edges[0]),
                            f"before the edge at {edges[0]:g} s")

    stops = edges[1:] + [t[-1]]
    worst = max(_settle_both(t, differential, common, start, stop, args)
                for start, stop in zip(edges, stops))
    return [("settle_us", 1e6 * worst)]


def startup(args, bench):
    worst = 0.0
    for name, start in args.case:
        _, t, differential, common = _outputs(bench.path(name))
        # ngspice's first point after uic lies a fraction of a step past zero
        if t[0] - start > 1e-5 * (t[-1] - t[0]):
            raise DataError(f"{name}: start at {start:g} s is not in the record")
        start = max(start, float(t[0]))
        if start >= t[-1]:
            raise DataError(f"{name}: start at {start:g} s is not in the record")
        bench.check_common_mode(wave.mean(t, common, t[-1] - args.final_window, t[-1]),
                                f"at the end of {name}")
        worst = max(worst, _settle_both(t, differential, common, start, None, args))
    return [("settle_us", 1e6 * worst)]


def return_ratio(path, mode):
    """Frequencies and return ratio of one loop ("dm" or "cm") from its probe record."""
    data = wave.read(path, LOOP_NAMES, scale="frequency")
    for column in LOOP_NAMES:
        if not np.iscomplexobj(data[column]):
            raise DataError(f"{path.name}: {column} is not complex")
    return data["frequency"], loop.balanced_ratio(mode, *(data[column] for column in LOOP_NAMES))


def loop_gain(args, bench):
    op = wave.read_op(bench.path("op.txt"), ["v(outp)", "v(outn)"])
    bench.check_common_mode((op["v(outp)"] + op["v(outn)"]) / 2, "at the operating point")

    margins = {}
    for mode in ("dm", "cm"):
        path = bench.path(f"loop_{mode}.txt")
        f, ratio = return_ratio(path, mode)
        try:
            margins[mode] = loop.phase_margin(f, ratio)
        except DataError as error:
            raise DataError(f"{path.name}: {error}") from None

    # The margin reads the distance to -1, so the kick decides stability.
    rings = {}
    for mode in ("dm", "cm"):
        path = bench.path(f"kick_{mode}.txt")
        _, t, differential, common = _outputs(path)
        try:
            rings[mode] = loop.ring_growth(t, differential if mode == "dm" else common, args.kick, args.span)
        except DataError as error:
            raise DataError(f"{path.name}: {error}") from None
        if rings[mode] >= RING_LIMIT:
            raise DataError(f"{path.name}: the ring at the end is {rings[mode]:.3g} of its first peak, "
                            f"the {mode} loop does not settle")

    return [
        ("pm_diff_deg", margins["dm"].phase_deg),
        ("pm_cm_deg", margins["cm"].phase_deg),
        ("f_diff_hz", margins["dm"].frequency_hz),
        ("f_cm_hz", margins["cm"].frequency_hz),
        ("ring_dm", rings["dm"]),
        ("ring_cm", rings["cm"]),
    ]


def _positive(text):
    value = float(text)
    if not np.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"must be positive: {text}")
    return value


def _count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be 1 or more: {text}")
    return value


def _edges(text):
    try:
        return [float(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"edges must be comma-separated times: {text}") from None


def _case(text):
    name, separator, start = text.rpartition(":")
    if not separator or not name:
        raise argparse.ArgumentTypeError(f"case must be FILE:T0, not {text}")
    try:
        return name, float(start)
    except ValueError:
        raise argparse.ArgumentTypeError(f"start time of {text} is not a number") from None


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m lednam.post",
                                     description="Print the figures of one Lednam testbench.")
    benches = parser.add_subparsers(dest="bench", required=True, metavar="BENCH")

    tone = argparse.ArgumentParser(add_help=False)
    tone.add_argument("--f0", type=_positive, help="tone frequency (Hz), else SIGNOFF_F0")
    tone.add_argument("--periods", type=_count, help="whole periods at the record end, else SIGNOFF_PERIODS")
    benches.add_parser("thd", parents=[tone], help="distortion and gain").set_defaults(handler=thd)
    benches.add_parser("psrr", parents=[tone], help="supply rejection").set_defaults(handler=psrr)

    command = benches.add_parser("iq", help="output-stage quiescent current")
    command.add_argument("--nominal-h", type=_positive, required=True, help="Mn current in range H (A)")
    command.add_argument("--nominal-l", type=_positive, required=True, help="Mn current in range L (A)")
    command.add_argument("--window", type=_positive, required=True, help="averaging window (s)")
    command.add_argument("--mn-p", default=MN_P, help="column of the p-side Mn drain current")
    command.add_argument("--mn-n", default=MN_N, help="column of the n-side Mn drain current")
    command.set_defaults(handler=quiescent)

    command = benches.add_parser("power", help="supply power")
    command.add_argument("--window", type=_positive, required=True, help="averaging window (s)")
    command.set_defaults(handler=power)

    settling = argparse.ArgumentParser(add_help=False)
    settling.add_argument("--tol", type=_positive, required=True, help="settling band (V)")
    settling.add_argument("--final-window", type=_positive, required=True,
                          help="window for the final value (s)")

    command = benches.add_parser("toggle", parents=[settling], help="settling after mode toggles")
    command.add_argument("--edges", type=_edges, required=True, help="toggle times T1,T2 (s)")
    command.set_defaults(handler=toggle)

    command = benches.add_parser("startup", parents=[settling], help="settling after start-up")
    command.add_argument("--case", type=_case, nargs="+", required=True, help="FILE:T0 per start-up case")
    command.set_defaults(handler=startup)

    command = benches.add_parser("loop", help="differential and common-mode phase margins")
    command.add_argument("--kick", type=_positive, required=True, help="time of the current kick (s)")
    command.add_argument("--span", type=_positive, required=True, help="window for the ring's peaks (s)")
    command.set_defaults(handler=loop_gain)
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        bench = _environment()
        figures = args.handler(args, bench)
    except (DataError, OperatingPointError, ValueError) as error:
        print(f"lednam.post {args.bench}: {error}", file=sys.stderr)
        return 1

    return emit(f"lednam.post {args.bench}", figures)


if __name__ == "__main__":
    sys.exit(main())
