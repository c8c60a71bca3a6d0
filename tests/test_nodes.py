from pathlib import Path

import pytest

from verta import nodes

CASE = Path(__file__).parent / "cases" / "nodes_gen.sp"


def test_internal_nodes_of_two_levels():
    found = nodes.subcircuits(CASE.read_text())
    assert nodes.internal_nodes(found, "outer", "xtop.xo") == [
        "xtop.xo.n1", "xtop.xo.xa.g", "xtop.xo.xa.mid", "xtop.xo.xb.g", "xtop.xo.xb.mid"]
    # a port of the child is its parent's node, and ground is no node
    assert all(not name.endswith((".a", ".b", ".vss", ".0")) for name in nodes.internal_nodes(found, "top", "x"))


def test_instances_are_found_below_the_top():
    found = nodes.subcircuits(CASE.read_text())
    assert nodes.instances(found, "top", "xtop", "inner") == ["xtop.xo.xa", "xtop.xo.xb", "xtop.xo2.xa", "xtop.xo2.xb"]
    assert nodes.instances(found, "top", "xtop", "outer") == ["xtop.xo", "xtop.xo2"]
    assert nodes.instances(found, "outer", "xtop", "outer") == []


def test_first_definition_is_kept():
    found = nodes.subcircuits(CASE.read_text() + ".subckt inner A B VSS\nr9 A other 1\n.ends\n")
    assert nodes.internal_nodes(found, "inner", "x") == ["x.g", "x.mid"]


@pytest.mark.parametrize("text, match", [
    ("+ l=1u\n.subckt a X\n.ends\n", "continuation"),
    (".subckt a X\nr1 X y 1\n", "no .ends"),
    (".subckt a X\n.subckt b Y\n.ends\n.ends\n", "opens inside"),
    (".ends\n", "closes no"),
    (".subckt a X\nk1 l1 l2 0.9\n.ends\n", "reader knows"),
    (".subckt a X\nr1 X\n.ends\n", "reader knows"),
])
def test_garbled_netlists_fail(text, match):
    with pytest.raises(nodes.NetlistError, match=match):
        found = nodes.subcircuits(text)
        nodes.internal_nodes(found, "a", "x")


def test_missing_subcircuit_fails():
    with pytest.raises(nodes.NetlistError, match="not defined"):
        nodes.internal_nodes(nodes.subcircuits(CASE.read_text()), "middle", "x")
