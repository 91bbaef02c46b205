"""Pole spacing of the driver from block simulations of its stages.

A diagnostic that names the stage of each pole, run outside CI as the bench
pole_stages of benches/pole_stages.toml (make pole-stages). Its four-node
half circuit folds the cascode source c3 and the Mn gate gn into its fit,
so the locked figure pole_ratio comes from the whole driver instead, in
benches/poles.sp and lednam.ratfit. The model bench builds on its decks.
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench_io, poles, wave
from .bench_io import emit
from .wave import DataError

NODES = ("o1", "o2", "o3", "out")
SIDES = ("p", "n")
SETTLE_LIMIT = 1e-3

# half-circuit loads
LINE_OHM = {True: 100.0, False: 600.0}
CLOAD = 100e-12
CLOAD_HIGH = 200e-12

# operating point: closed loop, then the mean of the record's last part
SETTLE_TIME = 10e-6
LEVEL_WINDOW = 2e-6
LEVELS = {
    "sum_p": "v(xdut.xcore.sum_p)", "sum_n": "v(xdut.xcore.sum_n)",
    "o1p": "v(xdut.xcore.o1p)", "o1n": "v(xdut.xcore.o1n)",
    "o2p": "v(xdut.xcore.o2p)", "o2n": "v(xdut.xcore.o2n)",
    "o3p": "v(xdut.xcore.o3p)", "o3n": "v(xdut.xcore.o3n)",
    "outp": "v(outp)", "outn": "v(outn)",
    "cm_ctrl": "v(xdut.xcore.cm_ctrl)",
}

# AC sweep, and where G and C are read and checked
SWEEP = "dec 10 1k 1g"
F_FIT = 10e3
F_CHECK = 10e6

OPTRAN = "optran 0 0 0 100n 100u 0"
LOG_ERRORS = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
    r"unable to open|singular matrix|cannot compute|could not find", re.I)


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Setup:
    folder: Path
    root: Path
    header: Path
    netlist: Path
    vdd: float
    range_h: bool


def _environment(range_h=None, parts=()):
    """The run's folder, supplies and netlists from signoff.

    The range comes from SIGNOFF_RANGE_H, or is given by a bench that runs
    one range of its own, which SIGNOFF_RANGE_H must then match if it is set.
    parts are project files that the bench needs besides the circuits.
    """
    values = {}
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    if range_h is None:
        needed += ("SIGNOFF_RANGE_H",)
    for name in needed:
        values[name] = os.environ.get(name)
        if not values[name]:
            raise DataError(f"{name} is not set")
    folder = bench_io.folder()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise DataError(f"{name} {values[name]} is not a file")
    vdd = bench_io.positive("SIGNOFF_VDD")
    if range_h is None:
        range_h = bench_io.range_h()
    elif os.environ.get("SIGNOFF_RANGE_H") is not None and bench_io.range_h() != range_h:
        raise DataError("SIGNOFF_RANGE_H differs from the range that the bench runs")

    # commands start in the project's root, which may be a fault's copy
    root = Path.cwd()
    for part in ("circuit/lednam.spice", "circuit/lednam_core.spice", "benches/fixture.spice", *parts):
        if not (root / part).is_file():
            raise DataError(f"{root / part} not found, run from the project's root")
    return Setup(folder, root, Path(values["SIGNOFF_HEADER"]).resolve(),
                 Path(values["SIGNOFF_NETLIST"]).resolve(), vdd, range_h)


def _includes(setup):
    return [
        f'.include "{setup.header}"',
        f'.include "{setup.netlist}"',
        f'.include "{setup.root / "circuit/lednam.spice"}"',
        f'.include "{setup.root / "benches/fixture.spice"}"',
    ]


def run_ngspice(folder, deck, log):
    """Run one deck in batch and fail on any error in its log."""
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=1800)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck} ran longer than 30 minutes") from None
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    found = [line.strip() for line in text.splitlines() if LOG_ERRORS.search(line)]
    if done.returncode != 0 or found:
        reason = found[0][:160] if found else f"exit status {done.returncode}"
        raise BenchError(f"{deck}: ngspice failed ({reason}), see {folder / log}")


# closed-loop operating point

def operating_deck(setup):
    vectors = " ".join(LEVELS.values())
    return "\n".join([
        "Lednam poles: closed-loop operating point",
        *_includes(setup),
        "",
        "* supplies and inputs idle at 0.9 V through 100 ohm",
        "Vdd vdd 0 {vdd}",
        "Vddo vddo 0 {vdd}",
        "Vinp inp_s 0 0.9",
        "Vinn inn_s 0 0.9",
        "Rsp inp_s inp 100",
        "Rsn inn_s inn 100",
        "",
        "* the range's load, 100 pF per output",
        "Rl outp outn {range_h*100 + (1-range_h)*600}",
        "Clp outp 0 100p",
        "Cln outn 0 100p",
        "",
        "Xdut inp inn outp outn mode ibias vdd vddo 0 lednam",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        OPTRAN,
        f"save {vectors}",
        f"tran 20n {SETTLE_TIME:g} 0 20n",
        f"wrdata levels.txt {vectors}",
        ".endc",
        ".end",
        "",
    ])


def read_levels(path, vdd):
    """Settled node levels, the mean over the end of the record."""
    data = wave.read(path, list(LEVELS.values()), scale="time")
    t = data["time"]
    start = t[-1] - LEVEL_WINDOW
    levels = {}
    for name, vector in LEVELS.items():
        window = data[vector][t >= start]
        if np.ptp(window) > SETTLE_LIMIT:
            raise BenchError(f"{name} moves by {1e3 * np.ptp(window):.2f} mV over the last "
                             f"{1e6 * LEVEL_WINDOW:g} us, the loop has not settled")
        levels[name] = wave.mean(t, data[vector], start, t[-1])

    fault = bench_io.common_mode_fault((levels["outp"] + levels["outn"]) / 2, vdd)
    if fault:
        raise BenchError(fault)
    return levels


# open stages

def _core_body(text):
    body = re.search(r"(?ims)^\.subckt\s+lednam_core\b.*?$(.*?)^\.ends\b", text)
    if not body:
        raise DataError("lednam_core not found in circuit/lednam_core.spice")
    return [line.split() for line in body[1].splitlines() if line.strip() and not line.startswith("*")]


def _grounded(nodes):
    return ["0" if node.lower() == "vss" else node for node in nodes]


def core_wire_loads(text):
    """Capacitor lines of lednam_core, the estimated wire loads."""
    return [" ".join([words[0], *_grounded(words[1:3]), *words[3:]])
            for words in _core_body(text) if words[0][0] in "cC"]


# The wrapper ties fbp and fbn to the outputs. The CMFB drives its own node
# so that the common-mode loop can be held open there.
OUTPUT_PINS = {"fbp": "outp", "fbn": "outn"}
CMFB_PINS = {"cm_ctrl": "cm_fb"}


# Rin and Rf stay out, because the held nodes set their currents.
FEEDBACK_CELL = "lednam_feedback"


def core_blocks(text):
    """Block instances of lednam_core as it wires them, without Rin and Rf."""
    lines = []
    for words in _core_body(text):
        cell = words[-1]
        if words[0][0] not in "xX" or not cell.startswith("lednam_") or cell == FEEDBACK_CELL:
            continue
        nodes = [OUTPUT_PINS.get(node, node) for node in _grounded(words[1:-1])]
        if cell == "lednam_cmfb":
            nodes = [CMFB_PINS.get(node, node) for node in nodes]
        lines.append(" ".join([words[0], *nodes, cell]))
    if not lines:
        raise DataError("lednam_core has no block instances")
    return lines


def holding_sources(levels):
    lines = []
    for node in ("sum", *NODES):
        for side in SIDES:
            name = f"{node}_{side}" if node == "sum" else f"{node}{side}"
            lines.append(f"Vh_{node}{side} {name} 0 dc {levels[name]:.10g} ac 0")

    # the input stage's cm_ctrl pin and the CMFB output are held apart
    lines.append(f"Vh_cm cm_ctrl 0 dc {levels['cm_ctrl']:.10g} ac 0")
    lines.append(f"Vh_cmfb cm_fb 0 dc {levels['cm_ctrl']:.10g} ac 0")
    return lines


# Each column is one AC run. dm drives the p and n sources of a node in
# antiphase and cm in phase. The cm column drives both cm_ctrl sources.
COLUMNS = {
    "dm": ("sum", "o1", "o2", "o3", "out"),
    "cm": ("o1", "o2", "o3", "out", "cm"),
}
CURRENTS = ["i(vh_o1p)", "i(vh_o2p)", "i(vh_o3p)", "i(vh_outp)", "i(vh_cm)", "i(vh_cmfb)"]


def _sources(mode, node):
    if node == "cm":
        return [("vh_cm", 0), ("vh_cmfb", 0)]
    return [(f"vh_{node}p", 0), (f"vh_{node}n", 180 if mode == "dm" else 0)]


def stimulus_control():
    """Control lines of the AC runs, one wrdata file per column."""
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for mode, nodes in COLUMNS.items():
        for node in nodes:
            sources = _sources(mode, node)
            for source, phase in sources:
                lines.append(f"alter @{source}[acmag] = 1")
                if phase:
                    lines.append(f"alter @{source}[acphase] = {phase}")
            lines.append(f"ac {SWEEP}")
            lines.append(f"wrdata {mode}_{node}.txt {' '.join(CURRENTS)}")
            for source, phase in sources:
                lines.append(f"alter @{source}[acmag] = 0")
                if phase:
                    lines.append(f"alter @{source}[acphase] = 0")
    return lines


def open_deck(setup, levels):
    core = (setup.root / "circuit/lednam_core.spice").read_text()
    return "\n".join([
        "Lednam poles: open stages with every node held",
        *_includes(setup),
        "",
        "Vdd vdd 0 {vdd}",
        "Vddo vddo 0 {vdd}",
        "",
        "* blocks as wired in lednam_core, the CMFB output on its own node",
        *core_blocks(core),
        "",
        "* wire loads of lednam_core",
        *core_wire_loads(core),
        "",
        "* every node held at its closed-loop level",
        *holding_sources(levels),
        "",
        ".control",
        "set num_threads=1",
        OPTRAN,
        *stimulus_control(),
        ".endc",
        ".end",
        "",
    ])


def read_admittance(folder, mode):
    """Y[frequency, row, column] of one mode from its column files.

    Rows are o1, o2, o3 and out of the p side, then cm_ctrl with both of its
    sources. ngspice counts a source's current from its positive node into
    the source, which is the current the circuit draws from the node.
    """
    f = None
    columns = []
    for node in COLUMNS[mode]:
        name = f"{mode}_{node}.txt"
        data = wave.read(folder / name, CURRENTS, scale="frequency")
        if f is None:
            f = data["frequency"]
        elif len(data["frequency"]) != len(f) or not np.allclose(data["frequency"], f, rtol=1e-9):
            raise DataError(f"{name}: frequencies differ from the first column's")
        for current in CURRENTS:
            if not np.iscomplexobj(data[current]):
                raise DataError(f"{name}: {current} is not complex, not an AC record")
        rows = [data[current] for current in CURRENTS[:4]]
        rows.append(data["i(vh_cm)"] + data["i(vh_cmfb)"])
        columns.append(np.stack(rows, axis=-1))
    return f, -np.stack(columns, axis=-1)


# poles

@dataclass(frozen=True)
class Systems:
    differential: poles.NodalSystem
    common: poles.NodalSystem
    common_loop: poles.NodalSystem
    fits: dict


ROWS = (*NODES, "cm_ctrl")


def build_systems(f, differential, common):
    """Fitted half circuits of both modes and the open common-mode loop.

    The differential source is the sum column. The common-mode loop is
    broken at the CMFB input, so its source is the CMFB's current into
    cm_ctrl per volt of output, and cm_ctrl is its fifth node.
    """
    dm = poles.fit_admittance(f, differential[:, :4, :], F_FIT, F_CHECK)
    cm = poles.fit_admittance(f, common, F_FIT, F_CHECK)

    half = poles.NodalSystem(dm.conductance[:, 1:], dm.capacitance[:, 1:],
                             -dm.conductance[:, 0], -dm.capacitance[:, 0])

    G, C = cm.conductance, cm.capacitance
    common_half = poles.NodalSystem(G[:4, :4], C[:4, :4], np.zeros(4))

    # loop nodes cm_ctrl, o1, o2, o3, out
    order = [4, 0, 1, 2, 3]
    G_loop = G[np.ix_(order, order)]
    C_loop = C[np.ix_(order, order)]
    source_g = np.zeros(5)
    source_c = np.zeros(5)
    source_g[0], source_c[0] = -G_loop[0, 4], -C_loop[0, 4]
    G_loop[0, 4] = 0
    C_loop[0, 4] = 0
    loop = poles.NodalSystem(G_loop, C_loop, source_g, source_c)
    return Systems(half, common_half, loop, {"dm": dm, "cm": cm})


def figures(systems, range_h):
    g_line = 2 / LINE_OHM[range_h]
    main = poles.summary(systems.differential.loaded(g_line, CLOAD))
    heavy = poles.summary(systems.differential.loaded(g_line, CLOAD_HIGH))

    # The common-mode loop sees its output through a feedback factor of 1,
    # so its unity-gain frequency is the loop's own crossover.
    cm_unity = poles.unity(systems.common_loop.loaded(0, CLOAD))
    common = poles.summary(systems.common.loaded(0, CLOAD), unity_hz=cm_unity)
    cm_node = systems.common_loop.conductance[0, 0] / (2 * np.pi * systems.common_loop.capacitance[0, 0])

    hand = poles.half_circuit(systems.differential, g_line, CLOAD)
    estimate = poles.textbook(hand)

    result = [
        ("ratio_min", main.spacing),
        ("ratio_200p", heavy.spacing),
        ("ratio_cm", common.spacing),
        ("ft_mhz", main.unity_hz / 1e6),
        ("ft_200p_mhz", heavy.unity_hz / 1e6),
        ("ft_cm_mhz", cm_unity / 1e6),
        ("p1_hz", main.magnitudes_hz[0]),
    ]
    for index, root in enumerate(main.poles_hz[1:], 2):
        result.append((f"p{index}_mhz", abs(root) / 1e6))
    for index, root in enumerate(main.poles_hz, 1):
        result.append((f"p{index}_damping", -root.real / abs(root)))
    for index, root in enumerate(heavy.poles_hz[1:], 2):
        result.append((f"p{index}_200p_mhz", abs(root) / 1e6))
    for index, root in enumerate(common.poles_hz[1:], 2):
        result.append((f"p{index}_cm_mhz", abs(root) / 1e6))
    result += [
        ("cm_ctrl_mhz", cm_node / 1e6),
        ("ft_hand_mhz", estimate["unity"] / 1e6),
        ("f2_hand_mhz", estimate["f2"] / 1e6),
        ("f3_hand_mhz", estimate["f3"] / 1e6),
        ("f4_hand_mhz", estimate["f4"] / 1e6),
        ("gm1_ma_per_v", 1e3 * hand.gm1),
        ("gm2_ma_per_v", 1e3 * hand.gm2),
        ("gm3_ma_per_v", 1e3 * hand.gm3),
        ("gm_p_ma_per_v", 1e3 * hand.gmp),
        ("gm_n_ma_per_v", 1e3 * hand.gmn),
        ("c1_pf", 1e12 * hand.cc1),
        ("c2_pf", 1e12 * hand.cc2),
        ("c3_pf", 1e12 * hand.cc3),
        ("fit_err_pct", 100 * systems.fits["dm"].error),
        ("fit_err_cm_pct", 100 * systems.fits["cm"].error),
    ]
    return result


def _matrix_text(name, matrix, scale, unit):
    rows = [f"{name} ({unit})"]
    rows += ["  " + " ".join(f"{value / scale:11.4g}" for value in row) for row in np.atleast_2d(matrix)]
    return "\n".join(rows)


def report(systems):
    """The fitted matrices and the worst fit errors, for the run's folder."""
    parts = []
    for mode, fit in systems.fits.items():
        row, column = fit.worst
        parts.append(f"{mode} fit at {fit.f_fit:g} Hz, worst error {100 * fit.error:.2f}% at "
                     f"{fit.f_check:g} Hz in row {ROWS[row]}, column {COLUMNS[mode][column]}")
    for title, system in (("differential half circuit, nodes o1 o2 o3 out", systems.differential),
                          ("open common-mode loop, nodes cm_ctrl o1 o2 o3 out", systems.common_loop)):
        parts += [
            title,
            _matrix_text("G", system.conductance, 1e-6, "uS"),
            _matrix_text("C", system.capacitance, 1e-15, "fF"),
            _matrix_text("source g", system.source_g, 1e-6, "uS"),
            _matrix_text("source c", system.source_c, 1e-15, "fF"),
        ]
    return "\n".join(parts) + "\n"


def main():
    try:
        setup = _environment()

        (setup.folder / "op.sp").write_text(operating_deck(setup))
        run_ngspice(setup.folder, "op.sp", "op.log")
        levels = read_levels(setup.folder / "levels.txt", setup.vdd)

        (setup.folder / "open.sp").write_text(open_deck(setup, levels))
        run_ngspice(setup.folder, "open.sp", "open.log")
        f, differential = read_admittance(setup.folder, "dm")
        f_cm, common = read_admittance(setup.folder, "cm")
        if len(f_cm) != len(f) or not np.allclose(f_cm, f, rtol=1e-9):
            raise DataError("the dm and cm sweeps have different frequencies")

        systems = build_systems(f, differential, common)
        (setup.folder / "poles.txt").write_text(report(systems))
        result = figures(systems, setup.range_h)
    except (BenchError, DataError, OSError) as error:
        print(f"lednam.polebench: {error}", file=sys.stderr)
        return 1

    return emit("lednam.polebench", result)


if __name__ == "__main__":
    sys.exit(main())
