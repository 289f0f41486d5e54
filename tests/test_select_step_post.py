"""Select-step post-processing."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import select_step_post  # noqa: E402
from post_runs import copy_case as copy_committed  # noqa: E402
from post_runs import replace_line, run_main  # noqa: E402

CASES = ROOT / "tests" / "cases" / "select_step"

# Hand figures of the case "hand", with a 1 ns settle and 1 ns windows at vdd 1.2 V
# Gaps: sel3 up, the old NMOS gate is off at 1.19 ns and the new PMOS gate leaves at 1.21 ns;
# sel3 down, the new PMOS gate leaves at 2.01 ns and the old NMOS gate is off at 2.29 ns;
# sel4 up, 3.21 against 3.09 ns; sel4 down, 4.22 against 4.19 ns.
# Charges: triangles of 0.2 ns base and 1.0, 2.0, 0.4 and 0.6 mA peak on the positive sources,
# above a 2 uA baseline on the I pair that the baseline subtraction removes.
HAND = {
    "gap_ps": -280.0, "gap_edge": 1,
    "gap_sel3_rise_ps": 20.0, "gap_sel3_fall_ps": -280.0, "gap_sel4_rise_ps": 120.0, "gap_sel4_fall_ps": 30.0,
    "peak_sel3_rise_ma": 1.502, "peak_sel3_fall_ma": 2.002, "peak_sel4_rise_ma": 0.4, "peak_sel4_fall_ma": 0.9,
    "charge_sel3_rise_fc": 100.0, "charge_sel3_fall_fc": 200.0, "charge_sel4_rise_fc": 40.0, "charge_sel4_fall_fc": 60.0,
    "pins_min_sel3_rise_mv": 300.0, "pins_min_sel3_fall_mv": 50.0,
    "pins_min_sel4_rise_mv": 250.0, "pins_min_sel4_fall_mv": 300.0,
}


def run_post(folder, monkeypatch, capsys):
    """Run main on a folder and read back its figures."""
    return run_main(select_step_post, folder, monkeypatch, capsys)


def copy_case(name, folder):
    """A writable copy of a committed case."""
    return copy_committed(CASES, name, folder)


def test_hand_case(tmp_path, monkeypatch, capsys):
    code, figures, _ = run_post(copy_case("hand", tmp_path), monkeypatch, capsys)
    print(f"select step post: hand case reads {figures}")
    assert code == 0
    assert set(figures) == set(HAND)
    for name, value in HAND.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


def test_overlap_reads_negative(tmp_path, monkeypatch, capsys):
    code, figures, _ = run_post(copy_case("hand", tmp_path), monkeypatch, capsys)
    print(f"select step post: the sel3 down edge overlaps by {-figures['gap_sel3_fall_ps']:.1f} ps")
    assert code == 0
    assert figures["gap_sel3_fall_ps"] < 0
    assert figures["gap_ps"] == figures["gap_sel3_fall_ps"]


# Synthetic runs
SETTLE, WINDOW, VDD = 1e-9, 1e-9, 1.2
STEP, RAMP = 2e-12, 50e-12


def synthetic_run(folder, gaps_ps):
    """Log and waveforms with 50 ps gate ramps that leave the given gap at each edge."""
    times = np.arange(0.0, SETTLE + 4 * WINDOW + STEP / 2, STEP)
    level = {"straight3": np.ones_like(times), "cross3": np.zeros_like(times),
             "straight4": np.ones_like(times), "cross4": np.zeros_like(times)}

    # Turn the old path off from 100 ps after the edge, so that both its gates are off 145 ps after
    # it, and start the new path 140 ps plus the gap after it, so that its gates leave 5 ps later
    for index, edge in enumerate(select_step_post.EDGES):
        begin = SETTLE + index * WINDOW
        later = times >= begin
        level[edge.old][later] = 1.0 - np.clip((times[later] - begin - 100e-12) / RAMP, 0.0, 1.0)
        start = begin + 140e-12 + gaps_ps[index] * 1e-12
        level[edge.new][later] = np.clip((times[later] - start) / RAMP, 0.0, 1.0)

    columns = {"time": times}
    for path, on in level.items():
        columns[f"{path}_pgate"] = VDD * (1.0 - on)
        columns[f"{path}_ngate"] = VDD * on
    for name in ("i_p_current", "i_n_current", "q_p_current", "q_n_current"):
        columns[name] = np.zeros_like(times)
    columns["i_pins"] = columns["q_pins"] = np.full_like(times, 0.3)

    names = select_step_post.WAVE_COLUMNS
    rows = [" ".join(names)]
    rows += [" ".join(f"{columns[name][index]:.12e}" for name in names) for index in range(len(times))]
    (folder / "select_wave.dat").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(f"edges = 4\nvdd_v = {VDD}\nsettle_s = {SETTLE}\nwindow_s = {WINDOW}\n")
    return folder


@pytest.mark.parametrize("gaps, least, edge", [((40, 10, 25, 60), 10, 1), ((60, 25, 10, 40), 10, 2)])
def test_least_gap_in_both_orders(gaps, least, edge, tmp_path, monkeypatch, capsys):
    code, figures, _ = run_post(synthetic_run(tmp_path, gaps), monkeypatch, capsys)
    print(f"select step post: gaps {gaps} ps give {figures['gap_ps']:.2f} ps at edge {figures['gap_edge']:.0f}")
    assert code == 0
    assert figures["gap_ps"] == pytest.approx(least, abs=0.01)
    assert figures["gap_edge"] == edge
    for index, name in enumerate(("sel3_rise", "sel3_fall", "sel4_rise", "sel4_fall")):
        assert figures[f"gap_{name}_ps"] == pytest.approx(gaps[index], abs=0.01)


@pytest.mark.parametrize("gap", [1.0, -1.0])
def test_gap_either_side_of_zero(gap, tmp_path, monkeypatch, capsys):
    code, figures, _ = run_post(synthetic_run(tmp_path, (30, 30, gap, 30)), monkeypatch, capsys)
    print(f"select step post: a {gap:+.0f} ps gap reads {figures['gap_ps']:.3f} ps")
    assert code == 0
    assert figures["gap_ps"] == pytest.approx(gap, abs=0.01)
    assert (figures["gap_ps"] >= 0) == (gap >= 0)


def test_least_gap_picks_the_first_on_a_tie():
    assert select_step_post.least_gap([5.0, -3.0, 2.0, -3.0]) == (-3.0, 1)
    assert select_step_post.least_gap([-3.0, 2.0, 5.0, -4.0]) == (-4.0, 3)


# Broken runs
def wave_rows(folder):
    """Lines of the waveform file."""
    return (folder / "select_wave.dat").read_text().splitlines()


def write_rows(folder, rows):
    (folder / "select_wave.dat").write_text("\n".join(rows) + "\n")


BROKEN = {
    "missing log": (lambda folder: (folder / "run.log").unlink(), "simulation log not found"),
    "missing waveforms": (lambda folder: (folder / "select_wave.dat").unlink(), "waveform file not found"),
    "missing window line": (lambda folder: replace_line(folder / "run.log", "window_s = 1e-09\n", ""),
                            "window_s is missing"),
    "unparsed settle": (lambda folder: replace_line(folder / "run.log", "settle_s = 1e-09", "settle_s = 1e-09x"),
                        "no number"),
    "three edges": (lambda folder: replace_line(folder / "run.log", "edges = 4", "edges = 3"), "edges = 3"),
    "zero window": (lambda folder: replace_line(folder / "run.log", "window_s = 1e-09", "window_s = 0"),
                    "is not positive"),
    "wrong header": (lambda folder: write_rows(folder, [wave_rows(folder)[0].replace("cross3_pgate", "cross3_gate")]
                                               + wave_rows(folder)[1:]), "expected the header"),
    "short row": (lambda folder: write_rows(folder, wave_rows(folder)[:5] + [" 1e-10 0.0"] + wave_rows(folder)[5:]),
                  "expected 15 numbers"),
    "garbled value": (lambda folder: write_rows(folder, wave_rows(folder)[:5]
                                                + [wave_rows(folder)[5].replace("e", "x", 1)] + wave_rows(folder)[6:]),
                      "not a row of numbers"),
    "time backwards": (lambda folder: write_rows(folder, wave_rows(folder)[:9] + [wave_rows(folder)[4]]
                                                 + wave_rows(folder)[9:]), "time runs backwards"),
    "file too short": (lambda folder: write_rows(folder, wave_rows(folder)[:20]), "samples end before"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_run_fails(case, tmp_path, monkeypatch, capsys):
    folder = copy_case("hand", tmp_path)
    edit, message = BROKEN[case]
    edit(folder)
    code, _, error = run_post(folder, monkeypatch, capsys)
    print(f"select step post: {case} returns {code} with {error.strip()!r}")
    assert code != 0
    assert message in error


@pytest.mark.parametrize("stuck, message", [("old", "is not off by"), ("new", "does not turn on by")])
def test_a_gate_that_never_switches_fails(stuck, message, tmp_path, monkeypatch, capsys):
    folder = synthetic_run(tmp_path, (30, 30, 30, 30))
    rows = wave_rows(folder)
    names = rows[0].split()

    # Hold the NMOS gate of the path that the sel4 up edge turns off or on at its level before the edge
    net = "straight4_ngate" if stuck == "old" else "cross4_ngate"
    column = names.index(net)
    level = rows[1].split()[column]
    held = []
    for row in rows[1:]:
        words = row.split()
        words[column] = level
        held.append(" ".join(words))
    write_rows(folder, [rows[0]] + held)
    code, _, error = run_post(folder, monkeypatch, capsys)
    print(f"select step post: {net} held returns {code} with {error.strip()!r}")
    assert code != 0
    assert message in error and net in error
