"""Contact implant around the poly contacts of the drawn stages.

The kit's rule licon.15 asks for 0.1 um of npc around every licon on poly. The sign-off
DRC does not check it: its KLayout deck has no licon.15, and Magic reads npc only on
res_high_po, so these tests hold the rule on the drawings of layout/vg_stages.py.
"""

import importlib.util
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("vg_stages", ROOT / "layout" / "vg_stages.py")
STAGES = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(STAGES)

ENCLOSE = 0.1    # licon.15


def layer(cell, pair):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == pair]


def npc_misses(cell):
    """Areas within 0.1 um of a poly contact that the npc does not cover, as bounding boxes."""
    contacts = gdstk.boolean(layer(cell, STAGES.LICON), layer(cell, STAGES.POLY), "and")
    if not contacts:
        return []
    grown = gdstk.offset(contacts, ENCLOSE, join="miter")
    bare = gdstk.boolean(grown, layer(cell, STAGES.NPC), "not")
    return [polygon.bounding_box() for polygon in bare if polygon.area() > 1e-6]


def contact(npc_margins):
    """A cell with one 0.17 um poly contact and npc beyond it by (left, bottom, right, top)."""
    cell = gdstk.Cell("case")
    left, bottom, right, top = npc_margins
    cell.add(gdstk.rectangle((-0.5, -0.5), (0.67, 0.67), layer=STAGES.POLY[0], datatype=STAGES.POLY[1]))
    cell.add(gdstk.rectangle((0, 0), (0.17, 0.17), layer=STAGES.LICON[0], datatype=STAGES.LICON[1]))
    cell.add(gdstk.rectangle((-left, -bottom), (0.17 + right, 0.17 + top),
                             layer=STAGES.NPC[0], datatype=STAGES.NPC[1]))
    return cell


@pytest.mark.parametrize("build", ["stage1", "stage2"])
def test_every_poly_contact_has_its_npc(build):
    drawing = getattr(STAGES, build)()
    assert layer(drawing.cell, STAGES.NPC)
    assert npc_misses(drawing.cell) == []


def test_enclosure_of_the_rule_passes():
    assert npc_misses(contact((0.1, 0.1, 0.1, 0.1))) == []


def test_short_enclosure_on_one_side_is_found():
    misses = npc_misses(contact((0.06, 0.1, 0.1, 0.1)))
    assert len(misses) == 1
    (x0, _), (x1, _) = misses[0]
    assert x0 == pytest.approx(-0.1) and x1 == pytest.approx(-0.06)


def test_contact_without_npc_is_found():
    cell = contact((0.1, 0.1, 0.1, 0.1))
    cell.remove(*layer(cell, STAGES.NPC))
    assert len(npc_misses(cell)) == 1
