"""Weighted adder figures from the bench log."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
from fujphasesizer import metrics  # noqa: E402
from fujphasesizer.measures import MeasureError, optional, parse_measures, read_log, require  # noqa: E402

WINDOWS = 8


def code_of_window(window):
    """The bench steps codes 7 down to 0, positions 0 to 7."""
    return 7 - window


def window_phase_deg(reference_s, output_s, period_s):
    """Output phase in its measured cycle, or None without a crossing there."""
    if output_s is None or not reference_s <= output_s < reference_s + period_s:
        return None
    return ((output_s - reference_s) / period_s * 360.0) % 360.0


def code_measures(text, source):
    """Phases, swings and supply currents of one bench run, listed by code."""
    values = parse_measures(text)
    period = require(values, "period_s", source)
    if period <= 0:
        raise MeasureError(f"{source}: period_s = {period} is not positive")
    count = int(require(values, "windows", source))
    if count != WINDOWS:
        raise MeasureError(f"{source}: windows = {count}, expected {WINDOWS}")

    # Collect each window by its code
    phases, swing_p, swing_n, supply = [None] * WINDOWS, [0.0] * WINDOWS, [0.0] * WINDOWS, [0.0] * WINDOWS
    for window in range(WINDOWS):
        code = code_of_window(window)
        reference = require(values, f"tref_{window}", source)
        output = optional(values, f"tout_{window}", source)
        phases[code] = window_phase_deg(reference, output, period)
        swing_p[code] = 1000.0 * (require(values, f"maxp_{window}", source) - require(values, f"minp_{window}", source))
        swing_n[code] = 1000.0 * (require(values, f"maxn_{window}", source) - require(values, f"minn_{window}", source))
        supply[code] = 1000.0 * require(values, f"supply_{window}", source)
    return phases, swing_p, swing_n, supply


def figures(text, source):
    """Quadrant figures of one bench run."""
    return metrics.quadrant_figures(*code_measures(text, source))


def largest_difference(first_text, second_text, first_source, second_source):
    """The code whose phase differs most between two runs, and by how much in LSB."""
    first = code_measures(first_text, first_source)[0]
    second = code_measures(second_text, second_source)[0]
    for code, (one, other) in enumerate(zip(first, second)):
        if one is None or other is None:
            raise MeasureError(f"code {code} has no crossing in {first_source if one is None else second_source}")
    return metrics.largest_phase_difference(first, second)


def compare(first_folder, second_folder):
    """Print the largest code difference of two run folders."""
    first_log, second_log = Path(first_folder) / "run.log", Path(second_folder) / "run.log"
    difference, code = largest_difference(read_log(first_log), read_log(second_log), str(first_log), str(second_log))
    print(f"largest code difference = {difference:.4f} LSB at code {code}")


def main():
    arguments = sys.argv[1:]
    try:
        # Compare two runs, for the dwell check
        if arguments[:1] == ["--compare"]:
            if len(arguments) != 3:
                raise MeasureError("--compare takes two run folders")
            compare(arguments[1], arguments[2])
            return 0

        folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
        log = folder / "run.log"
        result = figures(read_log(log), str(log))
    except (MeasureError, ValueError) as error:
        print(f"adder_post: {error}", file=sys.stderr)
        return 1

    # Print the figures under the bench's names
    for name, value in result.as_dict("adder").items():
        print(f"{name.split('.', 1)[1]} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
