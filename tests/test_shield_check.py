import sys
from pathlib import Path

import klayout.db as kdb
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from shield_check import ShieldError, check  # noqa: E402


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return kdb.Box(um(x1), um(y1), um(x2), um(y2))


def write_core(path, array_diff=(0, 0, 40, 6), ring_gap=False, shield=True, wells=True):
    """A core with one array, one switch, an n-well ring and a met5 plate."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    diff = layout.layer(65, 20)
    nwell = layout.layer(64, 20)
    met5 = layout.layer(72, 20)
    top = layout.create_cell("hoist_core")
    array = layout.create_cell("hoist_array")
    switch = layout.create_cell("hoist_switch")
    array.shapes(diff).insert(box(*array_diff))
    switch.shapes(diff).insert(box(0, 0, 1, 0.5))
    top.insert(kdb.CellInstArray(array.cell_index(), kdb.Trans(um(20), um(20))))
    top.insert(kdb.CellInstArray(switch.cell_index(), kdb.Trans(um(64), um(22))))
    if wells:
        ring = kdb.Region(box(14, 14, 72, 32)) - kdb.Region(box(16, 16, 70, 30))
        if ring_gap:
            ring -= kdb.Region(box(40, 29, 42, 33))
        for polygon in ring.each():
            top.shapes(nwell).insert(polygon)
    if shield:
        top.shapes(met5).insert(box(5, 5, 80, 41))
    layout.write(str(path))
    return path


def test_known_core_passes(tmp_path):
    assert check(str(write_core(tmp_path / "core.gds"))) == []


def test_diffusion_past_margin_fails(tmp_path):
    # The array reaches x = 20 + 51 = 71, 9 um inside the shield's right edge at 80.
    path = write_core(tmp_path / "core.gds", array_diff=(0, 0, 51, 6))
    problems = check(str(path))
    assert len(problems) == 2
    assert "within 10 um" in problems[0]


def test_diffusion_just_inside_margin_passes(tmp_path):
    # The array reaches x = 20 + 49.9 = 69.9, 10.1 um inside the edge and inside the ring.
    path = write_core(tmp_path / "core.gds", array_diff=(0, 0, 49.9, 6))
    assert check(str(path)) == []


def test_broken_ring_fails(tmp_path):
    problems = check(str(write_core(tmp_path / "core.gds", ring_gap=True)))
    assert problems == ["no closed n-well ring encloses the array and the switch"]


def test_missing_shield_layer_fails(tmp_path):
    with pytest.raises(ShieldError, match="72/20"):
        check(str(write_core(tmp_path / "core.gds", shield=False)))


def test_missing_well_layer_fails(tmp_path):
    with pytest.raises(ShieldError, match="64/20"):
        check(str(write_core(tmp_path / "core.gds", wells=False)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ShieldError):
        check(str(tmp_path / "absent.gds"))


def test_missing_top_cell_fails(tmp_path):
    with pytest.raises(ShieldError, match="no cell"):
        check(str(write_core(tmp_path / "core.gds")), top_name="nokit_core")
