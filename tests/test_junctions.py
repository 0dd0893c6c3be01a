import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))

from junctions import JunctionError, drop  # noqa: E402

NETLIST = """.subckt core tp wp wn vss
X0 wp g wp wp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
C0 tp wp 0.14f
C1 wn vss 0.668p
C2 vss wp 0.67p
C3 tp vss 48f
.ends
"""


def test_drops_only_the_named_junctions():
    out = drop(NETLIST, ["wp", "wn"])
    assert "C1 " not in out and "C2 " not in out
    for kept in ("X0 ", "C0 tp wp", "C3 tp vss", ".ends"):
        assert kept in out


def test_either_terminal_order():
    assert "C2 " not in drop(NETLIST, ["wp"])
    assert "C1 " in drop(NETLIST, ["wp"])


def test_missing_net_fails():
    with pytest.raises(JunctionError, match="nowell"):
        drop(NETLIST, ["wp", "nowell"])


def test_no_nets_fails():
    with pytest.raises(JunctionError):
        drop(NETLIST, [])


def test_empty_netlist_fails():
    with pytest.raises(JunctionError):
        drop("", ["wp"])
