"""Layout helper current checks."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import draw  # noqa: E402


@pytest.fixture
def cell():
    # Hold the layout while the test runs, because a cell does not keep its layout alive
    layout = db.Layout()
    layout.dbu = 0.001
    yield layout.create_cell("probe")
    del layout


def shape_count(cell, name):
    """Shapes drawn on one layer."""
    return cell.shapes(draw.layer(cell.layout(), name)).size()


def test_ratings_by_hand():
    print("draw: ratings of narrow and wide lines and cuts")
    assert draw.line_rating_ma("Metal1", 0.3) == pytest.approx(0.36)
    assert draw.line_rating_ma("Metal1", 0.5) == pytest.approx(0.5)
    assert draw.line_rating_ma("Metal3", 0.3) == pytest.approx(0.6)
    assert draw.line_rating_ma("Metal3", 0.66) == pytest.approx(1.32)
    assert draw.line_rating_ma("TopMetal1", 2.0) == pytest.approx(30.0)
    with pytest.raises(draw.CurrentError, match="narrower than the rated 0.2 um"):
        draw.line_rating_ma("Metal2", 0.19)


def test_wire_width_just_over_and_under_the_limit(cell):
    # 0.98 mA on Metal3 needs 0.98 / (0.75 * 2 mA/um) = 0.6533 um
    print("draw: Metal3 wire for 0.98 mA at 0.66 and 0.65 um")
    draw.hwire(cell, "Metal3", 0, 10, 0, 0.66, net="VDD", current_ma=0.98)
    with pytest.raises(draw.CurrentError, match=r"net VDD: Metal3 wire 0.650 um wide carries 0.980 mA"):
        draw.hwire(cell, "Metal3", 0, 10, 5, 0.65, net="VDD", current_ma=0.98)
    assert shape_count(cell, "Metal3") == 1


def test_wire_current_just_under_and_over_the_limit(cell):
    # A 0.3 um Metal2 line is rated 0.6 mA, so it may carry 0.45 mA
    print("draw: 0.3 um Metal2 wire at 0.45 and 0.451 mA")
    draw.vwire(cell, "Metal2", 0, 0, 10, 0.3, net="out_p", current_ma=0.45)
    with pytest.raises(draw.CurrentError, match=r"net out_p: Metal2 wire 0.300 um wide carries 0.451 mA"):
        draw.vwire(cell, "Metal2", 5, 0, 10, 0.3, net="out_p", current_ma=0.451)
    assert shape_count(cell, "Metal2") == 1


def test_narrow_metal1_link():
    # Metal1 is rated 0.36 mA up to 0.36 um and 1 mA/um above, so 0.28 mA needs 0.38 um
    print("draw: narrowest Metal1 link for 0.28 mA")
    assert draw.line_width("Metal1", 0.28, 0.3) == pytest.approx(0.38)
    assert draw.line_width("Metal1", 0.27, 0.3) == pytest.approx(0.3)
    assert draw.line_width("Metal3", 0.98, 0.3) == pytest.approx(0.66)


def test_via_array_cuts_against_current(cell):
    # A 0.8 um square holds 2 x 2 cuts of 0.4 mA each, 1.2 mA at 75 %
    print("draw: 2 x 2 Via1 array at 1.2 and 1.21 mA")
    assert draw.via_array(cell, "Metal1", "Metal2", 0, 0, 0.8, 0.8, net="VDD", current_ma=1.2, least=4) == 4
    with pytest.raises(draw.CurrentError, match=r"net VDD: 4 Via1 cuts carry 1.210 mA"):
        draw.via_array(cell, "Metal1", "Metal2", 2, 0, 2.8, 0.8, net="VDD", current_ma=1.21, least=4)
    assert shape_count(cell, "Via1") == 4


def test_via_array_with_too_few_cuts(cell):
    # A 0.7 um square holds one cut only
    print("draw: via array below four cuts")
    with pytest.raises(draw.CurrentError, match=r"net out_n: 1 Via2 cuts carry 0.140 mA, against 0.300 mA and at least 4 cuts"):
        draw.via_array(cell, "Metal2", "Metal3", 0, 0, 0.7, 0.7, net="out_n", current_ma=0.14, least=4)


def test_single_via_against_current(cell):
    # One Via1 cut may carry 0.3 mA
    print("draw: single via at 0.3 and 0.31 mA")
    draw.via(cell, "Metal1", "Metal2", 0, 0, net="tail", current_ma=0.3)
    with pytest.raises(draw.CurrentError, match=r"net tail: 1 Via1 cuts carry 0.310 mA"):
        draw.via(cell, "Metal1", "Metal2", 5, 0, net="tail", current_ma=0.31)
