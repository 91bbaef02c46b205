"""Figures of the Lednam testbenches, printed as name = value lines."""

import argparse
import sys

import numpy as np

from . import bench_io, iq, loop, overload, settle, spectrum, wave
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


def overload_recovery(args, bench):
    f0 = args.f0_h if bench_io.range_h() else args.f0_l
    names = ["v(outp)", "v(outn)", "v(inp_s)", "v(inn_s)"]
    data, t, differential, common = _outputs(bench.path("overload.txt"), names[2:])
    bench.check_common_mode(common[0], "at the operating point")
    point = wave.read(bench.path("ac.txt"), names, scale="frequency", min_rows=1)
    closed_loop = overload.gain(point["frequency"], point["v(outp)"] - point["v(outn)"],
                                point["v(inp_s)"] - point["v(inn_s)"], f0)

    # the first clipping, at a quarter period, has passed by half a period
    result = overload.analyse(t, differential, data["v(inp_s)"] - data["v(inn_s)"], f0, closed_loop, 0.5 / f0)
    clipped = [clipping for clipping in result.clippings if np.isfinite(clipping.level)]
    figures = [("recovery_us", 1e6 * result.worst), ("second_clips", result.second_clips),
               ("clippings", len(clipped))]
    figures += [(f"recovery_{number}_us", 1e6 * clipping.recovery)
                for number, clipping in enumerate(result.clippings, 1)]
    if clipped:
        figures.append(("clip_level_v", min(clipping.level for clipping in clipped)))
    return figures + [("linear_peak_v", result.linear_peak)]


def return_ratio(path, mode):
    """Frequencies and return ratio of one loop ("dm" or "cm") from its probe record."""
    data = wave.read_ac(path, LOOP_NAMES)
    return data["frequency"], loop.balanced_ratio(mode, *(data[column] for column in LOOP_NAMES))


def _crossing_figures(name, crossing):
    """Figures of one conditional-gain reading, with a note on stderr when no crossing lies below unity."""
    if not crossing.below:
        what = ("the largest gain at a crossing above it, minus the gain margin" if crossing.crossings
                else f"{loop.NO_CROSSING_DB:g} dB, because T never crosses -180 degrees in the sweep")
        print(f"lednam.post: {name}: no -180 degree crossing below the last unity crossing, "
              f"so cross_gain_{name}_db is {what}", file=sys.stderr)
    return [(f"cross_gain_{name}_db", crossing.gain_db), (f"cross_count_{name}", crossing.below),
            (f"cross_least_{name}_db", crossing.least_db)]


def loop_gain(args, bench):
    op = wave.read_op(bench.path("op.txt"), ["v(outp)", "v(outn)", "load"])
    bench.check_common_mode((op["v(outp)"] + op["v(outn)"]) / 2, "at the operating point")

    margins = {}
    crossings = {}
    for mode in ("dm", "cm"):
        path = bench.path(f"loop_{mode}.txt")
        f, ratio = return_ratio(path, mode)
        try:
            margins[mode] = loop.phase_margin(f, ratio)
            crossings[mode] = loop.conditional_gain(f, ratio)
        except DataError as error:
            raise DataError(f"{path.name}: {error}") from None

    figures = [
        ("pm_diff_deg", margins["dm"].phase_deg),
        ("pm_cm_deg", margins["cm"].phase_deg),
        ("f_diff_hz", margins["dm"].frequency_hz),
        ("f_cm_hz", margins["cm"].frequency_hz),
    ]
    for mode in ("dm", "cm"):
        figures += _crossing_figures(mode, crossings[mode])
    figures.append(("cross_gain_db", max(crossing.gain_db for crossing in crossings.values())))

    # The margin reads the distance to -1, so the kick decides stability. It
    # runs at one load a range: the encirclements of -1 cannot change between
    # loads unless a margin falls to zero between them.
    path = bench.path("kick.txt")
    if abs(op["load"] - args.kick_load) > 1e-3 * args.kick_load:
        if path.exists():
            raise DataError(f"{path.name}: a kick at {op['load']:g} F, the kick is read at {args.kick_load:g} F")
        return figures
    if not args.kick_dm + 2 * args.span <= args.kick_cm:
        raise DataError(f"the common-mode kick at {args.kick_cm:g} s leaves no room for the differential ring")
    _, t, differential, common = _outputs(path)
    for mode, signal, kick, inside in (("dm", differential, args.kick_dm, t <= args.kick_cm),
                                       ("cm", common, args.kick_cm, t >= args.kick_cm)):
        try:
            ring = loop.ring_growth(t[inside], signal[inside], kick, args.span)
        except DataError as error:
            raise DataError(f"{path.name}, {mode}: {error}") from None
        if ring >= RING_LIMIT:
            raise DataError(f"{path.name}: the ring at the end is {ring:.3g} of its first peak, "
                            f"the {mode} loop does not settle")
        figures.append((f"ring_{mode}", ring))
    return figures


MILLER_NODES = {"c1": "o1", "c2": "o2", "c3": "c3", "c3x": "o3"}
MILLER_LOOPS = {"c1": ("c1",), "c2": ("c2",), "c3": ("c3", "c3x")}


def miller_ratio(bench, probes, mode):
    """Frequencies and return ratio of one Miller loop, opened at every probe in probes, from its runs."""
    columns = {side: ([f"v({MILLER_NODES[probe]}{side})" for probe in probes],
                      [f"i(v{probe}{side})" for probe in probes]) for side in "pn"}
    names = [name for side in "pn" for group in columns[side] for name in group]
    frequency = None
    runs = {side: ([], []) for side in "pn"}
    for kind in "vi":
        for probe in probes:
            path = bench.path(f"{mode}_{kind}_{probe}.txt")
            data = wave.read_ac(path, names)
            if frequency is None:
                frequency = data["frequency"]
            elif data["frequency"].shape != frequency.shape or np.any(data["frequency"] != frequency):
                raise DataError(f"{path.name}: frequencies differ from the first run")
            for side in "pn":
                voltages, currents = columns[side]
                runs[side][0].append([data[name] for name in voltages])
                runs[side][1].append([data[name] for name in currents])
    (v_p, i_p), (v_n, i_n) = runs["p"], runs["n"]
    return frequency, loop.balanced_probe_ratio(mode, v_p, v_n, i_p, i_n)


def miller(args, bench):
    op = wave.read_op(bench.path("op.txt"), ["v(outp)", "v(outn)"])
    bench.check_common_mode((op["v(outp)"] + op["v(outn)"]) / 2, "at the operating point")

    figures = []
    worst = []
    for name, probes in MILLER_LOOPS.items():
        for mode in ("dm", "cm"):
            f, ratio = miller_ratio(bench, probes, mode)
            try:
                margin = loop.phase_margin(f, ratio, ac_coupled=True)
                crossing = loop.conditional_gain(f, ratio, ac_coupled=True)
            except DataError as error:
                raise DataError(f"{name} {mode}: {error}") from None
            figures += [(f"pm_{name}_{mode}_deg", margin.phase_deg), (f"f_{name}_{mode}_hz", margin.frequency_hz)]
            figures += _crossing_figures(f"{name}_{mode}", crossing)
            worst.append(crossing.gain_db)
    return figures + [("cross_gain_db", max(worst))]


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

    command = benches.add_parser("overload", help="recovery from clipping at 2.5 times full scale")
    command.add_argument("--f0-h", type=_positive, required=True, help="tone frequency in range H (Hz)")
    command.add_argument("--f0-l", type=_positive, required=True, help="tone frequency in range L (Hz)")
    command.set_defaults(handler=overload_recovery)

    command = benches.add_parser("loop", help="differential and common-mode phase margins")
    command.add_argument("--kick-dm", type=_positive, required=True, help="time of the antiphase kick (s)")
    command.add_argument("--kick-cm", type=_positive, required=True, help="time of the in-phase kick (s)")
    command.add_argument("--span", type=_positive, required=True, help="window for the ring's peaks (s)")
    command.add_argument("--kick-load", type=_positive, required=True,
                         help="load per output at which the deck kicks (F)")
    command.set_defaults(handler=loop_gain)

    command = benches.add_parser("miller", help="each Miller loop opened alone")
    command.set_defaults(handler=miller)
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
