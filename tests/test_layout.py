"""Weighted adder layout script."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import cml_adder  # noqa: E402
import draw as helpers  # noqa: E402

SIZING = ROOT / "designs" / "cml_interpolator.toml"
KLAYOUT = shutil.which("klayout")


def draw(sizing, output):
    """Run the layout script under KLayout."""
    assert KLAYOUT, "klayout is not on PATH"
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    return subprocess.run(
        [KLAYOUT, "-zz", "-rd", f"sizing={sizing}", "-rd", f"output={output}", "-r", str(ROOT / "layout" / "cml_adder.py")],
        capture_output=True, text=True, env=environment,
    )


def drawn_top(sizing, output):
    """Draw a sizing, and return the layout and its top cell."""
    done = draw(sizing, output)
    assert done.returncode == 0, done.stdout + done.stderr
    layout = db.Layout()
    layout.read(str(output))
    return layout, layout.top_cell()


def changed_sizing(tmp_path, old, new):
    """The committed sizing with one line changed."""
    text = SIZING.read_text()
    assert old in text
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_committed_sizing_draws_pairs_on_one_centroid(tmp_path):
    print("layout: committed sizing")
    done = draw(SIZING, tmp_path / "cml_adder.gds")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "clock pair centroids 0.000 um apart at most" in done.stdout
    assert (tmp_path / "cml_adder.gds").stat().st_size > 0


def test_slice_nets_carry_their_flat_names(tmp_path):
    # A pin shape outside its metal would add metal in Magic, so each must lie on drawn metal
    print("layout: labels of the 28 slice nets")
    layout, top = drawn_top(SIZING, tmp_path / "cml_adder.gds")
    wanted = {f"xslice{bit}_{unit}_{net}" for bit in range(3) for unit in range(2**bit)
              for net in ("tail", "cascode", "source1", "source2")}

    # Collect the slice labels of every metal, with their places
    found = {}
    for metal in ("Metal1", "Metal2"):
        number, _ = helpers.LAYERS[metal]
        texts = top.shapes(layout.layer(number, helpers.TEXT_DATATYPE))
        pins = db.Region(top.shapes(layout.layer(number, helpers.PIN_DATATYPE)))
        drawn = db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
        for text in texts.each():
            if not text.text_string.startswith("xslice"):
                continue
            assert text.text_string not in found, f"{text.text_string} is drawn twice"
            point = text.text_pos
            pin = pins.interacting(db.Region(db.Box(point, point).enlarged(1)))
            assert pin.count() == 1, f"{text.text_string} has no pin shape of its own on {metal}"
            assert (pin - drawn).is_empty(), f"the pin of {text.text_string} reaches beyond {metal}"
            found[text.text_string] = point.x
    assert set(found) == wanted

    # Check that the units of each bit run from the left
    for bit in range(3):
        places = [found[f"xslice{bit}_{unit}_tail"] for unit in range(2**bit)]
        assert places == sorted(places)


def test_wire_too_narrow_for_its_current_stops_the_script(tmp_path):
    # At 400 uA a unit slice overloads its 0.26 um Metal1 tail strap, rated 0.27 mA with margin
    print("layout: unit current of 400 uA")
    output = tmp_path / "cml_adder.gds"
    done = draw(changed_sizing(tmp_path, "unit_current_ua = 140.0", "unit_current_ua = 400.0"), output)
    assert done.returncode != 0
    assert "net tail: Metal1 wire 0.260 um wide carries 0.400 mA" in done.stderr
    assert not output.exists()


def test_odd_pair_fingers_are_refused(tmp_path):
    print("layout: clock pair with three fingers")
    done = draw(changed_sizing(tmp_path, "l_um = 0.26\nng = 2", "l_um = 0.26\nng = 3"), tmp_path / "cml_adder.gds")
    assert done.returncode != 0
    assert "adder.pair.ng = 3 is odd" in done.stderr


@pytest.mark.parametrize("length, fits", [(0.23, True), (0.24, False)])
def test_hold_devices_clear_the_switch_gate_risers(length, fits):
    # A two-finger hold of 0.23 um is 1.52 um wide and ends 0.49 um short of the switch gate riser
    print(f"layout: two-finger hold devices of {length} um length")
    adder = cml_adder.read_sizing(SIZING)["adder"]
    adder["hold"].update(ng=2, l_um=length)
    if fits:
        geometry = cml_adder.column_geometry(adder)
        riser = geometry["switches"][0] + geometry["switch_width"] / 2
        assert riser - (geometry["holds"][0] + 1.52) == pytest.approx(0.49, abs=1e-6)
    else:
        with pytest.raises(cml_adder.LayoutError, match="hold devices do not fit"):
            cml_adder.column_geometry(adder)


def test_missing_sizing_fails(tmp_path):
    print("layout: missing sizing file")
    done = draw(tmp_path / "absent.toml", tmp_path / "cml_adder.gds")
    assert done.returncode != 0
    assert "sizing file not found" in done.stderr


@pytest.mark.parametrize("feeds, taps, expected", [
    ([(0.0, 0.56)], [(-1.0, 0.28), (1.0, 0.28)], 0.28),
    ([(0.0, 0.56)], [(1.0, 0.28), (2.0, 0.28)], 0.56),
    ([(2.0, 0.56)], [(1.0, 0.28), (0.0, 0.28)], 0.56),
])
def test_track_current_by_hand(feeds, taps, expected):
    # A feed between its two taps splits, a feed beside them carries both
    assert cml_adder.track_current_ma(feeds, taps) == pytest.approx(expected)


@pytest.mark.parametrize("width, fingers", [(60.0, 12), (30.0, 6), (30.0, 4)])
def test_tail_and_cascode_risers_land(width, fingers, tmp_path):
    # Four 7.5 um fingers leave the tail narrower than the 36 um cascode, which is itself wider
    # than the switches that its drain risers must reach
    print(f"layout: {width} um tail in {fingers} fingers")
    sizing = changed_sizing(tmp_path, "[adder.tail]\nw_um = 60.0\nl_um = 0.5\nng = 12",
                            f"[adder.tail]\nw_um = {width}\nl_um = 0.5\nng = {fingers}")
    layout, top = drawn_top(sizing, tmp_path / "cml_adder.gds")

    # Find the Metal2 piece under each tail label, which the risers must carry at least 1 um past
    # the top of the tail row, and the switch source bar on Metal1 under each cascode label
    number, _ = helpers.LAYERS["Metal2"]
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged()
    metal1 = db.Region(top.begin_shapes_rec(layout.layer(helpers.LAYERS["Metal1"][0], 0))).merged()
    finger_um = width / fingers
    labels = [text for text in top.shapes(layout.layer(number, helpers.TEXT_DATATYPE)).each()
              if text.text_string.endswith(("_tail", "_cascode"))]
    assert len(labels) == 14
    for text in labels:
        point = db.Box(text.text_pos, text.text_pos).enlarged(1)
        piece = metal2.interacting(db.Region(point))
        assert piece.count() == 1, f"{text.text_string} lies on no Metal2 or on two pieces"
        if text.text_string.endswith("_tail"):
            rise = (piece.bbox().top - text.text_pos.y) * layout.dbu
            assert rise > finger_um / 2 + 1.0, f"{text.text_string} rises {rise:.2f} um, not past its {finger_um} um finger"
        else:
            assert not metal1.interacting(db.Region(point)).is_empty(), f"{text.text_string} misses its switch source bar"

    # Check the Metal3 space, which the vcas track and the pad of its stack tightened
    number, _ = helpers.LAYERS["Metal3"]
    metal3 = db.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged()
    assert metal3.space_check(int(round(0.21 / layout.dbu))).is_empty()
    assert metal3.notch_check(int(round(0.21 / layout.dbu))).is_empty()
