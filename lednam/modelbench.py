"""Model bench: fit model/lednam.va to block simulations, then run it against the transistors."""

import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from . import bench_io, loop, model, polebench, post, spectrum, wave
from .bench_io import emit
from .polebench import BenchError, run_ngspice
from .wave import DataError

MP = "@m.xoutp.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]"
MN = "@m.xoutp.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]"

# sweep spans around the closed-loop levels
SPAN_VD = 0.4
SPAN_O1 = 0.5
SPAN_O2 = 0.6
SPAN_S = 1.6
DRAIN_STEPS = (-0.6, -0.3, 0.0, 0.3, 0.6)
SPAN_CM = 0.6
LEAST = 1e-6

# the pair's capacitance is read at this frequency, far below its own pole
F_CHARGE = 10e3
CHARGE_POINTS = 33

VA = "model/lednam.va"
WRAPPER = "model/lednam_model.spice"
CARD = "lednam_fit"


class OffOperatingPoint(BenchError):
    """A tone run whose output common mode is off vdd/2, so its THD means nothing."""


@dataclass(frozen=True)
class Held:
    """Closed-loop levels and the levels the held circuit adds to them."""
    levels: dict
    gn: float
    rin: float
    rf: float

    @property
    def s_q(self):
        return self.levels["o3p"] + self.gn


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{what}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise DataError(f"{what} is not finite")
    return value


def echoed(log, key):
    """Values of the lines 'KEY a b ...' that a deck echoes into its log."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == key:
            rows.append([_number(word, f"{key} line {line.strip()!r}") for word in words[1:]])
    if not rows:
        raise DataError(f"no {key} line in the log")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise DataError(f"{key} lines differ in length")
    return np.array(rows)


# held circuit, as the pole bench builds it

def _held_lines(setup, levels, replace=None):
    """The open deck's circuit lines, with some holding sources replaced."""
    core = (setup.root / "circuit/lednam_core.spice").read_text()
    lines = [
        *polebench._includes(setup),
        "",
        "Vdd vdd 0 {vdd}",
        "Vddo vddo 0 {vdd}",
        "",
        *polebench.core_blocks(core),
        *polebench.core_wire_loads(core),
        "",
    ]
    replace = replace or {}
    for line in polebench.holding_sources(levels):
        name = line.split()[0].lower()
        lines.append(replace.get(name, line))
    unused = set(replace) - {line.split()[0].lower() for line in polebench.holding_sources(levels)}
    if unused:
        raise DataError(f"no holding source {', '.join(sorted(unused))}")
    return lines


def _control(*lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            *lines, ".endc", ".end", ""]


def level_deck(setup, levels):
    """The held circuit's Mn gate levels and the feedback resistors."""
    return "\n".join([
        "Lednam model: held levels",
        *_held_lines(setup, levels),
        "",
        "* Rin and Rf at the closed-loop levels",
        "Xres rinp rinn rfbp rfbn rsum_p rsum_n 0 lednam_feedback",
        "Vrinp rinp 0 0.9",
        "Vrinn rinn 0 0.9",
        f"Vrfp rfbp 0 {levels['outp']:.10g}",
        "Vrfn rfbn 0 0",
        f"Vrsum rsum_p 0 {levels['sum_p']:.10g}",
        f"Vrsumn rsum_n 0 {levels['sum_p']:.10g}",
        "",
        *_control(
            "op",
            "let gnp = v(gnp)",
            "let gnn = v(gnn)",
            "let iin = i(vrinp)",
            "let ifb = i(vrfp)",
            "echo levels $&gnp $&gnn $&iin $&ifb",
        ),
    ])


def read_held(log, levels):
    gnp, gnn, i_in, i_fb = echoed(log, "levels")[0]
    rin = (0.9 - levels["sum_p"]) / -i_in
    rf = (levels["outp"] - levels["sum_p"]) / -i_fb
    for name, value in (("Rin", rin), ("Rf", rf)):
        if not 1e3 < value < 1e5:
            raise DataError(f"{name} reads {value:g} ohm, the feedback block is not what the model expects")
    if abs(gnp - gnn) > 0.05:
        raise DataError(f"the Mn gates sit {1e3 * abs(gnp - gnn):.1f} mV apart in the held circuit")
    return Held(levels, float(gnp), float(rin), float(rf))


# Under the kit's hsa compatibility every point of a .dc sweep of the held
# circuit needs gmin stepping, which made one sweep take minutes. The curves
# are read from slow transient ramps instead, one window a sweep, with the
# charging currents a thousandth of the currents read.
RAMP = 1e-3
SETTLE = 0.1e-3


@dataclass(frozen=True)
class Window:
    source: str
    start: float
    stop: float
    held: dict


def ramp_sources(windows, sources):
    """PWL values of each source: its level, and a ramp in its own windows.

    Each window moves its sources to their start values over SETTLE, ramps
    the swept one over RAMP and returns them over SETTLE.
    """
    points = {name: [(0.0, level)] for name, level in sources.items()}
    span = 2 * SETTLE + RAMP
    for index, window in enumerate(windows):
        begin = index * span
        for name, level in sources.items():
            if name == window.source:
                start, stop = window.start, window.stop
            elif name in window.held:
                start = stop = window.held[name]
            else:
                continue
            points[name] += [(begin, level), (begin + SETTLE, start),
                             (begin + SETTLE + RAMP, stop), (begin + span, level)]
    text = {}
    for name, values in points.items():
        text[name] = " ".join(f"{time:.9g} {value:.9g}" for time, value in values)
    return text, len(windows) * span


def ramp_window(t, index, margin=0.02):
    """Samples of window index that lie on its ramp, less a margin at each end."""
    begin = index * (2 * SETTLE + RAMP) + SETTLE
    return (t >= begin + margin * RAMP) & (t <= begin + (1 - margin) * RAMP)


def ramped_sources(levels, pwl):
    """The holding sources named in pwl, each with its ramps added to its DC level."""
    lines = {}
    for line in polebench.holding_sources(levels):
        words = line.split()
        name = words[0].lower()
        if name in pwl:
            lines[name] = f"{words[0]} {words[1]} {words[2]} dc {words[4]} ac 0 pwl({pwl[name]})"
    return lines


def stage_windows(held, vdd):
    levels, s_q = held.levels, held.s_q
    out = levels["outp"]
    windows = [
        Window("vh_sump", levels["sum_p"] - SPAN_VD, levels["sum_p"] + SPAN_VD, {}),
        Window("vh_o1p", max(levels["o1p"] - SPAN_O1, 0), min(levels["o1p"] + SPAN_O1, vdd), {}),
        Window("vh_o2p", max(levels["o2p"] - SPAN_O2, 0), min(levels["o2p"] + SPAN_O2, vdd), {}),
    ]
    for step in DRAIN_STEPS:
        windows.append(Window("vh_sp", s_q - SPAN_S - 0.2, s_q + SPAN_S + 0.2, {"vh_outp": out + step}))
    return windows


STAGE_VECTORS = ["v(sum_p)", "v(o1p)", "v(o2p)", "v(s_p)", "v(outp)",
                 "i(vh_o1p)", "i(vh_o2p)", "i(vh_sp)", MP, MN]


def sweep_deck(setup, held):
    """Ramps of each stage's input with the other nodes held, and the pair's charge."""
    levels, s_q = held.levels, held.s_q
    sources = {"vh_sump": levels["sum_p"], "vh_o1p": levels["o1p"], "vh_o2p": levels["o2p"],
               "vh_sp": s_q, "vh_outp": levels["outp"]}
    pwl, stop = ramp_sources(stage_windows(held, setup.vdd), sources)
    replace = {
        "vh_sumn": f"Eh_sumn sum_n sum_x sum_p 0 -1\nVh_sumx sum_x 0 dc {2 * levels['sum_p']:.10g}",
        "vh_o3p": f"Eh_o3p o3p s_p gnp 0 -1\nVh_sp s_p 0 dc {s_q:.10g} ac 0 pwl({pwl['vh_sp']})",
    }
    replace.update(ramped_sources(levels, {name: pwl[name] for name in ("vh_sump", "vh_o1p", "vh_o2p", "vh_outp")}))
    charge_points = np.linspace(s_q - SPAN_S - 0.2, s_q + SPAN_S + 0.2, CHARGE_POINTS)
    step = RAMP / 1000
    return "\n".join([
        "Lednam model: block sweeps",
        *_held_lines(setup, levels, replace),
        "",
        *_control(
            polebench.OPTRAN,
            f"save {' '.join(STAGE_VECTORS)}",
            f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
            f"wrdata stages.txt {' '.join(STAGE_VECTORS)}",
            "",
            "* the pair's charge against s, then C3 through the cascode",
            "alter @vh_sp[acmag] = 1",
            f"foreach level {' '.join(f'{value:.6g}' for value in charge_points)}",
            "  alter vh_sp dc = $level",
            f"  ac lin 1 {F_CHARGE:g} {F_CHARGE:g}",
            "  let c = -imag(i(vh_sp)) / (2 * pi * frequency)",
            "  echo charge $level $&c",
            "end",
            "alter @vh_sp[acmag] = 0",
            f"alter vh_sp dc = {s_q:.10g}",
            "alter @vh_outp[acmag] = 1",
            f"ac lin 1 {F_CHARGE:g} {F_CHARGE:g}",
            "let c = imag(i(vh_sp)) / (2 * pi * frequency)",
            "echo coupling $&c",
        ),
    ])


def common_windows(held):
    levels = held.levels
    out, cm = levels["outp"], levels["cm_ctrl"]
    return [
        Window("vh_outp", out - SPAN_CM, out + SPAN_CM, {}),
        Window("vh_cmfb", max(cm - 0.3, 0), cm + 0.3, {}),
        Window("vh_cm", max(cm - 0.3, 0), cm + 0.3, {}),
    ]


COMMON_VECTORS = ["v(outp)", "v(cm_fb)", "v(cm_ctrl)", "i(vh_cmfb)", "i(vh_o1p)"]


def common_deck(setup, held):
    """The common-mode loop's three curves: sense, cm_ctrl node and fold sinks."""
    levels = held.levels
    out = levels["outp"]
    sources = {"vh_outp": out, "vh_cmfb": levels["cm_ctrl"], "vh_cm": levels["cm_ctrl"]}
    pwl, stop = ramp_sources(common_windows(held), sources)
    replace = {"vh_outn": f"Eh_outn outn outn_x outp 0 1\nVh_outnx outn_x 0 dc {levels['outn'] - out:.10g}"}
    replace.update(ramped_sources(levels, pwl))
    step = RAMP / 1000
    return "\n".join([
        "Lednam model: common-mode loop",
        *_held_lines(setup, levels, replace),
        "",
        *_control(
            polebench.OPTRAN,
            f"save {' '.join(COMMON_VECTORS)}",
            f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
            f"wrdata common.txt {' '.join(COMMON_VECTORS)}",
        ),
    ])


def _windows(folder, name, vectors):
    data = wave.read(folder / name, vectors, scale="time")
    return data["time"], data


def fit(setup, held, systems, folder, sweep_log):
    """The model's parameters from the sweeps, the pole bench's fit and the held levels."""
    levels, vdd = held.levels, setup.vdd
    values = {}
    t, stages = _windows(folder, "stages.txt", STAGE_VECTORS)

    # sum_n mirrors sum_p about its level, so vd is twice the step of sum_p
    window = ramp_window(t, 0)
    vd = 2 * (stages["v(sum_p)"][window] - levels["sum_p"])
    values.update(model.fit_spline(vd, stages["i(vh_o1p)"][window], -2 * SPAN_VD, 2 * SPAN_VD,
                                   "stage 1").parameters("t1"))

    window = ramp_window(t, 1)
    o1 = stages["v(o1p)"][window]
    values.update(model.fit_spline(o1, stages["i(vh_o2p)"][window], o1.min(), o1.max(),
                                   "stage 2").parameters("t2"))

    window = ramp_window(t, 2)
    o2 = stages["v(o2p)"][window]
    values.update(model.fit_spline(o2, stages["i(vh_sp)"][window], o2.min(), o2.max(),
                                   "stage 3").parameters("t3"))

    # pair: one ramp of s for each drain voltage
    s_q = held.s_q
    lo, hi = s_q - SPAN_S, s_q + SPAN_S
    pair = [ramp_window(t, 3 + index) for index in range(len(DRAIN_STEPS))]
    every = np.any(pair, axis=0)
    s, drain = stages["v(s_p)"][every], stages["v(outp)"][every]
    middle = pair[DRAIN_STEPS.index(0.0)]
    values.update(model.fit_spline(stages["v(s_p)"][middle], stages["i(vh_sp)"][middle], lo, hi,
                                   "pair current").parameters("h3"))
    values.update(model.fit_device(s, drain, stages[MP][every], lo, hi, levels["outp"], LEAST,
                                   "Mp").parameters("lp"))
    values.update(model.fit_device(s, drain, stages[MN][every], lo, hi, levels["outp"], LEAST,
                                   "Mn").parameters("ln"))

    samples = echoed(sweep_log, "charge")
    charge = model.charge(samples[:, 0], samples[:, 1])
    s_fine = np.linspace(samples[0, 0], samples[-1, 0], 400)
    values.update(model.fit_spline(s_fine, np.interp(s_fine, samples[:, 0], charge), lo, hi,
                                   "pair charge").parameters("q3"))
    c3 = float(echoed(sweep_log, "coupling")[0, 0])

    # Nodes o1 and o2 from the fit of the held admittances. Their columns of
    # the driving node (sum, o1) hold the stages' transconductance phase, not
    # a capacitance, so each node's own capacitance is its diagonal less its
    # Miller capacitor. The output row less the Miller capacitors is the
    # feedback side's load, mostly the parked range L capacitors in range H.
    G, C = systems.fits["dm"].conductance, systems.fits["dm"].capacitance
    sum_col, o1_col, o2_col, o3_col, out_col = range(5)
    o1_row, o2_row, o3_row, out_row = range(4)
    values.update({
        "g1": G[o1_row, o1_col], "c_o1": C[o1_row, o1_col] + C[o1_row, out_col], "v1": levels["o1p"],
        "g2": G[o2_row, o2_col], "c_o2": C[o2_row, o2_col] + C[o2_row, out_col], "v2": levels["o2p"],
        "c1": -C[o1_row, out_col], "c2": -C[o2_row, out_col], "c3": c3,
        "c_fb": C[out_row, out_col] + C[out_row, o1_col] + C[out_row, o2_col] - c3,
        "s_q": s_q, "v_out": levels["outp"], "i_least": LEAST,
    })

    # common-mode loop
    t, common = _windows(folder, "common.txt", COMMON_VECTORS)
    window = ramp_window(t, 0)
    vcm, sense = common["v(outp)"][window], common["i(vh_cmfb)"][window]
    sense = sense - np.interp(levels["outp"], vcm, sense)
    window = ramp_window(t, 1)
    cm_node, node = common["v(cm_fb)"][window], common["i(vh_cmfb)"][window]
    window = ramp_window(t, 2)
    cm_fold, fold = common["v(cm_ctrl)"][window], common["i(vh_o1p)"][window]
    values.update({
        "gm_cm": -model.slope_at(vcm, sense, levels["outp"], 0.02),
        "i_cm": (sense.max() - sense.min()) / 2,
        "k_ref": (levels["outp"] + levels["outn"]) / 2 / vdd,
        "g_cm": -model.slope_at(cm_node, node, levels["cm_ctrl"], 0.02),
        "c_cm": systems.common_loop.capacitance[0, 0],
        "v_cm": levels["cm_ctrl"],
        "gm_fold": -model.slope_at(cm_fold, fold, levels["cm_ctrl"], 0.02),
    })

    for name in ("g1", "g2", "c_o1", "c_o2", "c1", "c2", "c3", "c_fb", "g_cm", "c_cm", "i_cm", "gm_fold"):
        if not values[name] > 0:
            raise DataError(f"model parameter {name} = {values[name]:g} must be positive")
    if not values["gm_cm"] > 0:
        raise DataError(f"the common-mode sense rises with the output common mode ({values['gm_cm']:g} A/V)")
    return values


# the model and the transistors at one condition

def compile_model(setup, folder):
    if shutil.which("openvaf") is None:
        raise BenchError("openvaf is not on the path")
    done = subprocess.run(["openvaf", str(setup.root / VA), "-o", str(folder / "lednam.osdi")],
                          capture_output=True, text=True, timeout=300)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "lednam.osdi").is_file():
        raise BenchError(f"openvaf failed on {VA}, see {folder / 'openvaf.log'}")


def model_includes(setup, folder, fixture=True):
    lines = [f'.include "{setup.header}"', f'.include "{folder / "card.spice"}"',
             f'.include "{setup.root / WRAPPER}"']
    if fixture:
        lines.append(f'.include "{setup.root / "benches/fixture.spice"}"')
    return lines


def transistor_includes(setup):
    return polebench._includes(setup)


def bench_body(text, dut, core=None, osdi=True):
    """A plain deck without its title and includes, its device under test renamed."""
    lines = text.splitlines()
    body = []
    found = False
    for line in lines[1:]:
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".include":
            continue
        if key == "xdut":
            if core and words[-1] == "lednam_core":
                line = " ".join(words[:-1] + [core])
            elif words[-1] == "lednam":
                line = " ".join(words[:-1] + [dut])
            else:
                raise DataError(f"the device under test is {words[-1]}")
            found = True
        if key == ".control":
            body.append(line)
            if osdi:
                body.append("pre_osdi lednam.osdi")
            continue
        # The model's own operating point converges, and its transient one
        # did not in range L.
        if key == "optran" and osdi:
            continue
        body.append(line)
    if not found:
        raise DataError("the bench deck has no Xdut line")
    return body


def tone_deck(setup, includes, dut, f0, amplitude, range_h, record, osdi):
    """The thd_h deck at another tone, amplitude and range."""
    text = (setup.root / "benches/thd_h.sp").read_text()
    text = re.sub(r"sin\(0\.9 0\.505 100k\)", f"sin(0.9 {amplitude:.6g} {f0:.6g})", text)
    text = re.sub(r"sin\(0\.9 -0\.505 100k\)", f"sin(0.9 {-amplitude:.6g} {f0:.6g})", text)
    text = text.replace(".param range_h=1", f".param range_h={int(range_h)}")
    text = text.replace("Rl outp outn 100", "Rl outp outn {range_h*100 + (1-range_h)*600}")
    text = text.replace("Clp outp 0 100p", "Clp outp 0 {range_h*100p}")
    text = text.replace("Cln outn 0 100p", "Cln outn 0 {range_h*100p}")
    periods, settle = record
    step = min(100e-9, 1e-3 / f0)
    stop = settle + periods / f0
    text = re.sub(r"^tran .*$", f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", text, flags=re.M)
    if f"{f0:.6g}" not in text or "tran " not in text:
        raise DataError("benches/thd_h.sp is not in the form that the model bench rewrites")
    return "\n".join(["Lednam model bench: tone", *includes, *bench_body(text, dut, osdi=osdi), ""])


def run_tone(folder, name, deck, f0, periods, vdd):
    (folder / f"{name}.sp").write_text(deck)
    run_ngspice(folder, f"{name}.sp", f"{name}.log")
    record = folder / f"{name}.txt"
    (folder / "thd.txt").replace(record)
    data, t, output, common = post._outputs(record, ["v(inp)", "v(inn)"])
    start = t[-1] - periods / f0
    fault = bench_io.common_mode_fault(wave.mean(t, common, start, t[-1]), vdd, f" in the {name} run")
    if fault:
        raise OffOperatingPoint(fault)
    return spectrum.analyse(t, output, f0, periods)


def loop_deck(setup, folder, cload, range_h):
    text = (setup.root / "benches/loop.sp").read_text()
    text = re.sub(r"^\.param range_h=1 cload=100p", f".param range_h={int(range_h)} cload={cload:g}",
                  text, flags=re.M)
    if f"cload={cload:g}" not in text:
        raise DataError("benches/loop.sp is not in the form that the model bench rewrites")
    return "\n".join(["Lednam model bench: loop", *model_includes(setup, folder, fixture=False),
                      *bench_body(text, "lednam_model", core="lednam_model_global"), ""])


def model_margin(setup, folder, cload=100e-12, range_h=True):
    (folder / "loop.sp").write_text(loop_deck(setup, folder, cload, range_h))
    run_ngspice(folder, "loop.sp", "loop.log")
    f, ratio = post.return_ratio(folder / "loop_dm.txt", "dm")
    return loop.outer_margin(f, ratio)


# extraction, shared with the sweeps

def environment(range_h):
    """signoff's run at the range asked for.

    The model_agree row has no range of its own, so SIGNOFF_RANGE_H may be
    missing, and the range goes into every deck as a .param.
    """
    return polebench._environment(range_h, ("benches/thd_h.sp", "benches/loop.sp", VA, WRAPPER))


def with_range(deck, range_h):
    """The deck with range_h set after its title line."""
    title, _, rest = deck.partition("\n")
    return f"{title}\n.param range_h={int(range_h)}\n{rest}"


def extract(setup):
    folder = setup.folder
    (folder / "op.sp").write_text(with_range(polebench.operating_deck(setup), setup.range_h))
    run_ngspice(folder, "op.sp", "op.log")
    levels = polebench.read_levels(folder / "levels.txt", setup.vdd)

    (folder / "open.sp").write_text(with_range(polebench.open_deck(setup, levels), setup.range_h))
    run_ngspice(folder, "open.sp", "open.log")
    f, differential = polebench.read_admittance(folder, "dm")
    _, common = polebench.read_admittance(folder, "cm")
    systems = polebench.build_systems(f, differential, common)

    (folder / "held.sp").write_text(with_range(level_deck(setup, levels), setup.range_h))
    run_ngspice(folder, "held.sp", "held.log")
    held = read_held((folder / "held.log").read_text(), levels)

    (folder / "sweep.sp").write_text(with_range(sweep_deck(setup, held), setup.range_h))
    run_ngspice(folder, "sweep.sp", "sweep.log")
    (folder / "common.sp").write_text(with_range(common_deck(setup, held), setup.range_h))
    run_ngspice(folder, "common.sp", "common.log")

    values = fit(setup, held, systems, folder, (folder / "sweep.log").read_text())
    card = model.model_card(CARD, values)
    card += f".param model_rin={held.rin:.10g} model_rf={held.rf:.10g}\n"
    (folder / "card.spice").write_text(card)
    compile_model(setup, folder)
    return held, values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lednam.modelbench",
                                     description="Fit the Lednam model and compare its THD with the transistors.")
    parser.add_argument("--f0", type=post._positive, required=True, help="tone frequency (Hz)")
    parser.add_argument("--periods", type=post._count, required=True, help="whole periods analysed")
    args = parser.parse_args(argv)
    try:
        setup = environment(range_h=True)
        extract(setup)
        margin = model_margin(setup, setup.folder)
        record = (args.periods, max(4e-6, 0.1 / args.f0))
        amplitude = 0.505
        transistors = run_tone(setup.folder, "tone_transistors",
                               tone_deck(setup, transistor_includes(setup), "lednam",
                                         args.f0, amplitude, True, record, False),
                               args.f0, args.periods, setup.vdd)
        figures = [("pm_model_deg", margin.phase_deg), ("thd_transistor_dbc", transistors.thd_dbc),
                   ("h3_transistor_dbc", 20 * np.log10(transistors.harmonics[3] / transistors.amplitude))]

        # A model that leaves its operating point on the tone (an unstable
        # one, for example) has no THD to compare, so the bench prints its
        # margin alone and model_agree stays without a value.
        try:
            modelled = run_tone(setup.folder, "tone_model",
                                tone_deck(setup, model_includes(setup, setup.folder), "lednam_model",
                                          args.f0, amplitude, True, record, True),
                                args.f0, args.periods, setup.vdd)
        except OffOperatingPoint as error:
            print(f"lednam.modelbench: no model THD, {error}", file=sys.stderr)
            return emit("lednam.modelbench", figures)
    except (BenchError, DataError, OSError, subprocess.TimeoutExpired) as error:
        print(f"lednam.modelbench: {error}", file=sys.stderr)
        return 1

    return emit("lednam.modelbench", [
        ("thd_err_db", abs(modelled.thd_dbc - transistors.thd_dbc)),
        ("thd_model_dbc", modelled.thd_dbc),
        ("h3_model_dbc", 20 * np.log10(modelled.harmonics[3] / modelled.amplitude)),
        *figures,
    ])


if __name__ == "__main__":
    sys.exit(main())
