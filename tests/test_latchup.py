# ============================================================================
# test_latchup.py   tie distances of the drawn cells (LU.a and LU.b)
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from roastrip import latchup

ROOT = Path(__file__).parent.parent
DRAWN = ROOT / "build" / "layout"
PATCH = ROOT / "tests" / "faults" / "tie_reach.patch"


def case(shapes):
    """A layout of boxes given in um as {layer: [(x1, y1, x2, y2), ...]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for name, boxes in shapes.items():
        layer = layout.layer(*latchup.LAYERS[name])
        for box in boxes:
            cell.shapes(layer).insert(db.DBox(*box))
    return latchup.far_parts(layout, cell)


def test_an_active_within_reach_of_a_substrate_tie_passes():
    assert case({"Activ": [(0, 0, 2, 1), (0, 3, 2, 20.9)], "pSD": [(-0.2, -0.2, 2.2, 1.2)]}) == []


def test_the_far_part_of_a_long_active_is_found_though_its_near_end_is_in_reach():
    parts = case({"Activ": [(0, 0, 2, 1), (0, 3, 2, 30)], "pSD": [(-0.2, -0.2, 2.2, 1.2)]})
    assert len(parts) == 1
    rule, x, y, width, height = parts[0]
    assert rule == "LU.b" and x == pytest.approx(1.0)
    # the part beyond 20 um of the tie's top edge at y = 1 starts near y = 21
    assert y + height / 2 == pytest.approx(30.0) and y - height / 2 == pytest.approx(21.0, abs=0.03)


def test_a_tie_in_another_nwell_does_not_serve_a_pmos():
    wells = [(-1, -1, 3, 8), (5, -1, 9, 8)]
    tie = (6, 0, 8, 1)
    pmos = (0, 2, 2, 6)
    assert [part[0] for part in case({"Activ": [tie, pmos], "pSD": [pmos], "NWell": wells})] == ["LU.a"]
    assert case({"Activ": [tie, pmos], "pSD": [pmos], "NWell": [(-1, -1, 9, 8)]}) == []


@pytest.mark.parametrize("cell", ["csa", "follower_bank"])
def test_every_part_of_every_drawn_active_is_within_reach_of_its_tie(cell):
    path = DRAWN / f"{cell}.gds"
    assert path.exists(), f"{path} is missing: run make layout first"
    assert latchup.check_file(path) == []


def test_the_planted_tie_reach_fault_is_found(tmp_path):
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "frontend.py", tmp_path / "layout" / "frontend.py")
    subprocess.run(["git", "apply", str(PATCH)], cwd=tmp_path, check=True)
    python = os.environ.get("PYTHON_EXE") or sys.executable
    subprocess.run([python, "layout/frontend.py", "gds"], cwd=tmp_path, check=True, capture_output=True)
    parts = latchup.check_file(tmp_path / "gds" / "csa.gds")
    assert [part[0] for part in parts] == ["LU.b", "LU.b"]
    assert all(width == pytest.approx(33.68) for _, _, _, width, _ in parts)
