import importlib.util
import os
import re
from pathlib import Path

import pytest

from astriq.ngspice import run_deck

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("merge_varactors", ROOT / "tools" / "merge_varactors.py")
merge_varactors = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_varactors)

NETLIST = """* qvco_core, extracted by Magic
.subckt qvco_core vdd vss a b
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 g1 b vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
X2 g2 b vss sky130_fd_pr__cap_var_lvt w=12 l=0.5
X3 g1 b vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
X4 g1 b vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
C0 g1 vss 1.5f
.ends
.subckt other x y
X9 x y vss sky130_fd_pr__cap_var_lvt w=16 l=0.5
.ends
"""


def test_parallel_units_become_one_instance():
    text, before, after = merge_varactors.merge(NETLIST, "qvco_core")
    assert (before, after) == (4, 2)
    lines = text.splitlines()
    assert "X1 g1 b vss sky130_fd_pr__cap_var_lvt w=16 l=0.5 m=3" in lines
    assert "X2 g2 b vss sky130_fd_pr__cap_var_lvt w=12 l=0.5 m=1" in lines
    # the transistor and the wiring capacitance stay, and so does the other cell
    assert "X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15" in lines
    assert "C0 g1 vss 1.5f" in lines
    assert "X9 x y vss sky130_fd_pr__cap_var_lvt w=16 l=0.5" in lines
    assert lines.index("X1 g1 b vss sky130_fd_pr__cap_var_lvt w=16 l=0.5 m=3") < lines.index(".ends")


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.replace("qvco_core", "core"), "no .subckt qvco_core"),
    (NETLIST.replace("w=12 l=0.5", "w=12 l=0.5 m=2"), "other than w and l"),
    (NETLIST.replace("w=12 l=0.5", "w=12\n+ l=0.5"), "a continuation line"),
    (NETLIST.replace("X2 g2 b vss", "X2 g2 b"), "unparsed varactor line"),
    (NETLIST.replace("w=12 l=0.5", "w=12 0.5"), "unparsed parameter"),
    (re.sub(r"(?m)^X[1-4] .*\n", "", NETLIST), "no sky130_fd_pr__cap_var_lvt in qvco_core"),
])
def test_netlists_that_cannot_be_merged(netlist, message):
    with pytest.raises(merge_varactors.MergeError, match=message):
        merge_varactors.merge(netlist, "qvco_core")


def test_kit_model_missing(tmp_path):
    with pytest.raises(merge_varactors.MergeError, match="no such file"):
        merge_varactors.kit_model(tmp_path)


# Four units against one instance with m=4 at the same bias, in the kit's own model.
AC_DECK = """m on the kit varactor
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
vg1 g1 0 dc {vg} ac 1
vw1 w1 0 dc 0.3
x0 g1 w1 0 sky130_fd_pr__cap_var_lvt w=16 l=0.5 m=4
vg2 g2 0 dc {vg} ac 1
vw2 w2 0 dc 0.3
{units}
.control
ac lin 3 1e9 10e9
let error = mag(i(vg1) - i(vg2)) / mag(i(vg2))
let size = mag(i(vg2))
print error size
.endc
.end
"""


@pytest.mark.parametrize("vg", [0.0, 0.6, 1.2])
def test_m_equals_parallel_units_in_ngspice(tmp_path, vg):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    units = "\n".join(f"x{n} g2 w2 0 sky130_fd_pr__cap_var_lvt w=16 l=0.5" for n in range(1, 5))
    log = run_deck(tmp_path, "m.spice", AC_DECK.format(pdk=pdk, vg=vg, units=units))
    rows = re.findall(r"(?m)^\d+\s+[-+.\deE]+\s+([-+.\deE]+)\s+([-+.\deE]+)\s*$", log)
    assert len(rows) == 3, log
    for error, size in rows:
        assert float(error) < 1e-6
        assert float(size) > 1e-4
