import klayout.db as db
import pytest

from betdll import widespace

M1, M2 = (8, 0), (10, 0)


def layout_file(tmp_path, shapes, cell="top", name="case.gds"):
    """A GDS with boxes (layer, x0, y0, x1, y1) in um in one cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, *box in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.Box(*[widespace.nm(value) for value in box]))
    path = tmp_path / name
    layout.write(str(path))
    return path


def count(tmp_path, shapes, rule="M1.e"):
    return len(widespace.check(layout_file(tmp_path, shapes), "top")[rule])


def slot(gap, height=3.0, layer=M1, arm=1.3):
    """Two arms of one polygon joined at the bottom, with a slot of gap between them."""
    return [(layer, 0, 0, arm, height), (layer, arm + gap, 0, 2 * arm + gap, height), (layer, 0, -0.5, 2 * arm + gap, 0)]


def test_a_slot_inside_one_polygon_under_the_space_is_one_marker(tmp_path):
    assert count(tmp_path, slot(0.20)) == 1


def test_a_slot_of_the_space_itself_passes(tmp_path):
    assert count(tmp_path, slot(0.22)) == 0


def test_two_wide_lines_apart_give_one_marker_not_two(tmp_path):
    assert count(tmp_path, [(M1, 0, 0, 1.3, 3), (M1, 1.5, 0, 2.8, 3)]) == 1


def test_the_marker_lies_in_the_slot(tmp_path):
    found = widespace.check(layout_file(tmp_path, slot(0.20)), "top")["M1.e"]
    x0, y0, x1, y1 = found[0]
    assert (x0, x1) == pytest.approx((1.3, 1.5))
    assert (y0, y1) == pytest.approx((0.0, 3.0))


def test_one_wide_line_is_enough(tmp_path):
    assert count(tmp_path, [(M1, 0, 0, 0.26, 3), (M1, 0.46, 0, 1.72, 3)]) == 1


def test_two_narrow_lines_pass(tmp_path):
    assert count(tmp_path, [(M1, 0, 0, 0.26, 3), (M1, 0.46, 0, 0.72, 3)]) == 0


def test_a_line_of_exactly_the_width_is_not_wide(tmp_path):
    assert count(tmp_path, [(M1, 0, 0, 0.3, 3), (M1, 0.5, 0, 0.8, 3)]) == 0


@pytest.mark.parametrize("run, markers", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_the_rule_holds_only_over_a_run_of_more_than_1_um(tmp_path, run, markers):
    assert count(tmp_path, [(M1, 0, 0, 1.3, run), (M1, 1.5, 0, 2.8, run)]) == markers


def test_metal2_takes_its_own_space_and_width(tmp_path):
    # 0.23 um is enough on Metal1 and too little on Metal2; 0.35 um lines are wide on Metal1 only
    shapes = [(M2, 0, 0, 0.4, 3), (M2, 0.63, 0, 1.03, 3), (M1, 0, 10, 0.4, 13), (M1, 0.63, 10, 1.03, 13)]
    result = widespace.check(layout_file(tmp_path, shapes), "top")
    assert len(result["M2.e"]) == 1 and len(result["M1.e"]) == 0
    shapes = [(M2, 0, 0, 0.35, 3), (M2, 0.55, 0, 0.9, 3), (M1, 0, 10, 0.35, 13), (M1, 0.55, 10, 0.9, 13)]
    result = widespace.check(layout_file(tmp_path, shapes, name="narrow.gds"), "top")
    assert len(result["M2.e"]) == 0 and len(result["M1.e"]) == 1


def test_very_wide_lines_need_0_6_um_over_10_um(tmp_path):
    shapes = [(M1, 0, 0, 10.5, 11), (M1, 11.0, 0, 21.5, 11)]
    result = widespace.check(layout_file(tmp_path, shapes), "top")
    assert len(result["M1.f"]) == 1 and len(result["M1.e"]) == 0


def test_shapes_in_a_child_cell_are_seen(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("top"), layout.create_cell("child")
    child.shapes(layout.layer(*M1)).insert(db.Box(0, 0, 1300, 3000))
    top.shapes(layout.layer(*M1)).insert(db.Box(1500, 0, 2800, 3000))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    path = tmp_path / "tree.gds"
    layout.write(str(path))
    assert len(widespace.check(path, "top")["M1.e"]) == 1


def test_main_fails_on_a_marker_and_passes_without(tmp_path, capsys):
    assert widespace.main([str(layout_file(tmp_path, slot(0.20))), "top"]) == 1
    assert "top M1.e: 1 at (1.400, 1.500)" in capsys.readouterr().out
    assert widespace.main([str(layout_file(tmp_path, slot(0.22), name="ok.gds")), "top"]) == 0


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(widespace.LayoutError, match="no such layout"):
        widespace.check(tmp_path / "none.gds", "top")
    assert widespace.main([str(tmp_path / "none.gds"), "top"]) == 2


def test_a_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(widespace.LayoutError):
        widespace.check(path, "top")


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(widespace.LayoutError, match="no cell other"):
        widespace.check(layout_file(tmp_path, slot(0.20)), "other")
