import pytest

from benchlib import BenchError
from lockstate import inner_nets, parse_subckts

CELLS = """
.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt nfin=2 l=21n
Np y a vdd vdd pmos_lvt nfin=2 l=21n
.ends
.subckt flop clk d q vdd vss
Xfirst d m vdd vss inv
Ns m clk x vss nmos_lvt nfin=2 l=21n
Xsecond x q vdd vss inv
Cw x vss {cwire}
.ends
"""


def test_inner_nets_walk_the_hierarchy_and_leave_the_ports_out():
    nets = inner_nets(parse_subckts(CELLS), "flop", "xip.xflop")
    assert sorted(nets) == ["xip.xflop.m", "xip.xflop.x"]


def test_inner_nets_of_a_leaf_are_its_own_nets_only():
    assert inner_nets(parse_subckts(CELLS), "inv", "xip.xa") == []


def test_inner_nets_refuse_an_unknown_cell():
    with pytest.raises(BenchError):
        inner_nets(parse_subckts(CELLS), "latch", "xip.xlatch")
