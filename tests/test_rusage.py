"""Simulation cost reader tests."""

import re
from pathlib import Path

import pytest

from fujphasesizer import cli, rusage

CASES = Path(__file__).resolve().parent / "cases" / "rusage"
TT_LOG = CASES / "adder_tt.txt"


# Good log
def test_read_adder_tt():
    cost = rusage.read_cost(TT_LOG)
    assert cost == rusage.SimulationCost(
        user_s=5.22,
        system_s=0.08,
        timepoints=1623,
        accepted_timepoints=1623,
        rejected_timepoints=0,
        total_iterations=5024,
        transient_iterations=4876,
        equations=345,
        nonzeros=0,
        analysis_wall_s=4.58867,
        load_s=4.05109,
        factor_s=0.221702,
    )
    assert cost.cpu_s == pytest.approx(5.30)
    assert cost.operating_point == "Newton"
    assert cost.operating_point_iterations == 148
    print("rusage: adder tt log read")


def test_repeated_equal_lines_are_accepted(tmp_path):
    doubled = tmp_path / "doubled.txt"
    doubled.write_text(TT_LOG.read_text() * 2)
    assert rusage.read_cost(doubled) == rusage.read_cost(TT_LOG)


# Bad logs
@pytest.mark.parametrize(
    "name, problem",
    [
        ("no_cpu_line.txt", r"missing line 'ngspice cpu \(s\):'$"),
        ("no_timepoints_line.txt", r"missing line 'Transient timepoints'$"),
        ("garbled_number.txt", r"line 14: Total iterations reads '50#24', which is no count"),
        ("duplicate_line.txt", r"line 22: Accepted timepoints reads 1620, but line 21 reads 1623"),
    ],
)
def test_bad_log_fails(name, problem):
    with pytest.raises(rusage.RusageError, match=problem) as error:
        rusage.read_cost(CASES / name)
    assert name in str(error.value)
    print(f"rusage: {name} refused")


def test_missing_log_fails(tmp_path):
    with pytest.raises(rusage.RusageError, match="absent.log: simulation log not found"):
        rusage.read_cost(tmp_path / "absent.log")


def test_log_without_rusage_names_every_line(tmp_path):
    bare = tmp_path / "bare.txt"
    bare.write_text("windows = 8\nperiod_s = 5E-10\n")
    with pytest.raises(rusage.RusageError) as error:
        rusage.read_cost(bare)
    message = str(error.value)
    for name in ("ngspice cpu (s):", "Transient timepoints", "Total iterations", "Total analysis time (seconds)",
                 "Circuit Equations", "Circuit total non-zeroes", "Matrix load time", "Matrix factor time"):
        assert name in message


@pytest.mark.parametrize("name", ["Circuit total non-zeroes", "Matrix factor time"])
def test_log_without_a_matrix_line_fails(name, tmp_path):
    cut = tmp_path / "cut.txt"
    cut.write_text("".join(line for line in TT_LOG.read_text().splitlines(keepends=True) if not line.startswith(name)))
    with pytest.raises(rusage.RusageError, match=rf"missing line '{re.escape(name)}'$"):
        rusage.read_cost(cut)
    print(f"rusage: a log without {name} refused")


# Operating point
@pytest.mark.parametrize("notes, method", [
    ([], "Newton"),
    (["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed"], "gmin stepping"),
    (["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
      "Note: Starting source stepping", "Warning: source stepping failed",
      "Note: Transient op started", "Note: Transient op finished successfully"], "transient operating point"),
])
def test_operating_point_fallback(notes, method, tmp_path):
    log = tmp_path / "op.txt"
    log.write_text("\n".join(notes) + "\n" + TT_LOG.read_text())
    cost = rusage.read_cost(log)
    print(f"rusage: notes {notes} read as {cost.operating_point}")
    assert cost.operating_point == method


def test_more_transient_than_total_iterations_fails(tmp_path):
    swapped = tmp_path / "swapped.txt"
    swapped.write_text(TT_LOG.read_text().replace("Transient iterations = 4876", "Transient iterations = 5025"))
    with pytest.raises(rusage.RusageError, match="5025 transient iterations exceed the 5024 in total"):
        rusage.read_cost(swapped)


def test_garbled_cpu_line_fails(tmp_path):
    garbled = tmp_path / "garbled_cpu.txt"
    garbled.write_text(TT_LOG.read_text().replace("user 5.22 system", "user 5,22 system"))
    with pytest.raises(rusage.RusageError, match="cpu user reads '5,22', which is no number"):
        rusage.read_cost(garbled)


# Command line
def test_cli_prints_one_line(capsys):
    assert cli.main(["rusage", str(TT_LOG), "--label", "adder at tt"]) == 0
    assert capsys.readouterr().out == (
        "adder at tt: 5.30 s of ngspice CPU (5.22 user, 0.08 system), "
        "1623 time points (1623 accepted, 0 rejected), 5024 iterations, 4.6 s analysis; 345 equations, "
        "0 non-zeros, load 4.05 s, factor 0.22 s; operating point by Newton in 148 iterations\n"
    )
    print("rusage: command line report matches")


def test_cli_label_defaults_to_path(capsys):
    assert cli.main(["rusage", str(TT_LOG)]) == 0
    assert capsys.readouterr().out.startswith(f"{TT_LOG}: 5.30 s of ngspice CPU")


@pytest.mark.parametrize("name", ["no_cpu_line.txt", "absent.txt"])
def test_cli_errors_exit_1(name, capsys):
    assert cli.main(["rusage", str(CASES / name)]) == 1
    captured = capsys.readouterr()
    assert name in captured.err
    assert captured.out == ""
