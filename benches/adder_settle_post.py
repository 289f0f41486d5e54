"""Adder settling figures from the bench log."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
from fujphasesizer import metrics  # noqa: E402
from fujphasesizer.measures import MeasureError, parse_measures, read_log, require  # noqa: E402
from fujphasesizer.waveforms import integral  # noqa: E402

WINDOWS = 8
FORMS = ("short", "long")
CURRENT_FILE = "vcas_current.dat"

# Code steps of the long form whose charge is reported, by the window that they open
# Window 1 steps code 7 to 6 (bit 0), window 2 code 6 to 5 (bits 0 and 1) and window 4 code 4 to 3
# (every bit).
STEPS = {"step_charge_bit0_fc": 1, "step_charge_bits01_fc": 2, "step_charge_4to3_fc": 4}


def code_of_window(window):
    """Each form steps codes 7 down to 0."""
    return 7 - window


def timing(values, source):
    """Period and window lengths of the run, all positive."""
    names = ("period_s", "settle_s", "short_window_s", "long_window_s")
    result = {name: require(values, name, source) for name in names}
    for name, value in result.items():
        if value <= 0:
            raise MeasureError(f"{source}: {name} = {value} is not positive")
    count = int(require(values, "windows", source))
    if count != WINDOWS:
        raise MeasureError(f"{source}: windows = {count}, expected {WINDOWS}")
    return result


def form_phases_deg(values, form, period, source):
    """Output phase of every code in one form, each measured in its own last cycle."""
    phases = [0.0] * WINDOWS
    for window in range(WINDOWS):
        reference = require(values, f"tref_{form}_{window}", source)
        output = require(values, f"tout_{form}_{window}", source)
        if not reference <= output < reference + period:
            raise MeasureError(f"{source}: tout_{form}_{window} is not within one period after tref_{form}_{window}")
        phases[code_of_window(window)] = (output - reference) / period * 360.0
    return phases


def settle_lsb(text, source):
    """Largest phase difference of a code between the short and the long form, and its code."""
    values = parse_measures(text)
    period = timing(values, source)["period_s"]
    short, long = (form_phases_deg(values, form, period, source) for form in FORMS)
    return metrics.largest_phase_difference(short, long)


def read_current(path):
    """Time and current columns of an ngspice wrdata file, in rising time."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: current file not found")
    times, currents = [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasureError(f"{path}:{number}: expected a time and a current, read {line.strip()!r}")
        try:
            time, current = float(words[0]), float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {line.strip()!r} is no pair of numbers") from None
        if not (math.isfinite(time) and math.isfinite(current)):
            raise MeasureError(f"{path}:{number}: {line.strip()!r} is not finite")
        if times and time < times[-1]:
            raise MeasureError(f"{path}:{number}: time runs backwards")
        times.append(time)
        currents.append(current)
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return times, currents


def step_charges_fc(text, times, currents, source):
    """Charge drawn from vcas over each reported long window, above the current before its step."""
    values = parse_measures(text)
    spans = timing(values, source)
    period, long = spans["period_s"], spans["long_window_s"]
    first = spans["settle_s"] + WINDOWS * spans["short_window_s"]
    charges = {}
    for name, window in STEPS.items():
        step = first + window * long
        baseline = integral(times, currents, step - period, step, source) / period
        charges[name] = 1e15 * (integral(times, currents, step, step + long, source) - baseline * long)
    return charges


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    try:
        text = read_log(log)
        worst, code = settle_lsb(text, str(log))
        times, currents = read_current(folder / CURRENT_FILE)
        charges = step_charges_fc(text, times, currents, str(folder / CURRENT_FILE))
    except (MeasureError, ValueError) as error:
        print(f"adder_settle_post: {error}", file=sys.stderr)
        return 1

    # Print the figures under the bench's names
    print(f"settle_lsb = {worst:.6g}")
    print(f"settle_code = {code}")
    for name, value in charges.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
