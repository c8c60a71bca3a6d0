import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import draw  # noqa: E402

FIXED = """.subckt replica REP_F REP_S RAIL VSS
xrg drive gate VSS rppd w=0.5u l=19u
xm drain gate VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xrs drain REP_S VSS rppd w=0.5u l=1.5u
"""


def test_stages_of_the_schematic():
    spec = draw.replica_sizes()
    assert spec["switch"] == (20, 10)
    assert spec["sense"] == ("rppd", 0.5, 1.5)
    assert spec["stages"] == [[("rppd", 5, 0.5)] * 4] * 4


def test_mixed_stages_in_either_order():
    # written from the drain end, with the stages of unequal counts
    text = FIXED + """xref31 mid drain VSS rsil w=5u l=0.5u
xref32 drain mid VSS rsil w=5u l=0.5u
xref33 mid drain VSS rppd w=5u l=0.5u
xref11 REP_F mid VSS rppd w=5u l=0.5u
.ends replica
"""
    stages = draw.replica_sizes(text)["stages"]
    assert stages == [[("rppd", 5, 0.5)], [("rsil", 5, 0.5), ("rsil", 5, 0.5), ("rppd", 5, 0.5)]]


@pytest.mark.parametrize("reference", [
    # a unit to a stray node
    "xref11 REP_F a VSS rppd w=5u l=0.5u\nxref12 REP_F b VSS rppd w=5u l=0.5u\nxref21 a drain VSS rppd w=5u l=0.5u\n",
    # no way to the drain
    "xref11 REP_F a VSS rppd w=5u l=0.5u\n",
    # a unit left over beside the chain
    "xref11 REP_F drain VSS rppd w=5u l=0.5u\nxref21 a b VSS rppd w=5u l=0.5u\n",
    # no reference at all
    "",
])
def test_a_broken_reference_fails(reference):
    with pytest.raises(SystemExit):
        draw.replica_sizes(FIXED + reference + ".ends replica\n")
