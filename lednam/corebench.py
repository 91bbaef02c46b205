"""Benches that read output-device currents, run on the schematic of lednam_core.

An extracted netlist renumbers its devices, so the drain currents of Mp and
Mn can only be probed by name in the schematic. These benches take the
plain deck, put a renamed copy of the schematic core in place of the cell
that signoff supplies, and hand the record to the same post-processing.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from . import bench_io, post
from .bench_io import emit
from .polebench import BenchError, run_ngspice
from .wave import DataError

CORE = "lednam_core"
WRAPPER = "lednam"
SUFFIX = "_schematic"

MP = ("@m.xdut.xcore.xoutp.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]",
      "@m.xdut.xcore.xoutn.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]")
MN = (post.MN_P, post.MN_N)


def schematic_core(core_text, wrapper_text):
    """The schematic core and its wrapper under names that no extracted cell has."""
    text = re.sub(rf"\b{CORE}\b", CORE + SUFFIX, core_text)
    wrapper = re.sub(rf"^(\.subckt|\.ends)\s+{WRAPPER}\b", rf"\1 {WRAPPER}{SUFFIX}", wrapper_text,
                     flags=re.M | re.I)
    if CORE + SUFFIX not in text or f"{WRAPPER}{SUFFIX}" not in wrapper:
        raise DataError(f"{CORE} or {WRAPPER} not found in the circuit files")
    return text + "\n" + re.sub(rf"\b{CORE}\b", CORE + SUFFIX, wrapper)


def schematic_deck(bench_text, includes, core_file, fixture_file, extra=()):
    """The plain deck with the schematic core, and extra vectors saved and written."""
    lines = bench_text.splitlines()
    if not lines:
        raise DataError("the bench deck is empty")
    body = []
    found = {"core": False, "dut": False, "save": False, "wrdata": False}
    for line in lines[1:]:
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".include" and words[1].endswith("lednam.spice"):
            line = f'.include "{core_file}"'
            found["core"] = True
        elif key == ".include" and words[1].endswith("fixture.spice"):
            line = f'.include "{fixture_file}"'
        elif key == ".include":
            raise DataError(f"unexpected include in the bench: {line}")
        elif key == "xdut":
            if words[-1] != WRAPPER:
                raise DataError(f"the device under test is {words[-1]}, not {WRAPPER}")
            line = " ".join(words[:-1] + [WRAPPER + SUFFIX])
            found["dut"] = True
        elif key in ("save", "wrdata") and extra:
            line = " ".join([line.rstrip(), *extra])
            found[key] = True
        body.append(line)
    missing = [name for name, seen in found.items() if not seen and (extra or name in ("core", "dut"))]
    if missing:
        raise DataError(f"the bench deck has no {', '.join(missing)} line")
    return "\n".join([lines[0] + ", schematic core", *includes, *body, ""])


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m lednam.corebench",
                                     description="Run a Lednam bench on the schematic core.")
    benches = parser.add_subparsers(dest="bench", required=True, metavar="BENCH")

    command = benches.add_parser("iq", help="output-stage quiescent current, benches/iq.sp")
    command.add_argument("--nominal-h", type=post._positive, required=True, help="Mn current in range H (A)")
    command.add_argument("--nominal-l", type=post._positive, required=True, help="Mn current in range L (A)")
    command.add_argument("--window", type=post._positive, required=True, help="averaging window (s)")
    command.set_defaults(deck="iq.sp", extra=(), handler=post.quiescent,
                         mn_p=post.MN_P, mn_n=post.MN_N)

    command = benches.add_parser("floor", help="least output-device current on the tone of benches/thd_h.sp")
    command.add_argument("--f0", type=post._positive, required=True, help="tone frequency (Hz)")
    command.add_argument("--periods", type=post._count, required=True, help="whole periods at the record end")
    command.set_defaults(deck="thd_h.sp", extra=MP + MN, handler=post.floor, mp=MP, mn=MN)
    return parser


def _environment():
    values = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    for name, value in values.items():
        if not value or not Path(value).is_file():
            raise DataError(f"{name} is not set to a file")
    root = Path.cwd()
    for part in ("circuit/lednam.spice", "circuit/lednam_core.spice", "benches/fixture.spice"):
        if not (root / part).is_file():
            raise DataError(f"{root / part} not found, run from the project's root")
    return root, [f'.include "{Path(values[name]).resolve()}"' for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")]


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        root, includes = _environment()
        folder = bench_io.folder()
        core = folder / "core_schematic.spice"
        core.write_text(schematic_core((root / "circuit/lednam_core.spice").read_text(),
                                       (root / "circuit/lednam.spice").read_text()))
        deck = schematic_deck((root / "benches" / args.deck).read_text(), includes, core,
                              root / "benches/fixture.spice", args.extra)
        (folder / "run_schematic.sp").write_text(deck)
        run_ngspice(folder, "run_schematic.sp", "run_schematic.log")
        bench = post.Bench(folder, bench_io.positive("SIGNOFF_VDD"))
        figures = args.handler(args, bench)
    except (BenchError, DataError, post.OperatingPointError, OSError) as error:
        print(f"lednam.corebench {args.bench}: {error}", file=sys.stderr)
        return 1

    return emit(f"lednam.corebench {args.bench}", figures)


if __name__ == "__main__":
    sys.exit(main())
