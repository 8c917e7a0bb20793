"""hvi clearance to diff and tap: drawn shapes with known gaps, bad input, and both drawn cells."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import hvi_clearance  # noqa: E402
from sky130 import DIFF, HVI, TAP, box, new_layout  # noqa: E402


def draw(path, shapes):
    layout = new_layout()
    cell = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        box(cell, layer, x1, y1, x2, y2)
    layout.write(str(path))
    return str(path)


def test_tap_nearer_than_the_rule_is_a_miss(tmp_path):
    path = draw(tmp_path / "near.gds", [(TAP, 0.0, 0.0, 4.0, 0.45), (HVI, 0.0, 0.62, 4.0, 2.0)])
    found = hvi_clearance.misses(path)
    assert len(found) == 1
    x, y, gap = found[0]
    assert gap == pytest.approx(0.17, abs=1e-6)
    assert y == pytest.approx(0.535, abs=1e-6)


def test_tap_at_the_rule_passes(tmp_path):
    path = draw(tmp_path / "at.gds", [(TAP, 0.0, 0.0, 4.0, 0.45), (HVI, 0.0, 0.63, 4.0, 2.0)])
    assert hvi_clearance.misses(path) == []


def test_diff_inside_hvi_is_not_a_miss_and_each_near_shape_is(tmp_path):
    # the covered diff sits 0.2 inside hvi; a diff 0.09 to the right and a tap 0.15 below are out
    path = draw(tmp_path / "two.gds", [
        (HVI, 1.0, 1.0, 3.0, 2.0), (DIFF, 1.2, 1.2, 2.8, 1.8),
        (DIFF, 3.09, 1.2, 3.5, 1.8), (TAP, 1.0, 0.4, 3.0, 0.85)])
    gaps = sorted(round(gap, 3) for _, _, gap in hvi_clearance.misses(path))
    assert gaps == [0.09, 0.15]


def test_missing_and_garbled_layouts_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        hvi_clearance.misses(str(tmp_path / "none.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(RuntimeError, match="unknown format"):
        hvi_clearance.misses(str(garbled))


def build(tmp_path, cell):
    """The cell drawn by its script into tmp_path."""
    path = tmp_path / f"{cell}.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / f"{cell}.py"), str(path)], check=True,
                   capture_output=True, timeout=120)
    return path


@pytest.mark.parametrize("cell", ["trim_bank", "rectifier"])
def test_drawn_cells_keep_hvi_clear(tmp_path, cell):
    assert hvi_clearance.misses(str(build(tmp_path, cell))) == []


def test_trim_bank_has_hvi_to_check(tmp_path):
    import klayout.db as db
    path = build(tmp_path, "trim_bank")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    assert not db.Region(top.begin_shapes_rec(layout.layer(*HVI))).is_empty()
