"""Joined clamp fingers of the kit's analog pad"""

import os
import re
from collections import Counter

import pytest

from bench import testpath as tp

KIT_IO = "ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"


def widths(bodies, names):
    """Total MOS width times m, by model, gate, bulk and the pair of channel nets."""
    total = Counter()
    for name in names:
        for line in bodies[name]:
            words = line.split()
            positional = [w for w in words[1:] if "=" not in w]
            if len(positional) != 5 or not tp.MOS.match(positional[4]):
                continue
            drain, gate, source, bulk, model = positional
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            width = float(re.sub(r"u[m]?$", "", params["w"]))
            total[model, gate, bulk, frozenset((drain, source)), params["l"]] += width * int(params.get("m", 1))
    return total


@pytest.fixture
def kit_io():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = os.path.join(root, KIT_IO)
    assert os.path.isfile(path), f"no kit IO netlist at {path}"
    return path


def test_clamps_keep_their_width(kit_io, tmp_path):
    print(f"joining the clamps of {tp.PAD} from {kit_io}")
    path, name = tp.joined_pad(kit_io, str(tmp_path))
    assert name == tp.PAD + "_joined"
    kit = tp.subcircuits(open(kit_io).read())
    joined = tp.subcircuits(open(path).read())
    clamps = [w for line in kit[tp.PAD] for w in line.split()[-1:] if "Clamp" in w]
    assert len(clamps) == 2
    print("clamps:", ", ".join(clamps))
    before = widths(kit, clamps)
    after = widths(joined, [c + "_joined" for c in clamps])
    assert before == pytest.approx(after)
    devices = sum(1 for c in clamps for line in joined[c + "_joined"] if "sg13_hv_" in line)
    assert devices == 2


def test_other_lines_kept(kit_io, tmp_path):
    print("every line of the pad other than the clamp fingers is kept")
    path, name = tp.joined_pad(kit_io, str(tmp_path))
    kit = tp.subcircuits(open(kit_io).read())
    joined = tp.subcircuits(open(path).read())
    for clamp in ("sg13g2_Clamp_N20N0D", "sg13g2_Clamp_P20N0D"):
        kept = [line for line in kit[clamp] if "sg13_hv_" not in line]
        renamed = [line.replace(clamp, clamp + "_joined") for line in kept]
        assert [line for line in joined[clamp + "_joined"] if "sg13_hv_" not in line] == renamed
    assert [line.split()[-1] for line in joined[name][1:-1]] == [
        word + "_joined" if "Clamp" in word else word for word in (line.split()[-1] for line in kit[tp.PAD][1:-1])]


def test_pad_missing_is_refused(tmp_path):
    print("a netlist without the pad stops the bench")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nokit_pad a b\nr1 a b 1k\n.ends nokit_pad\n")
    with pytest.raises(SystemExit):
        tp.joined_pad(str(netlist), str(tmp_path))
