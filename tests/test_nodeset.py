import pytest

from dufel.nodeset import solved_deck
from dufel.ngspice import SpiceError

DECK = """* bench
vsupply vdd 0 3.3
xdut vdd out cell
.control
op
print v(out)
.endc
.param vdd=3.3
.end
"""

NODES = """* Intermediate Transient Solution
.ic v(vdd) = 3.3
.ic v(xdut.n1) = 1.25
"""


def test_the_deck_comes_back_without_its_control_block_and_with_a_nodeset():
    lines = solved_deck(DECK, NODES).splitlines()
    assert lines == ["* bench", "vsupply vdd 0 3.3", "xdut vdd out cell", ".param vdd=3.3",
                     ".nodeset v(vdd) = 3.3", ".nodeset v(xdut.n1) = 1.25", ".end"]


def test_no_node_voltages_fail():
    with pytest.raises(SpiceError):
        solved_deck(DECK, "* Intermediate Transient Solution\n")
