"""Interpolator phase figures from the bench log and waveforms."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
from fujphasesizer import metrics  # noqa: E402
from fujphasesizer.codemap import CI_ORDER, CODE_COUNT, HISTORY_ORDER  # noqa: E402
from fujphasesizer.measures import MeasureError, optional, parse_measures, read_log, require  # noqa: E402
from fujphasesizer.waveforms import read_columns  # noqa: E402

WAVE_FILE = "phase_wave.dat"
WAVE_COLUMNS = ("time", "vout", "vref")
FFT_DIFF_LIMIT_LSB = 0.3
FFT_OFFSET_LIMIT_LSB = 1.0

# Accept a crossing printed just outside its span, since the log prints seven digits
PRINT_TOLERANCE = 1e-6

# Read a code index from the select levels, which sit within microvolts of the rails
CODE_TOLERANCE = 0.01


@dataclass(frozen=True)
class Timing:
    """Period and windows of one run."""

    period: float
    window: float
    settle: float
    history: int
    windows: int

    def begin(self, window):
        """Time of the code step that opens a window."""
        return self.settle + window * self.window

    def end(self, window):
        """End of a window."""
        return self.begin(window) + self.window

    def start(self, window):
        """Start of the measured period, the last of the window."""
        return self.end(window) - self.period

    def settling(self):
        """True when the windows are long enough for a settling figure."""
        return self.window > 2 * self.period * (1 + PRINT_TOLERANCE)


@dataclass(frozen=True)
class Window:
    """Measures of one window."""

    index: int
    start: float
    reference: float
    rise: float
    early: float
    fall: float
    swing_p_mv: float
    swing_n_mv: float
    supply_ma: float


# Log
def read_timing(values, source):
    """Timing of the run, checked against the form that it names."""
    period = require(values, "period_s", source)
    window = require(values, "window_s", source)
    settle = require(values, "settle_s", source)
    history = require(values, "history", source)
    windows = require(values, "windows", source)

    # Check the form and the window count
    if history not in (0.0, 1.0):
        raise MeasureError(f"{source}: history = {history:g}, expected 0 or 1")
    expected = len(HISTORY_ORDER if history else CI_ORDER)
    if windows != expected:
        raise MeasureError(f"{source}: windows = {windows:g}, expected {expected} with history = {history:g}")

    # Check the spans
    if period <= 0:
        raise MeasureError(f"{source}: period_s = {period:g} is not positive")
    if window < period:
        raise MeasureError(f"{source}: window_s = {window:g} is shorter than one period ({period:g} s)")
    if settle < period / 4:
        raise MeasureError(f"{source}: settle_s = {settle:g} leaves no room before the first window")
    return Timing(period, window, settle, int(history), int(windows))


def latest_crossing(values, names, earliest, latest, period, source):
    """The latest of several crossings from earliest up to latest, or None."""
    tolerance = PRINT_TOLERANCE * (abs(latest) + period)
    found = None
    for name in names:
        time = optional(values, name, source)
        if time is not None and earliest - tolerance <= time <= latest + tolerance:
            found = time if found is None else max(found, time)
    return found


def code_index(values, window, source):
    """Code index that the select lines hold in a window."""
    level = require(values, f"code_{window}", source)
    index = round(level)
    if abs(level - index) > CODE_TOLERANCE or not 0 <= index < CODE_COUNT:
        raise MeasureError(f"{source}: code_{window} = {level:g} is no code index")
    return int(index)


def check_order(timing, indices, source):
    """Require every code index once, or twice in the history form."""
    visits = 2 if timing.history else 1
    for index in range(CODE_COUNT):
        count = indices.count(index)
        if count != visits:
            raise MeasureError(f"{source}: code {index} is held in {count} windows, expected {visits}")


def read_windows(text, source):
    """Timing and per-window measures of one run, in window order."""
    values = parse_measures(text)
    timing = read_timing(values, source)
    windows = []
    for window in range(timing.windows):
        start, end = timing.start(window), timing.end(window)
        search = start - timing.period / 4
        index = code_index(values, window, source)

        # Check that the reference crossed near the start of the period
        reference = require(values, f"tref_{window}", source)
        if not search <= reference < search + timing.period:
            raise MeasureError(f"{source}: tref_{window} = {reference:g} is not within a period of {start:g}")

        # Keep the latest output crossings up to the end of the window
        rise = latest_crossing(values, (f"tout_{window}", f"tout2_{window}"), search, end, timing.period, source)
        fall = latest_crossing(values, (f"tfall_{window}", f"tfall2_{window}"), search, end, timing.period, source)

        # Keep the latest crossing of the second period, for the settling figure
        second = timing.begin(window) + 2 * timing.period
        early = latest_crossing(values, (f"tearly_{window}", f"tearly2_{window}"), second - 1.25 * timing.period,
                                second, timing.period, source)

        # Read swings and current
        swing_p = 1000.0 * (require(values, f"maxp_{window}", source) - require(values, f"minp_{window}", source))
        swing_n = 1000.0 * (require(values, f"maxn_{window}", source) - require(values, f"minn_{window}", source))
        supply = 1000.0 * require(values, f"supply_{window}", source)
        windows.append(Window(index, start, reference, rise, early, fall, swing_p, swing_n, supply))
    check_order(timing, [window.index for window in windows], source)
    return timing, windows


def crossing_phases(timing, windows):
    """Zero-crossing phase of every window, in window order."""
    return [metrics.crossing_phase_deg(window.reference, window.rise, timing.period) for window in windows]


def by_index(windows, values):
    """Per-window values of a run with each code once, listed by code index."""
    listed = [None] * CODE_COUNT
    for window, value in zip(windows, values):
        listed[window.index] = value
    return listed


# Waveforms
def read_waveform(path):
    """Time, output and reference columns of the bench's wrdata file."""
    columns = read_columns(path, WAVE_COLUMNS)
    return tuple(columns[name] for name in WAVE_COLUMNS)


def fft_phases(path, timing, windows, crossing_deg):
    """FFT phase of every window, None where the zero crossing is missing."""
    times, output, reference = read_waveform(path)
    phases = []
    for window, crossing in zip(windows, crossing_deg):
        # Check that the samples cover the measured period
        tolerance = PRINT_TOLERANCE * (abs(window.start) + timing.period)
        if times[0] > window.start + tolerance or times[-1] < window.start + timing.period - tolerance:
            raise MeasureError(f"{path}: the samples do not cover the measured period of code {window.index}")

        # Count a code without a rising crossing as missing in both methods
        if crossing is None:
            phases.append(None)
        else:
            phases.append(metrics.fft_lag_deg(times, reference, output, window.start, timing.period))
    return phases


# Figures
def ci_figures(timing, windows, wave_path):
    """Figures of the CI or long form, by code index."""
    window_deg = crossing_phases(timing, windows)
    crossing_deg = by_index(windows, window_deg)
    swing_p = by_index(windows, [window.swing_p_mv for window in windows])
    swing_n = by_index(windows, [window.swing_n_mv for window in windows])
    supply = by_index(windows, [window.supply_ma for window in windows])
    result = metrics.phase_figures(crossing_deg, swing_p, swing_n, supply).as_dict("phase")

    # Duty cycle of every code
    errors = [metrics.duty_error_lsb(window.rise, window.fall, timing.period) for window in windows]
    result["phase.duty_lsb"] = metrics.duty_lsb(errors)

    # Settling, the second period of each window against its last
    if timing.settling():
        early_deg = by_index(windows, [metrics.crossing_phase_deg(window.reference, window.early, timing.period)
                                       for window in windows])
        settle, settle_index = metrics.largest_phase_difference(early_deg, crossing_deg)
        result["phase.settle_lsb"] = settle
        result["phase.settle_code"] = int(settle_index)

    # FFT phases and their INL
    fft_deg = by_index(windows, fft_phases(wave_path, timing, windows, window_deg))
    result["phase.fft_inl_lsb"] = metrics.phase_figures(fft_deg, swing_p, swing_n, supply).inl_lsb

    # Hold the common offset, then the difference left once it is removed
    try:
        agreement = metrics.method_agreement(crossing_deg, fft_deg)
    except ValueError as error:
        raise MeasureError(f"{wave_path}: {error}") from None
    if abs(agreement.offset_lsb) > FFT_OFFSET_LIMIT_LSB:
        raise MeasureError(
            f"{wave_path}: fft_offset_lsb = {agreement.offset_lsb:.3f} is beyond {FFT_OFFSET_LIMIT_LSB:g} LSB, "
            "so the zero crossings and the FFT phases disagree at every code"
        )
    result["phase.fft_diff_lsb"] = agreement.diff_lsb
    result["phase.fft_offset_lsb"] = agreement.offset_lsb

    # Flag a code whose two phases differ by more than harmonics and duty error explain
    # Report it rather than stop, because a real waveform can come near the limit and the
    # offset check above already stops a swapped edge.
    flagged = agreement.diff_lsb > FFT_DIFF_LIMIT_LSB
    result["phase.fft_flag"] = int(flagged)
    result["phase.fft_diff_code"] = int(agreement.diff_index)
    if flagged:
        print(
            f"phase_post: warning: {wave_path}: code {agreement.diff_index}: the zero crossing and the FFT phase "
            f"differ by {agreement.diff_lsb:.3f} LSB after the common offset, beyond {FFT_DIFF_LIMIT_LSB:g} LSB",
            file=sys.stderr,
        )
    return result


def history_figures(timing, windows, source):
    """Figures of the history form, by code index."""
    crossing_deg = crossing_phases(timing, windows)

    # Sort both visits by code index
    visits = [[None] * CODE_COUNT for _ in range(2)]
    supplies = [[0.0] * CODE_COUNT for _ in range(2)]
    seen = set()
    for window, phase in zip(windows, crossing_deg):
        visit = int(window.index in seen)
        seen.add(window.index)
        visits[visit][window.index] = phase
        supplies[visit][window.index] = window.supply_ma
    try:
        return metrics.history_figures(visits[0], visits[1], supplies[0], supplies[1]).as_dict("phase")
    except ValueError as error:
        raise MeasureError(f"{source}: {error}") from None


def figures(folder):
    """Printed figures of one run folder."""
    folder = Path(folder)
    log = folder / "run.log"
    timing, windows = read_windows(read_log(log), str(log))
    if timing.history:
        return history_figures(timing, windows, str(log))
    return ci_figures(timing, windows, folder / WAVE_FILE)


# Two runs
def code_phases(folder):
    """Zero-crossing phase of every code of a CI or long-form run."""
    log = Path(folder) / "run.log"
    timing, windows = read_windows(read_log(log), str(log))
    if timing.history:
        raise MeasureError(f"{log}: a history run has two phases per code, so it cannot be compared")
    return by_index(windows, crossing_phases(timing, windows))


def compare(first_folder, second_folder):
    """Largest phase difference of a code between two runs, raw and after their common offset."""
    first, second = code_phases(first_folder), code_phases(second_folder)
    for index, (one, other) in enumerate(zip(first, second)):
        if one is None or other is None:
            raise MeasureError(f"code {index} has no crossing in {first_folder if one is None else second_folder}")
    return metrics.largest_phase_difference(first, second), metrics.method_agreement(first, second)


def main():
    arguments = sys.argv[1:]
    try:
        # Compare two runs, for the dwell check
        if arguments[:1] == ["--compare"]:
            if len(arguments) != 3:
                raise MeasureError("--compare takes two run folders")
            (difference, index), agreement = compare(arguments[1], arguments[2])
            print(f"largest code difference = {difference:.4f} LSB at code {index}")
            print(f"common offset = {agreement.offset_lsb:.4f} LSB")
            print(f"largest difference after the offset = {agreement.diff_lsb:.4f} LSB at code {agreement.diff_index}")
            return 0

        folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
        result = figures(folder)
    except (MeasureError, ValueError) as error:
        print(f"phase_post: {error}", file=sys.stderr)
        return 1

    # Print the figures under the bench's names
    for name, value in result.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name.split('.', 1)[1]} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
