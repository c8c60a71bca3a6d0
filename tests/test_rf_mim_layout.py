import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import draw  # noqa: E402

# signoff's match takes an rfcmim's feed width from the schematic and sees its guard ring on VSS through the
# substrate, so these two stand in: the feed as drawn, and the ring's tie in metal
TIE_PIN = (8, 2)
TOP_METAL = (126, 0)
SPINE_X = -0.5


@pytest.fixture(scope="module")
def kit():
    return draw.Kit(draw.requests())


def rf_cells():
    return [name for name in draw.BRIDGED_T + draw.PI if any(cap[0] == "cap_rfcmim" for cap in draw.sizes(name)["caps"])]


def drawn(kit, name):
    build = draw.bridged_t_half if name in draw.BRIDGED_T else draw.pi_half
    return draw.differential(kit, name, build, draw.sizes(name)).cell


def feed_width(cell):
    """The TopMetal1 feed of a static rfcmim: the TopMetal1 box that is not the plate, across its run."""
    boxes = [draw.Box(*p.bounding_box()[0], *p.bounding_box()[1]) for p in cell.polygons if (p.layer, p.datatype) == TOP_METAL]
    plate = max(boxes, key=lambda box: box.width * box.height)
    feeds = [box for box in boxes if box is not plate]
    if len(feeds) != 1:
        raise AssertionError(f"{cell.name}: {len(feeds)} feeds")
    return round(feeds[0].height, 3)


def untied_rings(cell, sides):
    """Guard-ring pins of the flattened cell whose Metal1 does not reach the VSS spine at the left edge.

    A ring's pin is its bottom side, 2 um deep and 11.2 um longer than the plate; the taps' pins are far shorter.
    """
    flat = cell.copy(f"{cell.name}_flat").flatten()
    metal = gdstk.boolean([p for p in flat.polygons if (p.layer, p.datatype) == draw.METAL[1]], [], "or",
                          layer=8, datatype=0)
    pins = [p for p in flat.polygons if (p.layer, p.datatype) == TIE_PIN and ring(p, sides)]
    if not pins:
        raise AssertionError(f"{cell.name} holds no guard ring")
    untied = []
    for pin in pins:
        (x0, y0), (x1, y1) = pin.bounding_box()
        point = ((x0 + x1) / 2, (y0 + y1) / 2)
        owner = [shape for shape in metal if shape.contain(point)]
        if not owner or owner[0].bounding_box()[0][0] > SPINE_X:
            untied.append((round(point[0], 3), round(point[1], 3)))
    # the kit's PCell draws each pin twice
    return sorted(set(untied))


def ring(pin, sides):
    (x0, y0), (x1, y1) = pin.bounding_box()
    return abs(y1 - y0 - 2.0) < 0.01 and any(abs(x1 - x0 - side - 11.2) < 0.01 for side in sides)


def rf_sides(name):
    return {cap[1] for cap in draw.sizes(name)["caps"] if cap[0] == "cap_rfcmim"}


def test_the_cells_draw_rf_mims():
    assert set(rf_cells()) == {"att_bt4", "att_pi8", "att_pi16"}


@pytest.mark.parametrize("name", ["att_bt4", "att_pi8", "att_pi16"])
def test_feed_is_drawn_as_the_schematic_asks(kit, name):
    for cap in draw.sizes(name)["caps"]:
        assert feed_width(kit[draw.cap_name(cap)]) == pytest.approx(cap[3], abs=0.005)


@pytest.mark.parametrize("name", ["att_bt4", "att_pi8", "att_pi16"])
def test_every_ring_is_tied_in_metal(kit, name):
    assert untied_rings(drawn(kit, name), rf_sides(name)) == []


def test_a_ring_without_its_tie_is_found(kit, monkeypatch):
    monkeypatch.setattr(draw, "tie_rings", lambda drawing, rings, y0: None)
    assert len(untied_rings(drawn(kit, "att_bt4"), rf_sides("att_bt4"))) == 2


def test_a_wrong_feed_is_found(kit):
    cap = draw.sizes("att_bt4")["caps"][0]
    assert feed_width(kit[draw.cap_name(cap)]) != pytest.approx(cap[3] - 1.0, abs=0.005)
