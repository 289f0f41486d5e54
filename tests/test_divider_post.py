"""Divider post-processing."""

import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import divider_post  # noqa: E402
from post_runs import copy_case as copy_committed  # noqa: E402
from post_runs import replace_line, run_main  # noqa: E402

CASES = ROOT / "tests" / "cases" / "divider"

# Hand figures of the case "hand", 4 GHz master clock, outputs from 1.2 V down to 0.9 V.
# Segment 0 (kind 1): Q rises at 1.660 ns, 130 ps after I at 1.530 ns, so the rising error is
# 5 ps of 500 ps, or 3.6 degrees. Segment 1 (kind 1): Q falls at 4.701 ns, 121 ps after I at
# 4.580 ns, or -2.88 degrees. Segment 2 (kind 2): Q falls at 7.199 ns, 119 ps after I at 7.080 ns,
# or -4.32 degrees, and q_n swings down to 0.91 V only. Both kind-1 segments see five rising
# clock edges from their clock start to their first I rise of the check span.
HAND = {
    "running": 1,
    "quadrature_deg": 4.32, "quadrature_rise_deg": 3.6, "quadrature_fall_deg": 4.32,
    "quadrature_segment": 2, "quadrature_edge": 1,
    "quadrature_start_deg": 4.32, "swing_mvpp": 290.0,
    "running_0": 1, "polarity_0": 1, "running_1": 1, "polarity_1": 1, "running_2": 1,
}


def run_post(folder, monkeypatch, capsys):
    """Run main on a folder and read back its figures."""
    return run_main(divider_post, folder, monkeypatch, capsys)


def copy_case(name, folder):
    """A writable copy of a committed case."""
    return copy_committed(CASES, name, folder)


def test_hand_case(tmp_path, monkeypatch, capsys):
    code, figures, error = run_post(copy_case("hand", tmp_path), monkeypatch, capsys)
    print(f"divider post: hand case reads {figures}")
    assert code == 0, error
    assert set(figures) == set(HAND)
    for name, value in HAND.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name


# Synthetic runs
PERIOD = 250e-12
STEP = 1e-12
RAMP = 40e-12
DELAY = 30e-12
CYCLES = 16
VDD, SWING, CLOCK_SWING = 1.2, 0.3, 0.3
LEVEL = VDD - SWING / 2
DEGREES_PER_PS = 360.0 / (2 * PERIOD * 1e12)

# Room before the first segment, between segments and after the last
LEAD, GAP, TAIL = 500e-12, 600e-12, 500e-12


@dataclass(frozen=True)
class Case:
    """One start case, with the faults of its divider.

    wait is the time from release to clock start (kind 1) or from clock start to release (kind 2).
    The divider holds state (I, Q) while init is high and ignores clock edges before start + wake
    and within the last sleep of the case. Q edges before start + late_until come q_late (rise,
    fall) after their ideal time, and every output edge after start + shift_at moves by shift.
    """

    kind: int = 1
    wait: float = 300e-12
    state: tuple = (0, 0)
    delay: float = DELAY
    wake: float = -math.inf
    sleep: float = 0.0
    q_late: tuple = (0.0, 0.0)
    late_until: float = math.inf
    shift_at: float = math.inf
    shift: float = 0.0


# Three kind-1 cases with different waits and one kind-2 case
BENCH = (Case(wait=300e-12), Case(wait=700e-12), Case(wait=1150e-12), Case(kind=2, wait=610e-12))


def with_case(index, **changes):
    """The bench with one case changed."""
    cases = list(BENCH)
    cases[index] = replace(cases[index], **changes)
    return cases


def ramps(times, low, high, initial, edges):
    """A waveform between two levels with a linear ramp centred on every edge (time, new state)."""
    values = np.full_like(times, high if initial else low)
    state = initial
    for time, new in sorted(edges):
        assert new != state
        step = (high - low) if new else (low - high)
        values += step * np.clip((times - time + RAMP / 2) / RAMP, 0.0, 1.0)
        state = new
    return values


def synthetic_run(folder, cases=BENCH, steady=3):
    """Log and waveforms of an ideal divider made of two latches, with the faults of each case."""
    clock, init = [], []
    outputs = {"i": [], "q": []}
    levels = list(cases[0].state)
    segments = []
    begin = LEAD
    for case in cases:
        if case.kind == 1:
            release, start = begin, begin + case.wait
        else:
            start, release = begin, begin + case.wait
        end = start + CYCLES * PERIOD
        segments.append((case.kind, release, start, end))
        init += [(release, 0), (end + 100e-12, 1)]

        # Reset the latches while init is high
        for output, held in zip(("i", "q"), case.state):
            if levels["iq".index(output)] != held:
                outputs[output].append((begin - 200e-12, held))
        levels = list(case.state)

        # Run the latches, I on rising and Q on falling clock edges
        for number in range(CYCLES):
            for edge, rising in ((start + number * PERIOD, True), (start + (number + 0.5) * PERIOD, False)):
                clock.append((edge, int(rising)))
                if edge < release or edge < start + case.wake or edge >= end - case.sleep:
                    continue
                if rising:
                    new, output, late = 1 - levels[1], "i", 0.0
                else:
                    new, output = levels[0], "q"
                    late = case.q_late[0 if levels[0] else 1] if edge < start + case.late_until else 0.0
                if new == levels["iq".index(output)]:
                    continue
                levels["iq".index(output)] = new
                time = edge + case.delay + late
                if time > start + case.shift_at:
                    time += case.shift
                outputs[output].append((time, new))
        begin = end + GAP

    # Sample every waveform on one grid
    stop = segments[-1][3] + TAIL
    times = np.arange(round(stop / STEP) + 1) * STEP
    columns = {
        "time": times,
        "clk": ramps(times, -CLOCK_SWING, CLOCK_SWING, 0, clock),
        "init": ramps(times, 0.0, VDD, 1, init),
    }
    for output, first in zip(("i", "q"), cases[0].state):
        columns[f"{output}_p"] = ramps(times, VDD - SWING, VDD, first, outputs[output])
        columns[f"{output}_n"] = ramps(times, VDD - SWING, VDD, 1 - first, [(t, 1 - new) for t, new in outputs[output]])

    # Write the wave file and the log
    table = np.column_stack([columns[name] for name in divider_post.WAVE_COLUMNS])
    np.savetxt(folder / divider_post.WAVE_FILE, table, fmt="%.12e", header=" ".join(divider_post.WAVE_COLUMNS),
               comments="")
    lines = [f"period_s = {PERIOD!r}", f"level_v = {LEVEL!r}", f"steady_periods = {steady}",
             f"segments = {len(segments)}"]
    for index, (kind, release, start, end) in enumerate(segments):
        lines += [f"kind_{index} = {kind}", f"release_{index} = {release!r}", f"start_{index} = {start!r}",
                  f"end_{index} = {end!r}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def test_running_divider(tmp_path, monkeypatch, capsys):
    code, figures, error = run_post(synthetic_run(tmp_path), monkeypatch, capsys)
    print(f"divider post: an ideal divider reads {figures}")
    assert code == 0, error
    assert figures["running"] == 1
    assert all(figures[f"running_{index}"] == 1 for index in range(len(BENCH)))
    assert figures["polarity_0"] == figures["polarity_1"] == figures["polarity_2"]
    assert "polarity_3" not in figures
    assert figures["quadrature_deg"] == pytest.approx(0.0, abs=1e-6)
    assert figures["swing_mvpp"] == pytest.approx(1e3 * SWING, abs=1e-6)


def test_stalled_segment_fails(tmp_path, monkeypatch, capsys):
    code, figures, error = run_post(synthetic_run(tmp_path, with_case(1, wake=math.inf)), monkeypatch, capsys)
    print(f"divider post: a stall in segment 1 returns {code} with {figures} and {error.strip()!r}")
    assert code == 1
    assert figures["running"] == 0
    assert figures["running_1"] == 0
    assert figures["running_0"] == figures["running_2"] == figures["running_3"] == 1
    assert "quadrature_deg" not in figures
    assert "segment 1" in error and "quadrature is undecided" in error


def test_early_stop_fails(tmp_path, monkeypatch, capsys):
    code, figures, error = run_post(synthetic_run(tmp_path, with_case(2, sleep=PERIOD)), monkeypatch, capsys)
    print(f"divider post: a stop one period early in segment 2 reads running = {figures['running']:.0f}")
    assert code == 0, error
    assert figures["running"] == 0
    assert figures["running_2"] == 0
    assert "segment 2" in error and "last crosses" in error
    assert figures["quadrature_deg"] == pytest.approx(0.0, abs=1e-6)


def test_opposite_polarity_fails(tmp_path, monkeypatch, capsys):
    code, figures, error = run_post(synthetic_run(tmp_path, with_case(2, state=(1, 1))), monkeypatch, capsys)
    print(f"divider post: polarities {[figures[f'polarity_{index}'] for index in range(3)]} "
          f"read running = {figures['running']:.0f}")
    assert code == 0, error
    assert all(figures[f"running_{index}"] == 1 for index in range(len(BENCH)))
    assert figures["polarity_2"] != figures["polarity_0"] == figures["polarity_1"]
    assert figures["running"] == 0
    assert "segment 2 starts with polarity" in error


@pytest.mark.parametrize("late_ps, edge", [((10, 3), divider_post.RISE), ((3, 10), divider_post.FALL)])
def test_quadrature_on_the_worse_edge(late_ps, edge, tmp_path, monkeypatch, capsys):
    late = tuple(value * 1e-12 for value in late_ps)
    code, figures, error = run_post(synthetic_run(tmp_path, with_case(1, q_late=late)), monkeypatch, capsys)
    print(f"divider post: Q late by {late_ps} ps reads {figures['quadrature_rise_deg']:.3f} and "
          f"{figures['quadrature_fall_deg']:.3f} degrees, edge {figures['quadrature_edge']:.0f}")
    assert code == 0, error
    assert figures["running"] == 1
    assert figures["quadrature_deg"] == pytest.approx(7.2, abs=1e-6)
    assert figures["quadrature_rise_deg"] == pytest.approx(late_ps[0] * DEGREES_PER_PS, abs=1e-6)
    assert figures["quadrature_fall_deg"] == pytest.approx(late_ps[1] * DEGREES_PER_PS, abs=1e-6)
    assert figures["quadrature_edge"] == edge
    assert figures["quadrature_segment"] == 1


@pytest.mark.parametrize("late_ps, segment", [((8, 4), 0), ((4, 8), 3)])
def test_worst_segment_in_both_orders(late_ps, segment, tmp_path, monkeypatch, capsys):
    cases = with_case(0, q_late=(late_ps[0] * 1e-12, 0.0))
    cases[3] = replace(cases[3], q_late=(late_ps[1] * 1e-12, 0.0))
    code, figures, error = run_post(synthetic_run(tmp_path, cases), monkeypatch, capsys)
    print(f"divider post: Q rises late by {late_ps} ps in segments 0 and 3, worst "
          f"{figures['quadrature_deg']:.3f} degrees in segment {figures['quadrature_segment']:.0f}")
    assert code == 0, error
    assert figures["quadrature_deg"] == pytest.approx(8 * DEGREES_PER_PS, abs=1e-6)
    assert figures["quadrature_segment"] == segment
    assert figures["quadrature_edge"] == divider_post.RISE
    assert figures["quadrature_fall_deg"] == pytest.approx(0.0, abs=1e-6)


# Segment 3 releases init 2.44 periods after its clock start, so its check span opens 5.44 periods
# and its steady span 9.44 periods after the start
@pytest.mark.parametrize("until_periods, steady_ps", [(8, 0.0), (math.inf, 12.0)])
def test_steady_span_leaves_out_the_start(until_periods, steady_ps, tmp_path, monkeypatch, capsys):
    cases = with_case(3, q_late=(12e-12, 12e-12), late_until=until_periods * PERIOD)
    code, figures, error = run_post(synthetic_run(tmp_path, cases, steady=7), monkeypatch, capsys)
    print(f"divider post: Q late by 12 ps up to {until_periods} periods reads {figures['quadrature_deg']:.3f} "
          f"degrees steady and {figures['quadrature_start_deg']:.3f} from the check span")
    assert code == 0, error
    assert figures["quadrature_start_deg"] == pytest.approx(12 * DEGREES_PER_PS, abs=1e-6)
    assert figures["quadrature_deg"] == pytest.approx(steady_ps * DEGREES_PER_PS, abs=1e-6)


def test_steady_span_without_edges_is_undecided(tmp_path, monkeypatch, capsys):
    code, figures, error = run_post(synthetic_run(tmp_path, steady=CYCLES - 1), monkeypatch, capsys)
    print(f"divider post: a steady span of one period returns {code} with {error.strip()!r}")
    assert code == 1
    assert "quadrature_deg" not in figures
    assert "steady span" in error


def test_steady_span_before_the_check_span_fails(tmp_path, monkeypatch, capsys):
    code, figures, error = run_post(synthetic_run(tmp_path, steady=2), monkeypatch, capsys)
    print(f"divider post: steady_periods = 2 returns {code} with {error.strip()!r}")
    assert code == 1
    assert "steady_periods = 2" in error


def test_negative_error_reads_positive(tmp_path, monkeypatch, capsys):
    cases = with_case(2, q_late=(0.0, -6e-12))
    code, figures, error = run_post(synthetic_run(tmp_path, cases), monkeypatch, capsys)
    print(f"divider post: Q falling 6 ps early reads {figures['quadrature_fall_deg']:.3f} degrees")
    assert code == 0, error
    assert figures["quadrature_fall_deg"] == pytest.approx(6 * DEGREES_PER_PS, abs=1e-6)
    assert figures["quadrature_edge"] == divider_post.FALL


# Tolerance bounds
@pytest.mark.parametrize("spacing, running", [(1.24, 1), (1.26, 0), (0.76, 1), (0.74, 0)])
def test_spacing_bounds(spacing, running, tmp_path, monkeypatch, capsys):
    # Move every output edge after the eighth master cycle, which stretches or squeezes one gap of each output
    cases = with_case(1, shift_at=8 * PERIOD, shift=(spacing - 1.0) * PERIOD)
    code, figures, error = run_post(synthetic_run(tmp_path, cases), monkeypatch, capsys)
    print(f"divider post: one gap of {spacing} periods reads running_1 = {figures['running_1']:.0f}")
    assert code == 0, error
    assert figures["running_1"] == running
    assert figures["running"] == running
    assert figures["quadrature_deg"] == pytest.approx(0.0, abs=1e-6)
    if not running:
        assert "segment 1" in error and "apart" in error


@pytest.mark.parametrize("distance, running", [(1.24, 1), (1.26, 0)])
def test_first_crossing_bound(distance, running, tmp_path, monkeypatch, capsys):
    # Wake the kind-2 divider 40 ps after its check span opens. The first edge it sees rises
    # 140 ps after the opening, so Q first crosses 265 ps plus the delay after it.
    delay = distance * PERIOD - 265e-12
    cases = with_case(3, wake=(610 + 750 + 40) * 1e-12, delay=delay)
    code, figures, error = run_post(synthetic_run(tmp_path, cases), monkeypatch, capsys)
    print(f"divider post: a first crossing {distance} periods in reads running_3 = {figures['running_3']:.0f}")
    assert code == 0, error
    assert figures["running_3"] == running
    assert figures["running"] == running
    if not running:
        assert "segment 3: q_p first crosses" in error


@pytest.mark.parametrize("distance, running", [(1.24, 1), (1.26, 0)])
def test_last_crossing_bound(distance, running, tmp_path, monkeypatch, capsys):
    # Ignore the last clock cycle, so that I last toggles on the rising edge two periods before the end
    delay = 2 * PERIOD - distance * PERIOD
    cases = with_case(0, sleep=PERIOD, delay=delay)
    code, figures, error = run_post(synthetic_run(tmp_path, cases), monkeypatch, capsys)
    print(f"divider post: a last crossing {distance} periods before the end reads running_0 = "
          f"{figures['running_0']:.0f}")
    assert code == 0, error
    assert figures["running_0"] == running
    assert figures["running"] == running
    if not running:
        assert "segment 0: i_p last crosses" in error


# Broken runs
def wave_rows(folder):
    """Lines of the waveform file."""
    return (folder / divider_post.WAVE_FILE).read_text().splitlines()


def write_rows(folder, rows, ending="\n"):
    (folder / divider_post.WAVE_FILE).write_text("\n".join(rows) + ending)


def log_value(folder, name):
    """The word after name = in the log."""
    for line in (folder / "run.log").read_text().splitlines():
        if line.startswith(f"{name} = "):
            return line.split(" = ")[1]
    raise AssertionError(f"no {name} in the log")


def set_log(folder, name, word):
    replace_line(folder / "run.log", f"{name} = {log_value(folder, name)}\n", f"{name} = {word}\n" if word else "")


BROKEN = {
    "missing log": (lambda folder: (folder / "run.log").unlink(), "simulation log not found"),
    "missing waveforms": (lambda folder: (folder / divider_post.WAVE_FILE).unlink(), "waveform file not found"),
    "missing end line": (lambda folder: set_log(folder, "end_2", None), "end_2 is missing"),
    "unparsed level": (lambda folder: set_log(folder, "level_v", "1.05V"), "no number"),
    "one segment": (lambda folder: set_log(folder, "segments", "1"), "segments = 1"),
    "fractional segments": (lambda folder: set_log(folder, "segments", "3.5"), "no whole number"),
    "kind 3": (lambda folder: set_log(folder, "kind_1", "3"), "kind_1 = 3"),
    "zero period": (lambda folder: set_log(folder, "period_s", "0"), "is not positive"),
    "clock before release": (lambda folder: set_log(folder, "start_0", log_value(folder, "release_0")),
                             "not after the release"),
    "release before clock": (lambda folder: set_log(folder, "release_3", log_value(folder, "start_3")),
                             "not before the release"),
    "short segment": (lambda folder: set_log(folder, "end_1", repr(float(log_value(folder, "start_1")) + 3 * PERIOD)),
                      "not after its steady span opens"),
    "end past the samples": (lambda folder: set_log(folder, "end_3", "1e-06"), "samples end before"),
    "wrong header": (lambda folder: write_rows(folder, [wave_rows(folder)[0].replace("q_n", "qb")]
                                               + wave_rows(folder)[1:]), "expected the header"),
    "garbled row": (lambda folder: write_rows(folder, wave_rows(folder)[:100]
                                              + [wave_rows(folder)[100].replace("e", "x", 1)]
                                              + wave_rows(folder)[101:]), "not a row of numbers"),
    "row cut short": (lambda folder: write_rows(folder, wave_rows(folder)[:500] + [wave_rows(folder)[500][:40]]
                                                + wave_rows(folder)[501:]), "expected 7 numbers"),
    "file cut mid-row": (lambda folder: write_rows(folder, wave_rows(folder)[:-100]
                                                   + [wave_rows(folder)[-100][:60]], ending=""),
                         "expected 7 numbers"),
    "file cut between rows": (lambda folder: write_rows(folder, wave_rows(folder)[:-1000]), "samples end before"),
    "time backwards": (lambda folder: write_rows(folder, wave_rows(folder)[:900] + [wave_rows(folder)[400]]
                                                 + wave_rows(folder)[900:]), "time runs backwards"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_run_fails(case, tmp_path, monkeypatch, capsys):
    folder = synthetic_run(tmp_path)
    edit, message = BROKEN[case]
    edit(folder)
    code, figures, error = run_post(folder, monkeypatch, capsys)
    print(f"divider post: {case} returns {code} with {error.strip()!r}")
    assert code == 1
    assert message in error
    assert "quadrature_deg" not in figures


@pytest.mark.parametrize("case", ["missing log", "garbled row"])
def test_broken_hand_case_fails(case, tmp_path, monkeypatch, capsys):
    folder = copy_case("hand", tmp_path)
    edit, message = BROKEN[case]
    edit(folder)
    code, figures, error = run_post(folder, monkeypatch, capsys)
    print(f"divider post: hand case with {case} returns {code} with {error.strip()!r}")
    assert code == 1
    assert message in error
    assert not figures
