"""Netlist generators."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
SIZING = ROOT / "designs" / "cml_interpolator.toml"


def generate(sizing, output, generator="cml_adder.py"):
    """Run a netlist generator in its own environment."""
    assert HDL21_PYTHON.exists(), "the Hdl21 environment is missing; run make venv"
    return subprocess.run(
        [str(HDL21_PYTHON), str(ROOT / "generators" / generator), "--sizing", str(sizing), "--output", str(output)],
        capture_output=True, text=True,
    )


def written_netlist(tmp_path_factory, sizing, cell):
    """Text of a cell's netlist, written by its generator into a fresh folder."""
    output = tmp_path_factory.mktemp("netlist") / f"{cell}.spice"
    done = generate(sizing, output, f"{cell}.py")
    assert done.returncode == 0, done.stderr
    print(f"generators: {cell} written")
    return output.read_text()


@pytest.fixture(scope="module")
def adder_netlist(tmp_path_factory):
    return written_netlist(tmp_path_factory, SIZING, "cml_adder")


def instances(text, subcircuit):
    """Instance cards of one subcircuit, joined over continuation lines."""
    body = re.search(rf"(?ms)^\.SUBCKT {subcircuit}\n(.*?)^\.ENDS", text)[1]
    cards = body.replace("\n+", " ").split("\n")
    return [card.split() for card in cards if card.startswith("x")]


def model_of(card):
    """Model or subcircuit name of an instance card."""
    return next(word for word in reversed(card) if "=" not in word)


def test_adder_ports_in_order(adder_netlist):
    header = re.search(r"(?m)^\.SUBCKT cml_adder\n\+ (.*)$", adder_netlist)[1].split()
    assert header == "clk1_p clk1_n clk2_p clk2_n sel0 sel1 sel2 vtail vcas out_p out_n VDD VSS".split()


def test_adder_device_counts(adder_netlist):
    top = instances(adder_netlist, "cml_adder")
    models = [model_of(card) for card in top]
    assert models.count("cml_adder_slice") == 7
    assert models.count("cml_adder_steer") == 3
    assert models.count("rppd") == 14
    assert models.count("cap_cmim") == 2
    assert len(instances(adder_netlist, "cml_adder_slice")) == 10
    assert len(instances(adder_netlist, "cml_adder_steer")) == 6


def test_slice_steers_through_switches_with_holds(adder_netlist):
    cards = {card[0]: card for card in instances(adder_netlist, "cml_adder_slice")}
    print("generators: slice cascode on vcas, switches and holds on the steer nets")

    # Check drain, gate and source of the steering path
    assert cards["xmcas"][1:4] == ["cascode", "vcas", "tail"]
    assert cards["xmsw1"][1:4] == ["source1", "steer1", "cascode"]
    assert cards["xmsw2"][1:4] == ["source2", "steer2", "cascode"]
    assert cards["xmhold1"][1:5] == ["source1", "steer1", "VDD", "VDD"]
    assert cards["xmhold2"][1:5] == ["source2", "steer2", "VDD", "VDD"]
    assert "sg13_lv_pmos" in cards["xmhold1"] and "sg13_lv_nmos" in cards["xmsw1"]


def test_drivers_swing_rail_to_rail(adder_netlist):
    cards = {card[0]: card for card in instances(adder_netlist, "cml_adder_steer")}
    for name in ("xmp1", "xmp2", "xmpinv"):
        assert cards[name][3:5] == ["VDD", "VDD"]
    assert not any("vcas" in card for card in cards.values())


def test_no_multiplier_on_own_subcircuits(adder_netlist):
    for card in instances(adder_netlist, "cml_adder"):
        if "cml_adder_slice" in card or "cml_adder_steer" in card:
            assert not any(word.startswith("m=") for word in card)


def parameter(card, name):
    """A numeric parameter of an instance card."""
    word = next(word for word in card if word.startswith(f"{name}="))
    return float(word.split("=", 1)[1].strip("'"))


def test_sizes_in_metres(adder_netlist):
    slice_cards = instances(adder_netlist, "cml_adder_slice")
    tail = next(card for card in slice_cards if card[0] == "xmtail")
    assert parameter(tail, "w") == pytest.approx(60e-6)
    assert parameter(tail, "l") == pytest.approx(0.5e-6)
    load = next(card for card in instances(adder_netlist, "cml_adder") if card[0].startswith("xrload2_p"))
    assert parameter(load, "l") == pytest.approx(4.79e-6)


def test_bad_sizing_fails_and_keeps_the_netlist(tmp_path):
    output = tmp_path / "cml_adder.spice"
    output.write_text("previous netlist\n")
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(SIZING.read_text().replace("[adder.tail]\nw_um = 60.0", "[adder.tail]\nw_um = 0.1"))
    done = generate(sizing, output)
    assert done.returncode != 0
    assert "adder.tail.w_um" in done.stderr
    assert output.read_text() == "previous netlist\n"


def test_bench_sizes(tmp_path):
    output = tmp_path / "bench_sizes.spice"
    done = subprocess.run(
        [sys.executable, str(ROOT / "generators" / "bench_sizes.py"), "--sizing", str(SIZING), "--output", str(output)],
        capture_output=True, text=True,
    )
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert ".param unit_current=0.00014" in text
    assert ".param tail_w=6e-05 tail_l=5e-07 tail_ng=12" in text

    # vcas diode 0.5 um at 25 uA, scaled to the 140 uA unit
    assert ".param vcas_diode_w=2.8e-06 vcas_diode_l=1.3e-07" in text


# Whole interpolator
@pytest.fixture(scope="module")
def interpolator_netlist(tmp_path_factory):
    return written_netlist(tmp_path_factory, SIZING, "cml_interpolator")


def test_interpolator_ports_in_order(interpolator_netlist):
    header = re.search(r"(?m)^\.SUBCKT cml_interpolator\n\+ (.*)$", interpolator_netlist)[1].split()
    assert header == "i_p i_n q_p q_n sel0 sel1 sel2 sel3 sel4 iref out_p out_n VDD VSS".split()


def test_interpolator_parts(interpolator_netlist):
    models = [model_of(card) for card in instances(interpolator_netlist, "cml_interpolator")]
    print("generators: two selectors, two drivers, adder, neutraliser, two buffer stages, bias, decap")
    assert sorted(models) == sorted([
        "cml_select_driver", "cml_select_driver", "cml_selector", "cml_selector", "cml_adder", "cml_neutraliser",
        "cml_buffer_stage1", "cml_buffer_stage2", "cml_bias", "cap_cmim",
    ])


def test_only_kit_devices_in_leaf_cells(interpolator_netlist):
    kit = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
    own = set(re.findall(r"(?m)^\.SUBCKT (\w+)", interpolator_netlist))
    for subcircuit in own:
        for card in instances(interpolator_netlist, subcircuit):
            assert model_of(card) in kit | own, f"{subcircuit}: {card[0]} uses {model_of(card)}"
    assert not re.search(r"(?mi)^[vibegfh]\w*\s", interpolator_netlist)


def test_no_multiplier_on_own_subcircuits_of_the_interpolator(interpolator_netlist):
    own = set(re.findall(r"(?m)^\.SUBCKT (\w+)", interpolator_netlist))
    for subcircuit in own:
        for card in instances(interpolator_netlist, subcircuit):
            if model_of(card) in own:
                assert not any(word.startswith("m=") for word in card), card


def test_selectors_pass_straight_for_low_select(interpolator_netlist):
    cards = {card[0]: card for card in instances(interpolator_netlist, "cml_selector")}
    print("generators: straight gates on in_p to out_p, crossed gates on in_n to out_p")

    # Check drain, gate and source of each transmission gate
    assert cards["xmpsp"][1:4] == ["mid_p", "straight_pgate", "in_p"]
    assert cards["xmnsp"][1:4] == ["mid_p", "straight_ngate", "in_p"]
    assert cards["xmpcp"][1:4] == ["mid_p", "cross_pgate", "in_n"]
    assert cards["xmncp"][1:4] == ["mid_p", "cross_ngate", "in_n"]
    assert cards["xmpcn"][1:4] == ["mid_n", "cross_pgate", "in_p"]
    assert cards["xrp"][1:3] == ["mid_p", "out_p"]


def test_no_selector_gate_net_drives_both_paths(interpolator_netlist):
    cards = instances(interpolator_netlist, "cml_selector")
    print("generators: four gate nets per selector, each on one path and one device kind")
    gates = {}
    for card in cards:
        if model_of(card) in ("sg13_lv_pmos", "sg13_lv_nmos"):
            path = "straight" if card[3] == ("in_p" if card[1] == "mid_p" else "in_n") else "cross"
            gates.setdefault(card[2], set()).add((path, model_of(card)))
    assert gates == {
        "straight_pgate": {("straight", "sg13_lv_pmos")},
        "straight_ngate": {("straight", "sg13_lv_nmos")},
        "cross_pgate": {("cross", "sg13_lv_pmos")},
        "cross_ngate": {("cross", "sg13_lv_nmos")},
    }


def test_select_driver_interlock(interpolator_netlist):
    cards = {card[0]: card for card in instances(interpolator_netlist, "cml_select_driver")}
    print("generators: each path enabled by a NOR of its select level and the other path's NMOS gate")

    # Check each NOR: series PMOS from VDD, parallel NMOS to VSS
    for path, select, other in (("straight", "sel", "cross"), ("cross", "sel_bar", "straight")):
        enable, pull = f"{path}_enable", f"{path}_pull"
        letter = path[0]
        assert cards[f"xmp{letter}a"][1:4] == [pull, select, "VDD"]
        assert cards[f"xmp{letter}b"][1:4] == [enable, f"{other}_ngate", pull]
        assert cards[f"xmn{letter}a"][1:4] == [enable, select, "VSS"]
        assert cards[f"xmn{letter}b"][1:4] == [enable, f"{other}_ngate", "VSS"]

        # Check that the PMOS gate follows the enable and the NMOS gate the PMOS gate
        assert cards[f"xmp{letter}p"][1:3] == [f"{path}_pgate", enable]
        assert cards[f"xmn{letter}p"][1:3] == [f"{path}_pgate", enable]
        assert cards[f"xmp{letter}n"][1:3] == [f"{path}_ngate", f"{path}_pgate"]
        assert cards[f"xmn{letter}n"][1:3] == [f"{path}_ngate", f"{path}_pgate"]
    assert cards["xmninv"][1:3] == ["sel_bar", "sel"]


def test_select_gate_nets_at_the_top(interpolator_netlist):
    cards = {card[0]: card for card in instances(interpolator_netlist, "cml_interpolator")}
    for bit, selector in ((3, "xsela"), (4, "xselb")):
        gates = [f"{path}{bit}_{gate}" for path in ("straight", "cross") for gate in ("pgate", "ngate")]
        assert cards[f"xdrive{bit}"][1:6] == [f"sel{bit}"] + gates
        assert cards[selector][5:9] == gates


def test_neutraliser_crosses_the_pairs(interpolator_netlist):
    # Each device mirrors an off pair device, with gate and drain on the opposite output
    pairs = {card[0]: card for card in instances(interpolator_netlist, "cml_adder_slice")}
    cards = {card[0]: card for card in instances(interpolator_netlist, "cml_neutraliser")}
    assert pairs["xm1p"][1:3] == ["out_n", "clk1_p"]
    assert cards["xm1p"][1:5] == ["out_p", "clk1_p", "VDD", "VSS"]
    assert cards["xm2n"][1:5] == ["out_n", "clk2_n", "VDD", "VSS"]
    assert parameter(cards["xm1p"], "w") == pytest.approx(7 * parameter(pairs["xm1p"], "w"))
    assert parameter(cards["xm1p"], "l") == pytest.approx(parameter(pairs["xm1p"], "l"))


def test_buffer_is_non_inverting(interpolator_netlist):
    for stage in ("cml_buffer_stage1", "cml_buffer_stage2"):
        cards = {card[0]: card for card in instances(interpolator_netlist, stage)}
        assert cards["xmp"][1:4] == ["out_n", "in_p", "source"]
        assert cards["xmn"][1:4] == ["out_p", "in_n", "source"]
        assert cards["xmtail"][1:4] == ["source", "vbuf", "VSS"]


def test_bias_replica_and_decaps(interpolator_netlist):
    cards = {card[0]: card for card in instances(interpolator_netlist, "cml_bias")}
    print("generators: iref through the replica cascode, vbuf decoupled")
    assert cards["xmcas"][1:4] == ["iref", "vcas", "replica"]
    assert cards["xmtail"][1:4] == ["replica", "iref", "VSS"]
    assert cards["xmstartup"][1:4] == ["vbp", "iref", "vcas"]
    assert model_of(cards["xcvbuf"]) == "cap_cmim"

    # Check that the tail and cascode bias nets of the adder carry at least 1 pF
    adder = {card[0]: card for card in instances(interpolator_netlist, "cml_adder")}
    for name in ("xcdec_vtail", "xcdec_vcas", ):
        area_um2 = parameter(adder[name], "w") * parameter(adder[name], "l") * 1e12
        assert area_um2 * 1.5 * 0.9 >= 1000.0


# Divider
DIVIDER_SIZING = ROOT / "designs" / "cml_divider.toml"


@pytest.fixture(scope="module")
def divider_netlist(tmp_path_factory):
    return written_netlist(tmp_path_factory, DIVIDER_SIZING, "cml_divider")


def test_divider_ports_in_order(divider_netlist):
    header = re.search(r"(?m)^\.SUBCKT cml_divider\n\+ (.*)$", divider_netlist)[1].split()
    assert header == "clk_p clk_n init iref i_p i_n q_p q_n VDD VSS".split()


def test_divider_latches_in_negative_feedback(divider_netlist):
    cards = {card[0]: card for card in instances(divider_netlist, "cml_divider")}
    print("generators: the master takes the slave's complement, the slave the master")

    # Check the latch ports: d_p d_n q_p q_n ck_track ck_hold init_p init_n vtail VDD VSS
    assert cards["xmaster"][1:10] == ["slave_n", "slave_p", "master_p", "master_n", "ck_p", "ck_n", "VSS", "init", "iref"]
    assert cards["xslave"][1:10] == ["master_p", "master_n", "slave_p", "slave_n", "ck_n", "ck_p", "VSS", "VSS", "iref"]

    # Check the buffers and the level shifts
    assert cards["xbuffer_i"][1:5] == ["master_p", "master_n", "i_p", "i_n"]
    assert cards["xbuffer_q"][1:5] == ["slave_p", "slave_n", "q_p", "q_n"]
    assert cards["xshift_p"][1:3] == ["clk_p", "ck_p"] and cards["xshift_n"][1:3] == ["clk_n", "ck_n"]


def test_divider_latch_has_equal_loads(divider_netlist):
    cards = {card[0]: card for card in instances(divider_netlist, "cml_latch")}
    assert cards["xmhp"][1:4] == ["q_n", "q_p", "hold"] and cards["xmhn"][1:4] == ["q_p", "q_n", "hold"]
    assert cards["xmtp"][1:4] == ["q_n", "d_p", "track"] and cards["xmtn"][1:4] == ["q_p", "d_n", "track"]

    # Put an init device of the same size on each output
    assert cards["xminp"][1:3] == ["q_p", "init_p"] and cards["xminn"][1:3] == ["q_n", "init_n"]
    assert cards["xminp"][5:] == cards["xminn"][5:]


def test_divider_has_only_kit_devices(divider_netlist):
    models = {model_of(card) for name in ("cml_latch", "cml_level_shift", "cml_divider_buffer", "cml_divider")
              for card in instances(divider_netlist, name)}
    own = {"cml_latch", "cml_level_shift", "cml_divider_buffer"}
    assert models - own == {"sg13_lv_nmos", "rppd", "cap_cmim"}
    for card in instances(divider_netlist, "cml_divider"):
        if model_of(card) in own:
            assert not any(word.startswith("m=") for word in card)
