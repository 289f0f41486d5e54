"""Design equations and the sizing file."""

import dataclasses
import math
from pathlib import Path

import pytest

from fujphasesizer import equations
from fujphasesizer.equations import SizingError


def test_load_resistor_by_hand():
    # R0 = 7/4 of 375 ohm; body (656.25 - 35) ohm at 260 ohm per square on 2.006 um
    sizing = equations.first_sizing()
    assert sizing["adder.load"]["r0_ohm"] == pytest.approx(656.2, abs=0.1)
    assert sizing["adder.load"]["l_um"] == pytest.approx(621.25 * 2.006 / 260.0, abs=0.01)
    assert equations.rppd_resistance_ohm(4.79, 2.0) == pytest.approx(655.8, abs=0.5)


def test_rppd_below_end_resistance_fails():
    with pytest.raises(SizingError, match="end resistance"):
        equations.rppd_length_um(30.0, 2.0)


def test_pair_offset_matches_architecture():
    # 4/0.13 um pair: 3.9 mV um / sqrt(0.52 um2) times sqrt(2)
    assert equations.pair_offset_mv(4.0, 0.13) == pytest.approx(7.65, abs=0.01)
    width = equations.pair_width_um(equations.Targets())
    assert equations.pair_offset_mv(width, 0.26) <= 3.8
    assert equations.pair_offset_mv(width - 0.1, 0.26) > 3.8


def test_tail_and_decap_by_hand():
    # W = 2 I L / (k' Vdsat^2) = 2 * 140 * 0.5 / (300 * 0.125^2) = 29.9 um, and back again
    assert equations.saturation_width_um(140.0, 0.5, 0.125, 300.0) == pytest.approx(29.87, abs=0.01)
    assert equations.saturation_voltage_v(140.0, 0.5, 29.87, 300.0) == pytest.approx(0.125, abs=1e-4)

    # Twelve 5 um fingers at 140 uA: Vdsat = sqrt(2 * 140 * 0.5 / (300 * 60)) = 88.2 mV
    sizing = equations.first_sizing()
    assert sizing["adder.tail"] == {"w_um": 60.0, "l_um": 0.5, "ng": 12}
    assert sizing["adder"]["tail_vdsat_mv"] == pytest.approx(88.2)
    side = equations.decap_side_um(1.0)
    assert side**2 * 1.5e-3 * 0.9 >= 1.0
    assert (side - 1) ** 2 * 1.5e-3 * 0.9 < 1.0


def test_cascode_and_switch_by_hand():
    # W = 2 * 140 * 0.13 / (300 * 0.0585^2) = 35.45 um, rounded up to 36 um in eight 4.5 um fingers
    assert equations.saturation_width_um(140.0, 0.13, 0.0585, 300.0) == pytest.approx(35.45, abs=0.01)
    sizing = equations.first_sizing()
    assert sizing["adder.cascode"] == {"w_um": 36.0, "l_um": 0.13, "ng": 8}
    assert sizing["adder.switch"] == {"w_um": 8.0, "l_um": 0.13, "ng": 2}
    assert sizing["adder.hold"]["w_um"] == 2.0


def test_buffer_by_hand():
    # Loads: body (1200 - 70) ohm at 260 ohm per square on 1.006 um; (950 - 70) ohm likewise
    sizing = equations.first_sizing()
    assert sizing["buffer.stage1.load"]["l_um"] == pytest.approx(1130.0 * 1.006 / 260.0, abs=0.01)
    assert sizing["buffer.stage2.load"]["l_um"] == pytest.approx(880.0 * 1.006 / 260.0, abs=0.01)

    # Tails: unit 35 uA / 7 uA per um = 5 um, then 420/35 and 560/35 units
    assert sizing["bias.vbuf_diode"]["w_um"] == pytest.approx(5.0)
    assert sizing["buffer.stage1.tail"]["w_um"] == pytest.approx(60.0)
    assert sizing["buffer.stage2.tail"]["w_um"] == pytest.approx(80.0)
    assert sizing["buffer.stage2"]["full_steer_swing_mv"] == pytest.approx(532.0)


def test_bias_by_hand():
    # Tail replica 60 um * 50/140 = 21.429 um in 12 * 50/140 = 4.3, so 4 fingers; mirror
    # 60 um * 25/140 = 10.714 um in 2; cascode replica 36 um * 50/140 * 1.3 = 16.714 um;
    # mirror cascode 25 uA / 5.833 uA per um = 4.286 um
    sizing = equations.first_sizing()
    assert sizing["bias.tail_replica"] == {"w_um": 21.429, "l_um": 0.5, "ng": 4}
    assert sizing["bias.mirror"] == {"w_um": 10.714, "l_um": 0.5, "ng": 2}
    assert sizing["bias.cascode_replica"]["w_um"] == pytest.approx(16.714, abs=0.001)
    assert sizing["bias.mirror_cascode"]["w_um"] == pytest.approx(4.286, abs=0.001)

    # vcas diode 2.8 um * 25/140; PMOS 2 * 25 * 0.5 / (80 * 0.2^2) = 7.8 um, rounded up to 8 um
    assert sizing["bias.vcas_diode"]["w_um"] == pytest.approx(0.5, abs=0.001)
    assert sizing["bias.pmos_diode"]["w_um"] == 8.0
    assert sizing["bias.pmos_vbuf"]["w_um"] == pytest.approx(8.0 * 35.0 / 25.0)
    assert sizing["bias"]["total_current_ua"] == pytest.approx(135.0)


@pytest.mark.parametrize(
    "current, count",
    # 12 fingers at 140 uA: 50 uA is 4.29 fingers and 25 uA 2.14; 29 and 30 uA lie either side of
    # 2.5 fingers; a small current keeps one finger
    [(50.0, 4), (25.0, 2), (140.0, 12), (29.0, 2), (30.0, 3), (1.0, 1)],
)
def test_tail_fingers_of_a_branch(current, count):
    print(f"equations: {current} uA takes {count} tail fingers")
    assert equations.tail_fingers_at(equations.Targets(), current) == count


def test_replica_fingers_follow_the_tail():
    # Six fingers of the committed tail before the change gave the replica 2 and the mirror 1
    targets = dataclasses.replace(equations.Targets(), tail_fingers=6)
    sizing = equations.first_sizing(targets)
    assert sizing["bias.tail_replica"] == {"w_um": 10.714, "l_um": 0.5, "ng": 2}
    assert sizing["bias.mirror"] == {"w_um": 5.357, "l_um": 0.5, "ng": 1}


def test_neutraliser_matches_seven_pairs():
    sizing = equations.first_sizing()
    pair = sizing["adder.pair"]
    assert sizing["neutraliser"]["w_um"] == pytest.approx(7 * pair["w_um"])
    assert sizing["neutraliser"]["l_um"] == pair["l_um"]
    assert sizing["neutraliser"]["ng"] == 7 * pair["ng"]


def test_sizing_round_trip(tmp_path):
    path = tmp_path / "sizing.toml"
    equations.write_sizing(equations.first_sizing(), path)
    sizing = equations.read_sizing(path)
    assert sizing["adder"]["tail"]["ng"] == 12
    assert path.read_text().startswith("# Sizing")


def write_changed(tmp_path, old, new):
    path = tmp_path / "sizing.toml"
    text = equations.format_sizing(equations.first_sizing())
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("[adder.pair]\nw_um = 8.2", "[adder.pair]\nw_um = 0.149", "adder.pair.w_um = 0.149 is outside"),
        ("[adder.pair]\nw_um = 8.2\nl_um = 0.26", "[adder.pair]\nw_um = 8.2\nl_um = 0.129", "adder.pair.l_um = 0.129 is outside"),
        ("[adder.load]\nr0_ohm = 656.2\nw_um = 2.0\nl_um = 4.79", "[adder.load]\nr0_ohm = 656.2\nw_um = 2.0\nl_um = 0.49", "adder.load.l_um = 0.49"),
        ("[adder.decap_vcas]\nw_um = 118.0", "[adder.decap_vcas]\nw_um = 313.8", "adder.decap_vcas is 5334.6 um2, above"),
        ("[adder.decap_vtail]\nw_um = 28.0", "[adder.decap_vtail]\nw_um = 6.9", "adder.decap_vtail.w_um = 6.9 is outside"),
        ("[adder.tail]\nw_um = 60.0", "[adder.tail]\nw_um = \"wide\"", "adder.tail.w_um = 'wide' is not a number"),
        ("[adder.tail]\nw_um = 60.0\nl_um = 0.5\nng = 12", "[adder.tail]\nw_um = 60.0\nl_um = 0.5\nng = 250", "adder.tail.ng"),
        ("[adder.cascode]", "[adder.other]", "missing table \\[adder.cascode\\]"),
        ("[adder.cascode]\nw_um = 36.0\nl_um = 0.13\nng = 8\n", "[adder.cascode]\nw_um = 36.0\nl_um = 0.13\n",
         "missing key adder.cascode.ng"),
        ("[adder.hold]", "[adder.keep]", "missing table \\[adder.hold\\]"),
    ],
)
def test_bad_sizing_names_the_key(tmp_path, old, new, message):
    path = write_changed(tmp_path, old, new)
    with pytest.raises(SizingError, match=message):
        equations.read_sizing(path)


def test_sizes_just_inside_the_kit_range_pass(tmp_path):
    path = write_changed(tmp_path, "[adder.pair]\nw_um = 8.2", "[adder.pair]\nw_um = 0.3")
    assert equations.read_sizing(path)["adder"]["pair"]["w_um"] == 0.3
    path = write_changed(tmp_path, "[adder.decap_vcas]\nw_um = 118.0", "[adder.decap_vcas]\nw_um = 313.7")
    assert equations.read_sizing(path)["adder"]["decap_vcas"]["w_um"] == 313.7


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(SizingError, match="not found"):
        equations.read_sizing(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[adder\nw_um = 1\n")
    with pytest.raises(SizingError, match="not readable as TOML"):
        equations.read_sizing(garbled)


def test_failed_write_keeps_the_old_file(tmp_path):
    path = tmp_path / "sizing.toml"
    equations.write_sizing(equations.first_sizing(), path)
    before = path.read_text()
    broken = equations.first_sizing()
    broken["adder.pair"]["w_um"] = math.nan
    with pytest.raises(SizingError):
        equations.write_sizing(broken, path)
    assert path.read_text() == before


def test_cascode_decap_by_hand():
    # 2.7 pF at 1.35 fF/um2 on a 32 um high plate needs 62.5 um, on a 17 um plate 117.6 um
    assert equations.decap_width_um(2.7, 32.0) == 63.0
    assert equations.decap_width_um(2.7, 17.0) == 118.0
    record = equations.first_sizing()["adder.decap_vcas"]
    assert record["w_um"] * record["l_um"] * 1.5e-3 * 0.9 >= 2.7


# Divider
def test_divider_currents_by_hand():
    # 500 mV on 1 kohm is 500 uA a latch, 375 mV on 250 ohm 1.5 mA a buffer, and the four level
    # shift lines and the reference add 250 uA
    sizing = equations.divider_sizing()
    divider = sizing["divider"]
    print(f"equations: divider tails {divider['tail_current_ua']} and {divider['buffer_current_ua']} uA")
    assert divider["tail_current_ua"] == pytest.approx(500.0)
    assert divider["buffer_current_ua"] == pytest.approx(1500.0)
    assert divider["total_current_ua"] == pytest.approx(4250.0)

    # Count the tail fingers at 25 uA each, the buffer's split over two devices
    assert sizing["divider.tail"] == {"w_um": 50.0, "l_um": 0.26, "ng": 20}
    assert sizing["divider.buffer_tail"] == {"w_um": 75.0, "l_um": 0.26, "ng": 30}
    assert sizing["divider.reference"]["ng"] == 2


def test_divider_level_shift_by_hand():
    # 0.2 V at 100 uA is 2 kohm, 0.85 V at 100 uA is 8.5 kohm, and the bypass carries 8.5/2 times
    # the 50 fF of the shifted node, 212.5 fF, an 11.9 um square at 1.5 fF/um2
    sizing = equations.divider_sizing()
    assert sizing["divider"]["shift_ohm"] == pytest.approx(2000.0)
    assert sizing["divider"]["shift_down_ohm"] == pytest.approx(8500.0)
    bypass = sizing["divider.bypass"]
    assert bypass["w_um"] == bypass["l_um"] == pytest.approx(11.9)
    assert equations.rppd_resistance_ohm(sizing["divider.shift"]["l_um"], 0.5) == pytest.approx(2000.0, rel=0.005)
    assert equations.rppd_resistance_ohm(sizing["divider.shift_down"]["l_um"], 0.5) == pytest.approx(8500.0, rel=0.005)


def test_divider_pairs_by_hand():
    # 500 uA at 62.5 uA/um is 8 um, at 41.67 uA/um 12 um, at 16.67 uA/um 30 um; 1.5 mA at
    # 62.5 uA/um is 24 um
    sizing = equations.divider_sizing()
    assert sizing["divider.pair"] == {"w_um": 8.0, "l_um": 0.13, "ng": 2}
    assert sizing["divider.hold_pair"] == {"w_um": 12.0, "l_um": 0.13, "ng": 3}
    assert sizing["divider.clock"] == {"w_um": 30.0, "l_um": 0.13, "ng": 6}
    assert sizing["divider.buffer_pair"] == {"w_um": 24.0, "l_um": 0.13, "ng": 6}


def test_divider_sizing_round_trip(tmp_path):
    path = tmp_path / "divider.toml"
    equations.write_sizing(equations.divider_sizing(), path, "divider")
    sizing = equations.read_sizing(path, "divider")
    assert sizing["divider"]["pair"]["ng"] == 2
    assert path.read_text().startswith("# Sizing of the CML divide-by-two")


def test_divider_sizing_is_no_interpolator_sizing(tmp_path):
    path = tmp_path / "divider.toml"
    equations.write_sizing(equations.divider_sizing(), path, "divider")
    with pytest.raises(SizingError, match="missing table \\[adder.tail\\]"):
        equations.read_sizing(path)
    with pytest.raises(SizingError, match="unknown block nokit"):
        equations.read_sizing(path, "nokit")


def test_divider_missing_table_fails(tmp_path):
    path = tmp_path / "divider.toml"
    text = equations.format_sizing(equations.divider_sizing(), "CML divide-by-two")
    assert "[divider.shift_down]" in text
    path.write_text(text.replace("[divider.shift_down]", "[divider.shift_up]"))
    with pytest.raises(SizingError, match="missing table \\[divider.shift_down\\]"):
        equations.read_sizing(path, "divider")


def test_committed_divider_sizing_is_the_equations_output(tmp_path):
    path = tmp_path / "divider.toml"
    equations.write_sizing(equations.divider_sizing(), path, "divider")
    committed = Path(__file__).resolve().parent.parent / "designs" / "cml_divider.toml"
    assert committed.read_text() == path.read_text(), "designs/cml_divider.toml differs; run make size"
