"""Latch-up tie reach and wide-metal spacing tests on small drawn cases."""

import klayout.db as klayout_db
import pytest

from sawdex import rules

METAL1 = (8, 0)
METAL2 = (10, 0)


def draw(tmp_path, shapes, name="case"):
    """Write a GDS with one cell holding boxes given as (layer, x1, y1, x2, y2) in um."""
    layout = klayout_db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for (number, datatype), x1, y1, x2, y2 in shapes:
        index = layout.layer(number, datatype)
        cell.shapes(index).insert(klayout_db.DBox(x1, y1, x2, y2))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return rules.load(str(path), name)


def nmos_and_tie(tie_x):
    """An N+ active of 2 by 2 um at the origin and a 1 um P+ tie at tie_x."""
    return [(rules.ACTIV, 0, 0, 2, 2),
            (rules.ACTIV, tie_x, 0, tie_x + 1, 2),
            (rules.PSD, tie_x - 0.1, -0.1, tie_x + 1.1, 2.1)]


def test_tie_within_reach(tmp_path):
    layout, cell = draw(tmp_path, nmos_and_tie(15))
    assert rules.tie_reach(layout, cell) == []


def test_tie_out_of_reach(tmp_path):
    # The N+ area spans 19 to 21 um from the tie, so its first 1 um is out of reach.
    layout, cell = draw(tmp_path, nmos_and_tie(21))
    far = rules.tie_reach(layout, cell)
    assert len(far) == 1
    assert far[0].left == pytest.approx(0)
    assert far[0].right == pytest.approx(1)


def test_tie_inside_a_well_does_not_count(tmp_path):
    shapes = nmos_and_tie(10) + [(rules.NWELL, 8, -2, 13, 4)]
    layout, cell = draw(tmp_path, shapes)
    assert len(rules.tie_reach(layout, cell)) == 1


def test_tie_reach_refuses_a_cell_without_nplus(tmp_path):
    layout, cell = draw(tmp_path, [(METAL1, 0, 0, 1, 1)])
    with pytest.raises(rules.RuleError, match="no N\\+ active"):
        rules.tie_reach(layout, cell)


def two_lines(layer, width, space, run):
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, 2 * width + space)]


def test_wide_metal2_at_its_space(tmp_path):
    layout, cell = draw(tmp_path, two_lines(METAL2, 1.0, 0.25, 5.0))
    assert rules.wide_spacing(layout, cell) == []


def test_wide_metal2_too_close(tmp_path):
    layout, cell = draw(tmp_path, two_lines(METAL2, 1.0, 0.22, 5.0))
    misses = rules.wide_spacing(layout, cell)
    assert misses
    assert {name for name, _, _ in misses} == {"Metal2"}


def test_narrow_metal2_keeps_the_plain_space(tmp_path):
    # Lines of 0.3 um are not wide, so 0.22 um is legal for them.
    layout, cell = draw(tmp_path, two_lines(METAL2, 0.3, 0.22, 5.0))
    assert rules.wide_spacing(layout, cell) == []


def test_wide_metal2_short_run(tmp_path):
    # A run of 0.8 um is below the 1 um that the rule starts at.
    layout, cell = draw(tmp_path, two_lines(METAL2, 1.0, 0.22, 0.8))
    assert rules.wide_spacing(layout, cell) == []


def test_very_wide_metal2_needs_the_larger_space(tmp_path):
    layout, cell = draw(tmp_path, two_lines(METAL2, 12.0, 0.5, 12.0))
    misses = rules.wide_spacing(layout, cell)
    assert misses
    assert all("0.6 um" in rule for _, rule, _ in misses)


def test_very_wide_metal2_at_its_space(tmp_path):
    layout, cell = draw(tmp_path, two_lines(METAL2, 12.0, 0.65, 12.0))
    assert rules.wide_spacing(layout, cell) == []


def test_wide_metal1_too_close(tmp_path):
    layout, cell = draw(tmp_path, two_lines(METAL1, 0.4, 0.2, 2.0))
    assert {name for name, _, _ in rules.wide_spacing(layout, cell)} == {"Metal1"}


def test_wide_metal1_at_its_space(tmp_path):
    layout, cell = draw(tmp_path, two_lines(METAL1, 0.4, 0.22, 2.0))
    assert rules.wide_spacing(layout, cell) == []


def test_wide_beside_narrow_in_both_orders(tmp_path):
    # One wide and one narrow line break the rule whichever is drawn first.
    wide_first = [(METAL2, 0, 0, 5, 1.0), (METAL2, 0, 1.22, 5, 1.52)]
    narrow_first = [(METAL2, 0, 0, 5, 0.3), (METAL2, 0, 0.52, 5, 1.52)]
    for index, shapes in enumerate((wide_first, narrow_first)):
        layout, cell = draw(tmp_path, shapes, name=f"order{index}")
        assert rules.wide_spacing(layout, cell), shapes


def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="cannot be read"):
        rules.load(str(tmp_path / "none.gds"), "case")


def test_missing_cell_fails(tmp_path):
    draw(tmp_path, [(METAL1, 0, 0, 1, 1)])
    with pytest.raises(rules.RuleError, match="no cell"):
        rules.load(str(tmp_path / "case.gds"), "other")


def test_no_metal_fails(tmp_path):
    layout, cell = draw(tmp_path, [(rules.ACTIV, 0, 0, 1, 1)])
    with pytest.raises(rules.RuleError, match="no metal"):
        rules.wide_spacing(layout, cell)
