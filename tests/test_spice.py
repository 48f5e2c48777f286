import pytest

from pa import spice

DECK = """* title line
.subckt cell a b vss params: w=2
XM1 a b vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 $ input device
+ nf=3
* a whole-line comment
  * an indented one
R1 a
+ b 1k
.ends cell
xtop in out 0 cell
Vin in 0 dc 1 $ source
"""


def test_subcircuits_continuations_and_comments():
    subcircuits, top = spice.read(DECK)
    cell = subcircuits["cell"]
    assert cell.ports == ["a", "b", "vss"]
    assert cell.lines == ["XM1 a b vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3", "R1 a b 1k"]
    device = cell.instances[0]
    assert (device.name, device.nodes, device.cell) == ("XM1", ["a", "b", "vss", "vss"], "sky130_fd_pr__nfet_01v8")
    assert device.params == {"w": "6", "l": "0.15", "nf": "3"}
    assert top == ["xtop in out 0 cell", "Vin in 0 dc 1"]


def test_a_dollar_inside_a_name_is_kept():
    assert spice.strip_comment("X$1 a$b c $ note") == "X$1 a$b c"
    assert spice.strip_comment("$ all comment") == ""
    assert spice.instance("X1 a b cell m=2 $ two").params == {"m": "2"}


@pytest.mark.parametrize("text", [
    ".subckt a x\nR1 x 0 1\n",                    # no .ends
    ".ends a\n",                                   # .ends alone
    ".subckt a x\n.subckt b y\n.ends b\n.ends a\n",  # nested
    "+ x y\n",                                     # continuation of nothing
])
def test_garbled_decks_fail(text):
    with pytest.raises(spice.SpiceError):
        spice.read(text)


@pytest.mark.parametrize("line", ["X1 a b cell w= 2", "X1 a b cell w=2 c", "X1", "X1 =2"])
def test_garbled_instances_fail(line):
    with pytest.raises(spice.SpiceError):
        spice.instance(line)
