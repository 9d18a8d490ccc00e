from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "div2.gds"

ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)
TIE_REACH_UM = 20.0
STEP_UM = 0.5


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def far_from_ties(layout, cell, reach_um=TIE_REACH_UM):
    """parts of N+ active in the p-well that lie farther than reach_um from every substrate tie"""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    margin = round(2 * reach_um / layout.dbu)
    pwell = db.Region(cell.bbox().enlarged(margin, margin))
    pwell -= region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    n_active = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    reach = activ & psd & pwell

    # octagons in 0.5 um steps, as the kit's deck grows its ties, keep the reach close to round
    step = round(STEP_UM / layout.dbu)
    for _ in range(round(reach_um / STEP_UM)):
        reach = reach.sized(step)
    return n_active - reach


def case(n_top_um):
    """a 1 um tie at the origin and an N+ strip above it from 5 um up to n_top_um"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    um = round(1 / layout.dbu)
    for layer in (ACTIV, PSD):
        cell.shapes(layout.layer(*layer)).insert(db.Box(0, 0, um, um))
    cell.shapes(layout.layer(*ACTIV)).insert(db.Box(0, 5 * um, um, round(n_top_um * um)))
    return layout, cell


def test_strip_within_reach_passes():
    assert far_from_ties(*case(20.5)).is_empty()


def test_far_end_of_strip_is_found():
    far = far_from_ties(*case(25.0))
    assert far.count() == 1
    box = far.bbox()
    assert box.top == 25000
    assert 20800 < box.bottom < 21100


def test_div2_n_active_within_tie_reach():
    assert GDS.exists(), f"{GDS} is missing; make layout draws it"
    layout = db.Layout()
    layout.read(str(GDS))
    far = far_from_ties(layout, layout.top_cell())
    boxes = [tuple(round(v * layout.dbu, 3) for v in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top))
             for p in far.each()]
    assert not boxes, f"N+ active farther than {TIE_REACH_UM} um from a substrate tie (LU.b): {boxes}"
