"""Phase bench post-processing."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fujphasesizer import metrics
from fujphasesizer.codemap import CODE_COUNT, LSB_DEG
from fujphasesizer.measures import MeasureError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "phase"))
import make_cases  # noqa: E402
import phase_post  # noqa: E402

CASES = ROOT / "tests" / "cases" / "phase"
PERIOD = 500e-12
LSB_S = PERIOD / 28.0


# Case editing
def case(name):
    """Text of a case file."""
    return (CASES / name).read_text()


def value_of(text, name):
    """A measure's value in a log."""
    return float(re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)[1])


def moved(text, name, seconds):
    """A log with one measure moved by a time, keeping the rest of its line."""
    pattern = re.compile(rf"(?m)^({name}\s*=\s*)(\S+)")
    assert pattern.search(text), f"{name} not in the log"
    return pattern.sub(lambda match: f"{match[1]}{float(match[2]) + seconds:.12e}", text, count=1)


def replaced(text, name, word):
    """A log with one measure's value replaced by a word."""
    return re.sub(rf"(?m)^({name}\s*=\s*)(\S+)", lambda match: f"{match[1]}{word}", text, count=1)


def failed(text, name):
    """A log in which one measure failed, as ngspice prints it."""
    return re.sub(rf"(?m)^{name}\s*=.*$", f" meas tran {name} when vout=0 rise=1 td=1e-09 failed!", text, count=1)


def lost_crossing(text, window):
    """A log in which the output of one window never rose through zero."""
    return failed(failed(text, f"tout_{window}"), f"tout2_{window}")


def history_window(index, visit):
    """Window of a code index in the history form."""
    return phase_post.HISTORY_ORDER.index(index) + visit * CODE_COUNT


def write_run(folder, log, wave=None):
    """A run folder with a log and, when given, a waveform file."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log)
    if wave is not None:
        (folder / phase_post.WAVE_FILE).write_text(wave)
    return folder


def post(folder, monkeypatch, capsys, *arguments):
    """Exit status, printed figures and error text of the post script's main."""
    monkeypatch.setattr(sys, "argv", ["phase_post.py", *map(str, arguments or (folder,))])
    status = phase_post.main()
    out = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.out.splitlines() if " = " in line)
    return status, figures, out.err


def ci_run(tmp_path, log=None, wave=None):
    """A CI-form run folder from the case files, with edits."""
    return write_run(tmp_path / "run", log if log is not None else case("ci_law40.txt"),
                     wave if wave is not None else case("ci_law40_wave.dat"))


# Case files
def test_cases_match_their_generator(tmp_path):
    script = [sys.executable, str(CASES / "make_cases.py"), "--output-folder", str(tmp_path)]
    done = subprocess.run(script, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for name in ("ci_law40.txt", "ci_law40_wave.dat", "reversed_law40.txt", "reversed_law40_wave.dat",
                 "history_law40.txt"):
        print(f"phase post: comparing the generated {name} with the committed one")
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), f"{name} differs from make_cases.py"


# CI form
def test_ideal_case_by_hand(tmp_path, monkeypatch, capsys):
    status, figures, error = post(ci_run(tmp_path), monkeypatch, capsys)
    print(f"phase post: ideal case prints {figures}")
    assert status == 0, error
    assert list(figures) == ["dnl_lsb", "inl_lsb", "corner_pair_lsb", "swing_mvpp", "supply_ma", "missing_codes",
                             "duty_lsb", "settle_lsb", "settle_code", "fft_inl_lsb", "fft_diff_lsb", "fft_offset_lsb",
                             "fft_flag", "fft_diff_code"]
    assert round(float(figures["dnl_lsb"]), 3) == 0.265
    assert round(float(figures["inl_lsb"]), 3) == 0.304
    assert round(float(figures["fft_inl_lsb"]), 3) == 0.304
    assert float(figures["corner_pair_lsb"]) < 1e-6
    assert float(figures["swing_mvpp"]) == pytest.approx(300.0)
    assert float(figures["supply_ma"]) == pytest.approx(2.1)
    assert figures["missing_codes"] == "0"
    assert float(figures["duty_lsb"]) < 1e-6
    assert float(figures["settle_lsb"]) < 1e-6
    assert float(figures["fft_diff_lsb"]) < 1e-6
    assert abs(float(figures["fft_offset_lsb"])) < 1e-6


def test_other_code_order_gives_the_same_figures(tmp_path, monkeypatch, capsys):
    # Hold the codes in reverse index order, each with its own phase, swing and current
    _, plain, _ = post(ci_run(tmp_path), monkeypatch, capsys)
    reversed_run = write_run(tmp_path / "reversed", case("reversed_law40.txt"), case("reversed_law40_wave.dat"))
    status, figures, error = post(reversed_run, monkeypatch, capsys)
    print(f"phase post: reverse order prints {figures}")
    assert status == 0, error

    # Compare the values to the print precision of the cases, leaving out the codes of figures near zero
    assert list(figures) == list(plain)
    for name, value in figures.items():
        if not name.endswith("_code"):
            assert float(value) == pytest.approx(float(plain[name]), abs=1e-6), name


@pytest.mark.parametrize("boundary", ["start", "end"])
@pytest.mark.parametrize("offset_ps", [-1.0, 1.0])
def test_crossing_next_to_a_period_boundary(boundary, offset_ps, tmp_path, monkeypatch, capsys):
    # Put the rising crossings of code 17 on a period at 1 ps from a boundary of its measured period
    log = case("ci_law40.txt")
    window = phase_post.read_windows(log, "case")[1][17]
    crossing = window.start + (PERIOD if boundary == "end" else 0.0) + offset_ps * 1e-12
    first = crossing - PERIOD * math.floor((crossing - (window.start - PERIOD / 4)) / PERIOD)
    log = replaced(replaced(log, "tout_17", f"{first!r}"), "tout2_17", f"{first + PERIOD!r}")

    # Expect the code kept, in its measured period, at the lag of the crossing
    kept = phase_post.read_windows(log, "case")[1][17]
    assert window.start - 1e-15 <= kept.rise <= window.start + PERIOD + 1e-15
    lag = metrics.crossing_phase_deg(kept.reference, kept.rise, PERIOD)
    assert lag == pytest.approx((offset_ps * 1e-12 / PERIOD * 360.0) % 360.0, abs=1e-6)
    status, figures, error = post(ci_run(tmp_path, log), monkeypatch, capsys)
    print(f"phase post: code 17 at {offset_ps:+g} ps from the {boundary} prints missing_codes = "
          f"{figures.get('missing_codes')}")
    assert status == 0, error
    assert figures["missing_codes"] == "0"


def test_latest_crossing_of_the_window():
    # Code 17 rises before its period starts, so its measured crossing is the second one
    log = case("ci_law40.txt")
    timing, windows = phase_post.read_windows(log, "case")
    assert value_of(log, "tout_17") < windows[17].start
    assert windows[17].rise == value_of(log, "tout2_17")

    # Put the second crossing just past the end, printed to seven digits, and then further out
    end = timing.end(17)
    edited = replaced(replaced(log, "tout_17", f"{end - PERIOD!r}"), "tout2_17", f"{end * (1 + 1e-7)!r}")
    assert phase_post.read_windows(edited, "case")[1][17].rise == end * (1 + 1e-7)
    edited = replaced(replaced(log, "tout_17", f"{end - 0.99 * PERIOD!r}"), "tout2_17", f"{end + 0.01 * PERIOD!r}")
    assert phase_post.read_windows(edited, "case")[1][17].rise == end - 0.99 * PERIOD


@pytest.mark.parametrize("early, late", [(9, 20), (20, 9)])
def test_duty_by_hand(early, late, tmp_path, monkeypatch, capsys):
    # Move two falling edges by unequal amounts; the figure is the larger
    log = case("ci_law40.txt")
    for window, lsb in ((early, 0.25), (late, -0.4)):
        log = moved(moved(log, f"tfall_{window}", lsb * LSB_S), f"tfall2_{window}", lsb * LSB_S)
    status, figures, error = post(ci_run(tmp_path, log), monkeypatch, capsys)
    print(f"phase post: falling edges of codes {early} and {late} moved, duty_lsb = {figures.get('duty_lsb')}")
    assert status == 0, error
    assert float(figures["duty_lsb"]) == pytest.approx(0.4, abs=1e-6)


def test_duty_without_a_falling_crossing(tmp_path, monkeypatch, capsys):
    log = failed(failed(case("ci_law40.txt"), "tfall_6"), "tfall2_6")
    status, figures, error = post(ci_run(tmp_path, log), monkeypatch, capsys)
    print(f"phase post: no falling crossing in code 6 gives duty_lsb = {figures.get('duty_lsb')}")
    assert status == 0, error
    assert float(figures["duty_lsb"]) == 14.0


def test_lost_crossing_reads_14_lsb(tmp_path, monkeypatch, capsys):
    status, figures, error = post(ci_run(tmp_path, lost_crossing(case("ci_law40.txt"), 5)), monkeypatch, capsys)
    print(f"phase post: code 5 without a crossing prints {figures}")
    assert status == 0, error
    assert figures["missing_codes"] == "1"
    assert float(figures["dnl_lsb"]) > 13.0
    assert float(figures["duty_lsb"]) == 14.0
    assert float(figures["settle_lsb"]) == 14.0
    assert float(figures["fft_inl_lsb"]) > 12.0
    assert float(figures["fft_diff_lsb"]) < 1e-6


def test_crossing_after_the_window_is_lost(tmp_path, monkeypatch, capsys):
    # Put both rising crossings of code 11 past the end of its window
    log = case("ci_law40.txt")
    start = phase_post.read_windows(log, "case")[1][11].start
    log = replaced(replaced(log, "tout_11", f"{start + 1.1 * PERIOD!r}"), "tout2_11", f"{start + 2.1 * PERIOD!r}")
    status, figures, error = post(ci_run(tmp_path, log), monkeypatch, capsys)
    print(f"phase post: code 11 crossing late prints missing_codes = {figures.get('missing_codes')}")
    assert status == 0, error
    assert figures["missing_codes"] == "1"


@pytest.mark.parametrize("first, second, worst_code", [(0.3, -0.5, 26), (0.5, -0.3, 8)])
def test_settling_in_both_orders(first, second, worst_code, tmp_path, monkeypatch, capsys):
    # Move the second-period crossings of codes 8 and 26 by unequal amounts
    log = case("ci_law40.txt")
    for window, lsb in ((8, first), (26, second)):
        log = moved(moved(log, f"tearly_{window}", lsb * LSB_S), f"tearly2_{window}", lsb * LSB_S)
    status, figures, error = post(ci_run(tmp_path, log), monkeypatch, capsys)
    print(f"phase post: settling moves {first} and {second} LSB print {figures.get('settle_lsb')} "
          f"at code {figures.get('settle_code')}")
    assert status == 0, error
    assert float(figures["settle_lsb"]) == pytest.approx(0.5, abs=1e-6)
    assert figures["settle_code"] == str(worst_code)
    assert round(float(figures["dnl_lsb"]), 3) == 0.265


def test_settling_without_a_second_period_crossing(tmp_path, monkeypatch, capsys):
    log = failed(failed(case("ci_law40.txt"), "tearly_3"), "tearly2_3")
    status, figures, error = post(ci_run(tmp_path, log), monkeypatch, capsys)
    print(f"phase post: no crossing in the second period of code 3 gives settle_lsb = {figures.get('settle_lsb')}")
    assert status == 0, error
    assert float(figures["settle_lsb"]) == 14.0
    assert figures["settle_code"] == "3"
    assert figures["missing_codes"] == "0"


def test_two_period_windows_print_no_settling(tmp_path, monkeypatch, capsys):
    # Write the cases with two-period windows, which leave no period between the step and the measured one
    monkeypatch.setattr(make_cases, "WINDOW", 2 * PERIOD)
    log = make_cases.log_text(make_cases.CI_HEADER, phase_post.CI_ORDER, 0)
    wave = make_cases.wave_text(phase_post.CI_ORDER)
    status, figures, error = post(ci_run(tmp_path, log, wave), monkeypatch, capsys)
    print(f"phase post: two-period windows print {list(figures)}")
    assert status == 0, error
    assert "settle_lsb" not in figures and "settle_code" not in figures
    assert round(float(figures["dnl_lsb"]), 3) == 0.265

    # Check the threshold at the print precision
    assert not phase_post.Timing(PERIOD, 2 * PERIOD * (1 + 1e-7), 3e-9, 0, CODE_COUNT).settling()
    assert phase_post.Timing(PERIOD, 2.01 * PERIOD, 3e-9, 0, CODE_COUNT).settling()


@pytest.mark.parametrize("first, second, limit_passed, named", [
    (0.305, -0.301, True, 9), (0.301, -0.305, True, 20), (0.299, -0.299, False, None)])
def test_fft_difference_either_side_of_limit(first, second, limit_passed, named, tmp_path, monkeypatch, capsys):
    # Move the zero crossings of codes 9 and 20 apart from their FFT phases
    log = case("ci_law40.txt")
    for window, lsb in ((9, first), (20, second)):
        log = moved(moved(log, f"tout_{window}", lsb * LSB_S), f"tout2_{window}", lsb * LSB_S)
    status, figures, error = post(ci_run(tmp_path, log), monkeypatch, capsys)
    print(f"phase post: codes 9 and 20 moved by {first} and {second} LSB: {status}, {figures or error.strip()}")
    assert status == 0, error
    if limit_passed:
        assert figures["fft_flag"] == "1"
        assert figures["fft_diff_code"] == str(named)
        assert f"code {named}:" in error and "0.3 LSB" in error
    else:
        assert figures["fft_flag"] == "0"
        assert float(figures["fft_diff_lsb"]) == pytest.approx(0.299, abs=1e-4)


@pytest.mark.parametrize("lsb", [1.001, -1.001, 0.999, -0.999])
def test_fft_offset_either_side_of_limit(lsb, tmp_path, monkeypatch, capsys):
    # Move every zero crossing alike
    log = case("ci_law40.txt")
    for window in range(CODE_COUNT):
        log = moved(moved(log, f"tout_{window}", lsb * LSB_S), f"tout2_{window}", lsb * LSB_S)
    status, figures, error = post(ci_run(tmp_path, log), monkeypatch, capsys)
    print(f"phase post: every crossing moved by {lsb} LSB: {status}, {figures.get('fft_offset_lsb') or error.strip()}")
    if abs(lsb) > 1.0:
        assert status != 0
        assert "fft_offset_lsb" in error
    else:
        assert status == 0, error
        assert float(figures["fft_offset_lsb"]) == pytest.approx(lsb, abs=1e-5)
        assert float(figures["fft_diff_lsb"]) < 1e-5


# Broken inputs
def wave_with(edit):
    """The case waveform with one edit to its lines."""
    lines = case("ci_law40_wave.dat").splitlines()
    edit(lines)
    return "\n".join(lines) + "\n"


def word_set(lines, index, position, word):
    """Replace one word of a waveform line."""
    words = lines[index].split()
    words[position] = word
    lines[index] = " " + " ".join(words)


BROKEN = {
    "missing waveform": (lambda run: (run / phase_post.WAVE_FILE).unlink(), "phase_wave.dat: waveform file not found"),
    "garbled number": (lambda run: (run / phase_post.WAVE_FILE).write_text(
        wave_with(lambda lines: word_set(lines, 40, 0, "4.6e-0.9"))),
        "phase_wave.dat:41: '4.6e-0.9 "),
    "short row": (lambda run: (run / phase_post.WAVE_FILE).write_text(
        wave_with(lambda lines: lines.__setitem__(12, " ".join(lines[12].split()[:2])))),
        "phase_wave.dat:13: expected 3 numbers"),
    "nan sample": (lambda run: (run / phase_post.WAVE_FILE).write_text(
        wave_with(lambda lines: word_set(lines, 7, 2, "nan"))),
        "phase_wave.dat:8: "),
    "wrong header": (lambda run: (run / phase_post.WAVE_FILE).write_text(
        wave_with(lambda lines: lines.__setitem__(0, " time vout"))),
        "phase_wave.dat:1: expected the header time vout vref"),
    "time backwards": (lambda run: (run / phase_post.WAVE_FILE).write_text(
        wave_with(lambda lines: lines.insert(30, " 1.0e-09 0.0 0.0"))),
        "phase_wave.dat:31: time runs backwards"),
    "samples end early": (lambda run: (run / phase_post.WAVE_FILE).write_text(
        wave_with(lambda lines: lines.__delitem__(slice(-12, None)))),
        "do not cover the measured period of code 30"),
    "empty waveform": (lambda run: (run / phase_post.WAVE_FILE).write_text(""), "phase_wave.dat:1: expected the header"),
    "missing log": (lambda run: (run / "run.log").unlink(), "run.log: simulation log not found"),
    "short window": (lambda run: (run / "run.log").write_text(replaced(case("ci_law40.txt"), "window_s", "4E-10")),
                     "window_s = 4e-10 is shorter than one period"),
    "31 windows": (lambda run: (run / "run.log").write_text(replaced(case("ci_law40.txt"), "windows", "31")),
                   "windows = 31, expected 32"),
    "window 31 cut": (lambda run: (run / "run.log").write_text(
        "\n".join(line for line in case("ci_law40.txt").splitlines() if not re.match(r"\w+_31 ", line)) + "\n"),
        "measure code_31 is missing"),
    "failed reference": (lambda run: (run / "run.log").write_text(failed(case("ci_law40.txt"), "tref_4")),
                         "measure tref_4 failed"),
    "garbled supply": (lambda run: (run / "run.log").write_text(replaced(case("ci_law40.txt"), "supply_8", "2.0e-3x")),
                       "measure supply_8 reads"),
    "code between indices": (lambda run: (run / "run.log").write_text(replaced(case("ci_law40.txt"), "code_4", "4.02")),
                             "code_4 = 4.02 is no code index"),
    "code past the last": (lambda run: (run / "run.log").write_text(replaced(case("ci_law40.txt"), "code_31", "32")),
                           "code_31 = 32 is no code index"),
    "code held twice": (lambda run: (run / "run.log").write_text(replaced(case("ci_law40.txt"), "code_5", "4")),
                        "code 4 is held in 2 windows, expected 1"),
    "unknown form": (lambda run: (run / "run.log").write_text(replaced(case("ci_law40.txt"), "history", "2")),
                     "history = 2, expected 0 or 1"),
}


@pytest.mark.parametrize("name", BROKEN)
def test_broken_input_fails(name, tmp_path, monkeypatch, capsys):
    edit, message = BROKEN[name]
    run = ci_run(tmp_path)
    edit(run)
    status, figures, error = post(run, monkeypatch, capsys)
    print(f"phase post: {name} returns {status} with {error.strip()!r}")
    assert status != 0
    assert figures == {}
    assert message in error


def test_exit_status_of_the_script(tmp_path):
    run = ci_run(tmp_path)
    script = [sys.executable, str(ROOT / "benches" / "phase_post.py"), str(run)]
    assert subprocess.run(script, capture_output=True).returncode == 0
    (run / phase_post.WAVE_FILE).unlink()
    done = subprocess.run(script, capture_output=True, text=True)
    print(f"phase post: without a waveform the script says {done.stderr.strip()!r}")
    assert done.returncode != 0
    assert done.stdout == ""


# History form
def history_run(tmp_path, log):
    """A history-form run folder."""
    return write_run(tmp_path / "history", log)


def test_history_case_by_hand(tmp_path, monkeypatch, capsys):
    status, figures, error = post(history_run(tmp_path, case("history_law40.txt")), monkeypatch, capsys)
    print(f"phase post: history case prints {figures}")
    assert status == 0, error
    assert list(figures) == ["history_lsb", "history_code", "history_supply_pct", "missing_codes"]
    assert float(figures["history_lsb"]) < 1e-6
    assert float(figures["history_supply_pct"]) == 0.0
    assert figures["missing_codes"] == "0"


@pytest.mark.parametrize("first, second, worst_code", [((3, 0.03), (26, -0.05), 26), ((3, -0.05), (26, 0.03), 3)])
def test_history_worst_in_both_orders(first, second, worst_code, tmp_path, monkeypatch, capsys):
    # Move the second visits of codes 3 and 26 by unequal amounts
    log = case("history_law40.txt")
    for index, lsb in (first, second):
        window = history_window(index, 1)
        log = moved(moved(log, f"tout_{window}", lsb * LSB_S), f"tout2_{window}", lsb * LSB_S)
    status, figures, error = post(history_run(tmp_path, log), monkeypatch, capsys)
    print(f"phase post: history moves {first} and {second} print {figures}")
    assert status == 0, error
    assert float(figures["history_lsb"]) == pytest.approx(0.05, abs=1e-6)
    assert figures["history_code"] == str(worst_code)


@pytest.mark.parametrize("currents", [(2.04e-3, 1.97e-3), (1.97e-3, 2.04e-3)])
def test_history_supply_by_hand(currents, tmp_path, monkeypatch, capsys):
    # Change the second-visit current of codes 14 and 29 from 2 mA, by 2 % and 1.5 %
    log = case("history_law40.txt")
    for index, current in zip((14, 29), currents):
        log = replaced(log, f"supply_{history_window(index, 1)}", f"{current!r}")
    status, figures, error = post(history_run(tmp_path, log), monkeypatch, capsys)
    print(f"phase post: second-visit currents {currents} give {figures.get('history_supply_pct')} %")
    assert status == 0, error
    assert float(figures["history_supply_pct"]) == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("visit", [0, 1])
def test_history_lost_crossing(visit, tmp_path, monkeypatch, capsys):
    log = lost_crossing(case("history_law40.txt"), history_window(17, visit))
    status, figures, error = post(history_run(tmp_path, log), monkeypatch, capsys)
    print(f"phase post: code 17 lost in visit {visit} prints {figures}")
    assert status == 0, error
    assert float(figures["history_lsb"]) == 14.0
    assert figures["history_code"] == "17"
    assert figures["missing_codes"] == "1"


@pytest.mark.parametrize("edit, message", [
    (lambda log: replaced(log, "windows", "63"), "windows = 63, expected 64"),
    (lambda log: replaced(log, "history", "0"), "windows = 64, expected 32"),
    (lambda log: replaced(log, f"supply_{history_window(5, 0)}", "0.0"), "supply of code 5"),
])
def test_history_broken_input_fails(edit, message, tmp_path, monkeypatch, capsys):
    status, figures, error = post(history_run(tmp_path, edit(case("history_law40.txt"))), monkeypatch, capsys)
    print(f"phase post: broken history log returns {status} with {error.strip()!r}")
    assert status != 0
    assert message in error


# Two runs
@pytest.mark.parametrize("moves, worst_code", [({12: 0.04, 3: -0.02}, 12), ({12: 0.02, 3: -0.04}, 3)])
def test_compare_in_both_orders(moves, worst_code, tmp_path, monkeypatch, capsys):
    log = case("ci_law40.txt")
    for window, lsb in moves.items():
        log = moved(moved(log, f"tout_{window}", lsb * LSB_S), f"tout2_{window}", lsb * LSB_S)
    first, second = write_run(tmp_path / "a", case("ci_law40.txt")), write_run(tmp_path / "b", log)
    for folders in ((first, second), (second, first)):
        status, printed, error = post(None, monkeypatch, capsys, "--compare", *folders)
        print(f"phase post: compare prints {printed}")
        assert status == 0, error
        assert printed["largest code difference"] == f"0.0400 LSB at code {worst_code}"


def test_compare_removes_the_common_offset(tmp_path, monkeypatch, capsys):
    # Delay every code by 0.1 LSB and code 5 by 0.13 LSB
    log = case("ci_law40.txt")
    for window in range(CODE_COUNT):
        lsb = 0.13 if window == 5 else 0.1
        log = moved(moved(log, f"tout_{window}", lsb * LSB_S), f"tout2_{window}", lsb * LSB_S)
    first, second = write_run(tmp_path / "a", case("ci_law40.txt")), write_run(tmp_path / "b", log)

    # Expect the mean move as the offset, and 0.13 LSB less that mean at code 5, in both orders
    offset = (31 * 0.1 + 0.13) / 32
    for folders, sign in (((first, second), -1), ((second, first), 1)):
        status, printed, error = post(None, monkeypatch, capsys, "--compare", *folders)
        print(f"phase post: compare with a common delay prints {printed}")
        assert status == 0, error
        assert printed["largest code difference"] == "0.1300 LSB at code 5"
        assert printed["common offset"] == f"{sign * offset:.4f} LSB"
        assert printed["largest difference after the offset"] == f"{0.13 - offset:.4f} LSB at code 5"


@pytest.mark.parametrize("moves, worst_code", [({12: 0.04, 3: -0.02}, 12), ({12: 0.02, 3: -0.04}, 3)])
def test_compare_pairs_codes_across_orders(moves, worst_code, tmp_path, monkeypatch, capsys):
    # Move two codes of the reverse-order run, found by their code lines
    log = case("reversed_law40.txt")
    windows = phase_post.read_windows(log, "case")[1]
    for index, lsb in moves.items():
        window = [window.index for window in windows].index(index)
        log = moved(moved(log, f"tout_{window}", lsb * LSB_S), f"tout2_{window}", lsb * LSB_S)
    first, second = write_run(tmp_path / "a", case("ci_law40.txt")), write_run(tmp_path / "b", log)
    for folders in ((first, second), (second, first)):
        status, printed, error = post(None, monkeypatch, capsys, "--compare", *folders)
        print(f"phase post: compare across orders prints {printed}")
        assert status == 0, error
        assert printed["largest code difference"] == f"0.0400 LSB at code {worst_code}"


@pytest.mark.parametrize("second_log, message", [
    (lambda: lost_crossing(case("ci_law40.txt"), 22), "code 22 has no crossing in"),
    (lambda: case("history_law40.txt"), "cannot be compared"),
])
def test_compare_refuses(second_log, message, tmp_path, monkeypatch, capsys):
    first, second = write_run(tmp_path / "a", case("ci_law40.txt")), write_run(tmp_path / "b", second_log())
    status, _, error = post(None, monkeypatch, capsys, "--compare", first, second)
    print(f"phase post: compare returns {status} with {error.strip()!r}")
    assert status != 0
    assert message in error


# Shared definitions
def test_fft_lag_of_unevenly_sampled_sines():
    # Sample two sines on an uneven grid with steps of 1 to 9 ps, the output 47 degrees late
    steps = np.tile([1e-12, 4e-12, 9e-12, 2e-12, 6e-12], 400)
    times = np.concatenate([[0.0], np.cumsum(steps)])
    reference = np.sin(2 * math.pi * times / PERIOD)
    output = np.sin(2 * math.pi * times / PERIOD - math.radians(47.0))
    lag = metrics.fft_lag_deg(times, reference, output, 1.3e-9, PERIOD)
    print(f"phase post: 47 degree lag reads {lag:.5f} degrees")
    assert lag == pytest.approx(47.0, abs=0.01 * LSB_DEG)
    assert metrics.fft_lag_deg(times, output, reference, 1.3e-9, PERIOD) == pytest.approx(313.0, abs=0.01 * LSB_DEG)


def test_duty_error_across_the_wrap():
    # Fall before or after the rise, a quarter LSB long either way
    rise, quarter = 1e-9, 0.25 * LSB_S
    assert metrics.duty_error_lsb(rise, rise + PERIOD / 2 + quarter, PERIOD) == pytest.approx(0.25)
    assert metrics.duty_error_lsb(rise, rise - PERIOD / 2 + quarter, PERIOD) == pytest.approx(0.25)
    assert metrics.duty_error_lsb(rise, rise - PERIOD / 2 - quarter, PERIOD) == pytest.approx(-0.25)
    assert metrics.duty_error_lsb(None, rise, PERIOD) == 14.0


@pytest.mark.parametrize("moves, index", [((0.2, -0.3), 1), ((0.3, -0.2), 0)])
def test_method_agreement_in_both_orders(moves, index):
    # Move two of four codes by unequal amounts, around a common offset of 200 degrees that wraps
    base = [10.0 * code for code in range(4)]
    crossing = [(phase + 200.0 + lsb * LSB_DEG) % 360.0 for phase, lsb in zip(base, moves + (0.0, 0.0))]
    agreement = metrics.method_agreement(crossing, base)
    print(f"phase post: moves {moves} give {agreement}")

    # Expect the offset to take a quarter of the sum, leaving 0.275 LSB on the larger move
    assert agreement.offset_lsb == pytest.approx(float(metrics.wrap180(200.0)) / LSB_DEG + sum(moves) / 4, abs=1e-4)
    assert agreement.diff_index == index
    assert agreement.diff_lsb == pytest.approx(0.275, abs=1e-4)


def test_method_agreement_needs_a_common_code():
    with pytest.raises(ValueError, match="no code has a phase in both methods"):
        metrics.method_agreement([None, 10.0], [20.0, None])
