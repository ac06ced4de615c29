import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def nplus(x, y=0.0):
    return [(ACTIV, (x, y, x + 1, y + 1))]


def tie(x, y=0.0):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]


@pytest.mark.parametrize("gap", [19.9, 20.1])
def test_tie_distance_known_on_both_sides(tmp_path, gap):
    # the far side of the N+ square is gap from the tie's near side
    path = write(tmp_path / "lu.gds", nplus(0) + tie(gap))
    _, distance, _ = rules.measure(path)
    assert distance == pytest.approx(gap, abs=0.01)
    assert rules.main([str(path)]) == (0 if gap < 20 else 1)


def test_tie_distance_diagonal(tmp_path):
    path = write(tmp_path / "diagonal.gds", nplus(0) + tie(13, 13))
    _, distance, _ = rules.measure(path)
    assert distance == pytest.approx(13 * 2 ** 0.5, abs=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_tie_distance_picks_the_farthest(tmp_path, order):
    near = nplus(0) + tie(5)
    far = nplus(0, 50) + tie(15, 50)
    shapes = near + far if order == 0 else far + near
    _, distance, _ = rules.measure(write(tmp_path / "two.gds", shapes))
    assert distance == pytest.approx(15, abs=0.01)


def test_nplus_inside_a_well_is_not_counted(tmp_path):
    shapes = nplus(0) + [(NWELL, (-1, -1, 2, 2))] + tie(100)
    path = write(tmp_path / "well.gds", shapes)
    assert rules.measure(path)[1] is None
    assert rules.main([str(path)]) == 0


def test_no_tie_fails(tmp_path):
    path = write(tmp_path / "untied.gds", nplus(0))
    assert rules.measure(path)[1] == float("inf")
    assert rules.main([str(path)]) == 1


def lines(layer, wide, narrow, space, run, wide_first=True):
    """A wide line and a narrow neighbour side by side along y, with the given space and parallel run."""
    first, second = (wide, narrow) if wide_first else (narrow, wide)
    return [(layer, (0, 0, first, run)), (layer, (first + space, 0, first + space + second, run))]


@pytest.mark.parametrize("space, margin", [(0.21, -0.01), (0.23, 0.01)])
@pytest.mark.parametrize("wide_first", [True, False])
def test_metal1_wide_space(tmp_path, space, margin, wide_first):
    path = write(tmp_path / "m1.gds", lines(METAL1, 0.5, 0.2, space, 5.0, wide_first) + tie(-30) + nplus(-29))
    _, _, margins = rules.measure(path)
    assert margins["M1.e"] == pytest.approx(margin, abs=1e-6)
    assert rules.main([str(path)]) == (1 if margin < 0 else 0)


@pytest.mark.parametrize("space, margin", [(0.23, -0.01), (0.25, 0.01)])
def test_metal2_wide_space(tmp_path, space, margin):
    path = write(tmp_path / "m2.gds", lines(METAL2, 0.5, 0.2, space, 5.0))
    _, _, margins = rules.measure(path)
    assert margins["M2.e"] == pytest.approx(margin, abs=1e-6)


def test_narrow_lines_and_short_runs_are_exempt(tmp_path):
    # 0.3 um is not wider than 0.3 um, and a run of exactly 1 um is not above 1 um
    shapes = lines(METAL1, 0.3, 0.2, 0.21, 5.0) + [(METAL1, (20, 0, 20.5, 1.0)), (METAL1, (20.71, 0, 20.91, 1.0))]
    _, _, margins = rules.measure(write(tmp_path / "exempt.gds", shapes))
    assert "M1.e" not in margins


def test_very_wide_lines_need_more_space(tmp_path):
    _, _, margins = rules.measure(write(tmp_path / "m1f.gds", lines(METAL1, 12, 12, 0.55, 12)))
    assert margins["M1.f"] == pytest.approx(-0.05, abs=1e-6)
    assert margins["M1.e"] == pytest.approx(0.33, abs=1e-6)


@pytest.mark.parametrize("space, margin", [(4.9, -0.1), (5.1, 0.1)])
def test_topmetal2_wide_space(tmp_path, space, margin):
    _, _, margins = rules.measure(write(tmp_path / "tm2.gds", lines(TOPMETAL2, 6, 3, space, 60)))
    assert margins["TM2.bR"] == pytest.approx(margin, abs=1e-6)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="missing"):
        rules.measure(tmp_path / "absent.gds")
    assert rules.main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a layout" * 20)
    with pytest.raises(rules.RuleError):
        rules.measure(path)
    assert rules.main([str(path)]) == 1


def test_empty_layout_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(rules.RuleError, match="no shapes"):
        rules.measure(tmp_path / "empty.gds")


def test_no_gds_named_fails():
    assert rules.main([]) != 0


def test_tie_beyond_the_search_window(tmp_path):
    path = write(tmp_path / "far.gds", nplus(0) + tie(30) + nplus(0, 200) + tie(3, 200))
    _, distance, _ = rules.measure(path)
    assert distance == pytest.approx(30, abs=0.01)
