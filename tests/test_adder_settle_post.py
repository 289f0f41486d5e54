"""Adder settling post-processing."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import adder_settle_post  # noqa: E402

PERIOD = 500e-12
SETTLE = 3e-9
SHORT = 1e-9
LONG = 4e-9
LSB_S = PERIOD / 28.0
FIRST = SETTLE + 8 * SHORT
STEPS = {"step_charge_bit0_fc": FIRST + LONG, "step_charge_bits01_fc": FIRST + 2 * LONG, "step_charge_4to3_fc": FIRST + 4 * LONG}
STOP = FIRST + 8 * LONG


def bench_measures(shifts=None, short_deg=None, long_deg=None):
    """Measures of a run, with the short-form crossing of some codes moved by a time."""
    shifts, short_deg, long_deg = shifts or {}, short_deg or {}, long_deg or {}
    values = {"windows": 8, "period_s": PERIOD, "settle_s": SETTLE, "short_window_s": SHORT, "long_window_s": LONG}
    for form, start, length, phases in (("short", SETTLE, SHORT, short_deg), ("long", FIRST, LONG, long_deg)):
        for window in range(8):
            code = 7 - window
            reference = start + (window + 1) * length - PERIOD
            phase = phases.get(code, 20.0 + 40.0 * code)
            shift = shifts.get(code, 0.0) if form == "short" else 0.0
            values[f"tref_{form}_{window}"] = reference
            values[f"tout_{form}_{window}"] = reference + phase / 360.0 * PERIOD + shift
    return values


def current_rows(areas_fc=None, leakage=0.0, sign=1.0):
    """Wrdata rows of vcas current, a triangle of known area 0.5 ns after every reported step."""
    areas_fc = areas_fc or {name: 0.0 for name in STEPS}
    width = 1e-9
    pulses = [(STEPS[name] + 0.5e-9, 2e-15 * area / width) for name, area in areas_fc.items()]

    # Lay an uneven grid, then add the triangle corners
    times, time, index = {0.0, STOP}, 0.0, 0
    while time < STOP:
        times.add(time)
        time += (3e-12, 11e-12, 29e-12, 47e-12)[index % 4]
        index += 1
    for start, _ in pulses:
        times.update((start, start + width / 2, start + width))

    rows = []
    for time in sorted(times):
        current = leakage
        for start, peak in pulses:
            current += sign * peak * max(0.0, 1.0 - abs(time - start - width / 2) / (width / 2))
        rows.append(f" {time!r}\t{current!r}")
    return rows


def run_bench(folder, values, rows, monkeypatch, capsys):
    """Write the log and current file, run main and read back its figures."""
    if values:
        lines = []
        for name, value in values.items():
            if value is None:
                lines.append(f" meas tran {name} when vout=0 rise=1 td=1e-9 failed!")
            else:
                lines.append(f"{name} = {value!r}")
        (folder / "run.log").write_text("\n".join(lines) + "\n")
    if rows:
        (folder / "vcas_current.dat").write_text("\n".join(rows) + "\n")
    monkeypatch.setattr(sys, "argv", ["adder_settle_post.py", str(folder)])
    code = adder_settle_post.main()
    out = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, out.err


def test_settle_shift_by_hand(tmp_path, monkeypatch, capsys):
    code, figures, _ = run_bench(tmp_path, bench_measures(shifts={3: 1.786e-12}), current_rows(), monkeypatch, capsys)
    print(f"adder settle post: 1.786 ps on code 3 reads {figures['settle_lsb']:.4f} LSB")
    assert code == 0
    assert figures["settle_lsb"] == pytest.approx(0.1000, abs=1e-4)
    assert figures["settle_code"] == 3


@pytest.mark.parametrize("short, long", [(359.0, 1.0), (1.0, 359.0)])
def test_settle_across_the_wrap(short, long, tmp_path, monkeypatch, capsys):
    values = bench_measures(short_deg={5: short}, long_deg={5: long})
    code, figures, _ = run_bench(tmp_path, values, current_rows(), monkeypatch, capsys)
    print(f"adder settle post: {short} against {long} degrees reads {figures['settle_lsb']:.4f} LSB")
    assert code == 0
    assert figures["settle_lsb"] == pytest.approx(2.0 / (360.0 / 28.0), abs=1e-4)
    assert figures["settle_code"] == 5


@pytest.mark.parametrize("lsb", [0.0201, 0.0199])
def test_settle_either_side_of_limit(lsb, tmp_path, monkeypatch, capsys):
    code, figures, _ = run_bench(tmp_path, bench_measures(shifts={6: lsb * LSB_S}), current_rows(), monkeypatch, capsys)
    print(f"adder settle post: {lsb} LSB on code 6 prints {figures['settle_lsb']}")
    assert code == 0
    assert figures["settle_lsb"] == pytest.approx(lsb, abs=1e-6)
    assert (figures["settle_lsb"] > 0.02) == (lsb > 0.02)


@pytest.mark.parametrize("shifts, worst, worst_code", [({2: -0.3, 6: 0.1}, 0.3, 2), ({2: 0.1, 6: -0.3}, 0.3, 6)])
def test_settle_worst_in_both_orders(shifts, worst, worst_code):
    values = bench_measures(shifts={code: lsb * LSB_S for code, lsb in shifts.items()})
    text = "".join(f"{name} = {value!r}\n" for name, value in values.items())
    figure, code = adder_settle_post.settle_lsb(text, "synthetic")
    print(f"adder settle post: shifts {shifts} give {figure:.4f} LSB on code {code}")
    assert (round(float(figure), 4), code) == (worst, worst_code)


@pytest.mark.parametrize("leakage, sign", [(0.0, 1.0), (20e-12, 1.0), (20e-6, 1.0), (0.0, -1.0)])
def test_step_charge_by_hand(leakage, sign, tmp_path, monkeypatch, capsys):
    # Include a 20 uA leakage as well, since 20 pA over one long window is far below the tolerance
    areas = {"step_charge_bit0_fc": 50.0, "step_charge_bits01_fc": 30.0, "step_charge_4to3_fc": 80.0}
    code, figures, _ = run_bench(tmp_path, bench_measures(), current_rows(areas, leakage, sign), monkeypatch, capsys)
    print(f"adder settle post: leakage {leakage} A, sign {sign:+.0f} gives {figures}")
    assert code == 0
    for name, area in areas.items():
        assert figures[name] == pytest.approx(sign * area, rel=1e-3)


BROKEN = [
    ("missing log", "run.log"),
    ("missing current file", "current file not found"),
    ("three columns", "expected a time and a current"),
    ("not a number", "no pair of numbers"),
    ("time backwards", "time runs backwards"),
    ("file too short", "samples end before"),
    ("missing tout_long_3", "tout_long_3 is missing"),
    ("failed tout_short_2", "tout_short_2 failed"),
    ("late tout_long_5", "tout_long_5 is not within one period"),
    ("seven windows", "windows = 7"),
    ("zero period", "period_s = 0.0 is not positive"),
    ("negative period", "period_s = -5e-10 is not positive"),
]


@pytest.mark.parametrize("case, message", BROKEN)
def test_broken_bench_fails(case, message, tmp_path, monkeypatch, capsys):
    values, rows = bench_measures(), current_rows()
    edits = {
        "missing log": lambda: values.clear(),
        "missing current file": lambda: rows.clear(),
        "three columns": lambda: rows.insert(5, " 1e-10 2e-6 3e-6"),
        "not a number": lambda: rows.insert(5, " 1e-10 2e-6x"),
        "time backwards": lambda: rows.insert(5, " 5e-9 0.0"),
        "file too short": lambda: rows.__setitem__(slice(None), [row for row in rows if float(row.split()[0]) < 30e-9]),
        "missing tout_long_3": lambda: values.pop("tout_long_3"),
        "failed tout_short_2": lambda: values.update(tout_short_2=None),
        "late tout_long_5": lambda: values.update(tout_long_5=values["tref_long_5"] + 1.2 * PERIOD),
        "seven windows": lambda: values.update(windows=7),
        "zero period": lambda: values.update(period_s=0.0),
        "negative period": lambda: values.update(period_s=-500e-12),
    }
    edits[case]()
    code, _, error = run_bench(tmp_path, values, rows, monkeypatch, capsys)
    print(f"adder settle post: {case} returns {code} with {error.strip()!r}")
    assert code != 0
    assert message in error


def test_step_charge_window_edges(tmp_path, monkeypatch, capsys):
    # Put 100 ps triangles at the first and last edge of two windows and one just past a window,
    # so that an integration span shifted by a fifth of a period either way loses or gains a pulse
    width, peak = 100e-12, 2e-15 * 40.0 / 100e-12
    starts = [STEPS["step_charge_bit0_fc"], STEPS["step_charge_4to3_fc"] + LONG - width,
              STEPS["step_charge_bits01_fc"] + LONG + 20e-12]
    times = sorted({0.0, STOP} | {start + offset for start in starts for offset in (0.0, width / 2, width)}
                   | {k * 7e-12 for k in range(int(STOP / 7e-12))})
    rows = []
    for time in times:
        current = sum(peak * max(0.0, 1.0 - abs(time - start - width / 2) / (width / 2)) for start in starts)
        rows.append(f" {time!r}\t{current!r}")
    code, figures, _ = run_bench(tmp_path, bench_measures(), rows, monkeypatch, capsys)
    print(f"adder settle post: edge pulses give {figures}")
    assert code == 0
    assert figures["step_charge_bit0_fc"] == pytest.approx(40.0, rel=1e-3)
    assert figures["step_charge_4to3_fc"] == pytest.approx(40.0, rel=1e-3)
    assert figures["step_charge_bits01_fc"] == pytest.approx(0.0, abs=0.04)
