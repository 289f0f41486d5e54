"""Wiring capacitance reader tests."""

from pathlib import Path

import pytest

from fujphasesizer import cli, wiring

CASES = Path(__file__).resolve().parent / "cases" / "wiring"
HAND = CASES / "hand.spice"

# Totals of the hand netlist in fF, worked out in its header
HAND_TOTALS = {"out_p": 13.8, "out_n": 7.0, "VSS": 18.45, "tail": 2.7, "clk1_p": 1.4, "bias_only": 0.0}


# Numbers and names
@pytest.mark.parametrize(
    "word, value",
    [("2f", 2e-15), ("1.5P", 1.5e-12), ("3n", 3e-9), ("4u", 4e-6), ("5m", 5e-3),
     ("6k", 6e3), ("7meg", 7e6), ("7MEG", 7e6), (".5f", 0.5e-15), ("3.07246e-14", 3.07246e-14)],
)
def test_spice_number(word, value):
    assert wiring.spice_number(word) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("word", ["1.5q", "2ff", "abc", "1e", "nan", ""])
def test_spice_number_rejects_garble(word):
    with pytest.raises(ValueError, match="is not a SPICE number"):
        wiring.spice_number(word)


def test_base_net():
    assert wiring.base_net("out_p__label4xt12") == "out_p"
    assert wiring.base_net("steer2_1__a_4658_1694t1") == "steer2_1"
    assert wiring.base_net("net_56_01_9_35__a_11202_1870t0") == "net_56_01_9_35"
    assert wiring.base_net("VSS") == "VSS"


# Hand netlist
def test_hand_totals():
    netlist = wiring.read_netlist(HAND)
    assert len(netlist.capacitors) == 10
    for net, total in HAND_TOTALS.items():
        assert wiring.total_ff(netlist, net) == pytest.approx(total, abs=1e-6)
    print(f"wiring: {len(HAND_TOTALS)} hand totals match")


def test_same_net_capacitor_is_skipped():
    netlist = wiring.read_netlist(HAND)
    assert "out_p" not in wiring.couplings_ff(netlist, "out_p")
    assert wiring.couplings_ff(netlist, "out_p")["VSS"] == pytest.approx(12.0, abs=1e-6)


def test_largest_couplings():
    netlist = wiring.read_netlist(HAND)
    couplings = wiring.largest_couplings(netlist, "out_n")
    assert [net for net, _ in couplings] == ["VSS", "out_p", "clk1_n"]
    assert [value for _, value in couplings] == pytest.approx([4.25, 1.5, 0.75], abs=1e-6)


def test_difference_in_both_orders():
    netlist = wiring.read_netlist(HAND)
    forward = wiring.difference_ff(netlist, "out_p", "out_n")
    backward = wiring.difference_ff(netlist, "out_n", "out_p")
    assert forward == pytest.approx(6.8, abs=1e-6)
    assert backward == pytest.approx(-6.8, abs=1e-6)
    print("wiring: out_p - out_n is 6.8 fF either way round")


# Errors
@pytest.mark.parametrize(
    "name, problem",
    [
        ("garbled_value.spice", r"line 3: capacitor Cw1: '1\.5q' is not a SPICE number"),
        ("negative_value.spice", r"line 4: capacitor Cw2: negative value '-0\.4f'"),
        ("wrong_field_count.spice", r"line 3: capacitor Cw1 has 3 fields, expected 4"),
        ("no_c_lines.spice", r"no C lines"),
    ],
)
def test_bad_netlist_fails(name, problem):
    with pytest.raises(wiring.WiringError, match=problem) as error:
        wiring.read_netlist(CASES / name)
    assert name in str(error.value)
    print(f"wiring: {name} refused")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="absent.spice: netlist not found"):
        wiring.read_netlist(tmp_path / "absent.spice")


def test_unknown_net_fails():
    netlist = wiring.read_netlist(HAND)
    with pytest.raises(wiring.WiringError, match="hand.spice: net clk9_p appears in no C or X line"):
        wiring.total_ff(netlist, "clk9_p")
    with pytest.raises(wiring.WiringError, match="without its piece suffix, as out_p"):
        wiring.total_ff(netlist, "out_p__label4xt0")


# Command line
def test_cli_prints_totals_and_differences(capsys):
    nets = ["out_p", "out_n", "bias_only"]
    differences = ["--difference", "out_p,out_n", "--difference", "out_n,out_p"]
    status = cli.main(["wiring", str(HAND), *nets, *differences])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert lines == [
        "out_p = 13.80 fF (VSS 12.00, out_n 1.50, clk1_p 0.30)",
        "out_n = 7.00 fF (VSS 4.25, out_p 1.50, clk1_n 0.75)",
        "bias_only = 0.00 fF (no capacitors)",
        "out_p - out_n = 6.80 fF",
        "out_n - out_p = -6.80 fF",
    ]
    print("wiring: command line report matches")


@pytest.mark.parametrize(
    "arguments, problem",
    [
        ([str(CASES / "absent.spice"), "out_p"], "absent.spice: netlist not found"),
        ([str(CASES / "negative_value.spice"), "out_p"], "negative value"),
        ([str(HAND), "clk9_p"], "net clk9_p appears in no C or X line"),
        ([str(HAND), "out_p", "--difference", "out_p"], "expected two nets as A,B"),
    ],
)
def test_cli_errors_exit_1(arguments, problem, capsys):
    assert cli.main(["wiring", *arguments]) == 1
    captured = capsys.readouterr()
    assert problem in captured.err
    assert captured.out == ""
