"""Adder bench post-processing."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from fujphasesizer.measures import MeasureError, parse_measures, require

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import adder_post  # noqa: E402

PERIOD = 500e-12
CASES = ROOT / "tests" / "cases" / "adder"


def ideal_lag_deg(code):
    """Lag of the ideal law in quadrant 0, by hand: atan((1 - a) / a)."""
    a = code / 7.0
    return math.degrees(math.atan2(1.0 - a, a))


def synthetic_log(offset_deg=40.0, drop=None, swing_p=None, supply=None, garble=None):
    """A bench log with crossings placed by the ideal law."""
    lines = ["windows = 8", f"period_s = {PERIOD:.6e}"]
    for window in range(8):
        code = 7 - window
        reference = 3.5e-9 + window * 1e-9
        lag = (ideal_lag_deg(code) + offset_deg) % 360.0
        output = reference + lag / 360.0 * PERIOD
        lines.append(f"tref_{window} = {reference:.9e}")
        if window == drop:
            lines.append(f" meas tran tout_{window} when vout=0 rise=1 td=1e-9 failed!")
        else:
            lines.append(f"tout_{window} = {output:.9e}")
        high = 1.15 if swing_p is None else 0.95 + swing_p[window] / 1000.0
        lines += [f"maxp_{window} = {high:.6f} at= 1e-9", f"minp_{window} = 0.950000 at= 1e-9"]
        lines += [f"maxn_{window} = 1.350000 at= 1e-9", f"minn_{window} = 0.950000 at= 1e-9"]
        current = 0.85e-3 if supply is None else supply[window] / 1000.0
        lines.append(f"supply_{window} = {current:.6e} from= 1e-9 to= 2e-9")
    text = "\n".join(lines) + "\n"
    return text.replace(*garble) if garble else text


def test_ideal_law_matches_hand_values():
    print("adder post: ideal law at offsets 40 and 350 degrees")
    for offset in (40.0, 350.0):
        result = adder_post.figures(synthetic_log(offset), "synthetic")
        assert result.dnl_lsb == pytest.approx(0.265, abs=5e-4)
        assert result.inl_lsb == pytest.approx(0.304, abs=5e-4)
        assert result.missing_codes == 0


def test_swing_and_current_by_hand():
    swings = [300.0, 240.0, 260.0, 270.0, 280.0, 290.0, 250.0, 310.0]
    currents = [0.80, 0.81, 0.86, 0.82, 0.83, 0.84, 0.85, 0.79]
    result = adder_post.figures(synthetic_log(swing_p=swings, supply=currents), "synthetic")
    assert result.swing_mvpp == pytest.approx(240.0, abs=1e-3)
    assert result.supply_ma == pytest.approx(0.86, abs=1e-6)

    # Reverse the order so the extremes sit elsewhere
    result = adder_post.figures(synthetic_log(swing_p=swings[::-1], supply=currents[::-1]), "synthetic")
    assert result.swing_mvpp == pytest.approx(240.0, abs=1e-3)
    assert result.supply_ma == pytest.approx(0.86, abs=1e-6)


def test_phase_of_a_window_by_hand():
    assert adder_post.window_phase_deg(1e-9, 1e-9 + 125e-12, PERIOD) == pytest.approx(90.0)
    assert adder_post.window_phase_deg(1e-9, 1e-9 + 499e-12, PERIOD) == pytest.approx(359.28)
    assert adder_post.window_phase_deg(1e-9, 1e-9 + 500e-12, PERIOD) is None
    assert adder_post.window_phase_deg(1e-9, None, PERIOD) is None


def test_failed_crossing_counts_as_missing():
    result = adder_post.figures(synthetic_log(drop=3), "synthetic")
    assert result.missing_codes == 1
    assert result.dnl_lsb >= 13.0


def test_schematic_log_case():
    text = (CASES / "schematic_tt.txt").read_text()
    result = adder_post.figures(text, "schematic_tt.txt")
    print(f"adder post: schematic tt gives dnl {result.dnl_lsb:.3f} LSB")
    assert 0.0 < result.dnl_lsb < 1.0
    assert result.missing_codes == 0
    assert 100.0 < result.swing_mvpp < 400.0


@pytest.mark.parametrize(
    "garble, message",
    [
        (("supply_3 = ", "supply_x = "), "supply_3 is missing"),
        (("maxp_5 = 1.150000", "maxp_5 = 1.1.5"), "maxp_5 reads"),
        (("tref_2 = 5.500000000e-09", "tref_2 = nan"), "tref_2 reads"),
        (("windows = 8", "windows = 7"), "windows = 7"),
        (("period_s", "period"), "period_s is missing"),
    ],
)
def test_bad_logs_fail_with_the_measure_name(garble, message):
    with pytest.raises(MeasureError, match=message):
        adder_post.figures(synthetic_log(garble=garble), "synthetic")


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "adder_post.py"), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "run.log" in done.stderr


def test_failed_measure_is_not_a_value():
    words = parse_measures(" meas tran tref_0 when vref=0 rise=1 td=1e-9 failed!\n")
    with pytest.raises(MeasureError, match="tref_0 failed"):
        require(words, "tref_0", "log")


def test_largest_difference_in_both_orders():
    base = synthetic_log(40.0)
    lsb_s = PERIOD / 28.0

    def moved(text, window, lsb):
        line = next(line for line in text.splitlines() if line.startswith(f"tout_{window} = "))
        value = float(line.split("=")[1])
        return text.replace(line, f"tout_{window} = {value + lsb * lsb_s:.12e}")

    # Move codes 5 and 1 (windows 2 and 6) by unequal amounts, then swap them
    first = moved(moved(base, 2, 0.2), 6, 0.1)
    second = moved(moved(base, 2, 0.1), 6, 0.2)
    difference, code = adder_post.largest_difference(first, base, "a", "b")
    assert (round(difference, 4), code) == (0.2, 5)
    difference, code = adder_post.largest_difference(base, second, "a", "b")
    assert (round(difference, 4), code) == (0.2, 1)


def test_difference_needs_every_crossing():
    with pytest.raises(MeasureError, match="code 4 has no crossing in second"):
        adder_post.largest_difference(synthetic_log(), synthetic_log(drop=3), "first", "second")
