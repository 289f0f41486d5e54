"""Netlist generators."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
SIZING = ROOT / "designs" / "cml_interpolator.toml"


def generate(sizing, output):
    """Run the adder generator in its own environment."""
    assert HDL21_PYTHON.exists(), "the Hdl21 environment is missing; run make venv"
    return subprocess.run(
        [str(HDL21_PYTHON), str(ROOT / "generators" / "cml_adder.py"), "--sizing", str(sizing), "--output", str(output)],
        capture_output=True, text=True,
    )


@pytest.fixture(scope="module")
def adder_netlist(tmp_path_factory):
    output = tmp_path_factory.mktemp("netlist") / "cml_adder.spice"
    done = generate(SIZING, output)
    assert done.returncode == 0, done.stderr
    print("generators: cml_adder written")
    return output.read_text()


def instances(text, subcircuit):
    """Instance cards of one subcircuit, joined over continuation lines."""
    body = re.search(rf"(?ms)^\.SUBCKT {subcircuit}\n(.*?)^\.ENDS", text)[1]
    cards = body.replace("\n+", " ").split("\n")
    return [card.split() for card in cards if card.startswith("x")]


def test_adder_ports_in_order(adder_netlist):
    header = re.search(r"(?m)^\.SUBCKT cml_adder\n\+ (.*)$", adder_netlist)[1].split()
    assert header == "clk1_p clk1_n clk2_p clk2_n sel0 sel1 sel2 vtail vcas out_p out_n VDD VSS".split()


def test_adder_device_counts(adder_netlist):
    top = instances(adder_netlist, "cml_adder")
    models = [next(word for word in reversed(card) if "=" not in word) for card in top]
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
    assert parameter(tail, "w") == pytest.approx(30e-6)
    assert parameter(tail, "l") == pytest.approx(0.5e-6)
    load = next(card for card in instances(adder_netlist, "cml_adder") if card[0].startswith("xrload2_p"))
    assert parameter(load, "l") == pytest.approx(4.79e-6)


def test_bad_sizing_fails_and_keeps_the_netlist(tmp_path):
    output = tmp_path / "cml_adder.spice"
    output.write_text("previous netlist\n")
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(SIZING.read_text().replace("[adder.tail]\nw_um = 30.0", "[adder.tail]\nw_um = 0.1"))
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
    assert ".param tail_w=3e-05 tail_l=5e-07 tail_ng=6" in text
