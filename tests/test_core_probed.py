"""The probed bench netlist must stay the core with its loops brought out."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# pins of the probed copy, by the core's node that each one replaces
RENAMED = {
    "Xfb": {"fbp": "rfp", "fbn": "rfn"},
    "Xcomp": {"o1p": "m1p", "o2p": "m2p", "c3p": "m3p", "o3p": "mx3p",
              "o1n": "m1n", "o2n": "m2n", "c3n": "m3n", "o3n": "mx3n"},
}


def instances(path, name):
    """Instance lines of one subcircuit, as lists of words, by instance name."""
    lines = Path(path).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside = False
    found = {}
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return found
        elif inside and words[0][0] in "Xx":
            found[words[0]] = words[1:]
    raise ValueError(f"no whole subcircuit {name} in {path}")


def renamed(core):
    out = {}
    for name, words in core.items():
        table = RENAMED.get(name, {})
        out[name] = [table.get(word, word) for word in words]
    return out


def test_probed_core_matches_the_core():
    core = instances(ROOT / "circuit/lednam_core.spice", "lednam_core")
    probed = instances(ROOT / "benches/core_probed.spice", "lednam_core_probed")
    assert probed == renamed(core)


def test_a_changed_core_is_seen(tmp_path):
    text = (ROOT / "circuit/lednam_core.spice").read_text()
    changed = tmp_path / "core.spice"
    changed.write_text(text.replace("Xs2n o1n o2n", "Xs2n o1n o2p"))
    probed = instances(ROOT / "benches/core_probed.spice", "lednam_core_probed")
    assert probed != renamed(instances(changed, "lednam_core"))


def test_a_missing_subcircuit_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(ValueError):
        instances(empty, "lednam_core")
