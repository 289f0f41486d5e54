"""Divider start-up and quadrature figures."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
from fujphasesizer.measures import MeasureError, parse_measures, read_log, require  # noqa: E402
from fujphasesizer.waveforms import read_columns, span  # noqa: E402

WAVE_FILE = "divider_wave.dat"
WAVE_COLUMNS = ("time", "clk", "init", "i_p", "i_n", "q_p", "q_n")
OUTPUTS = ("i_p", "i_n", "q_p", "q_n")

# Segment kinds
STATIC_CLOCK = 1
RUNNING_CLOCK = 2

# Master periods from the later of release and clock start to the check span
SETTLE_PERIODS = 3

# Allowed deviation of an output's half period from one master period, as a fraction of it
TOLERANCE = 0.25

# Edge senses
RISE = 0
FALL = 1


class Undecided(MeasureError):
    """A run whose quadrature cannot be measured, with the figures that could be."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


@dataclass(frozen=True)
class Segment:
    """One start case of the bench."""

    index: int
    kind: int
    release: float
    start: float
    end: float
    check: float
    steady: float


@dataclass(frozen=True)
class Bench:
    """Master period, output level and start cases of one run."""

    period: float
    level: float
    segments: tuple

    @property
    def output_period(self):
        return 2.0 * self.period


@dataclass(frozen=True)
class Error:
    """Quadrature error of one I edge."""

    degrees: float
    segment: int
    edge: int


def note(message):
    """Write a remark on stderr."""
    print(f"divider_post: {message}", file=sys.stderr)


# Log
def whole(values, name, source):
    """A measure that must hold a whole number."""
    value = require(values, name, source)
    if value != round(value):
        raise MeasureError(f"{source}: {name} = {value:g} is no whole number")
    return int(round(value))


def read_segment(values, index, period, steady_periods, source):
    """Kind and times of one segment, checked against its kind."""
    kind = whole(values, f"kind_{index}", source)
    if kind not in (STATIC_CLOCK, RUNNING_CLOCK):
        raise MeasureError(f"{source}: kind_{index} = {kind}, expected {STATIC_CLOCK} or {RUNNING_CLOCK}")
    release, start, end = (require(values, f"{name}_{index}", source) for name in ("release", "start", "end"))

    # Check the order of release and clock start
    if kind == STATIC_CLOCK and start <= release:
        raise MeasureError(f"{source}: segment {index} of kind 1 starts its clock at {start:.6g} s, "
                           f"not after the release at {release:.6g} s")
    if kind == RUNNING_CLOCK and start >= release:
        raise MeasureError(f"{source}: segment {index} of kind 2 starts its clock at {start:.6g} s, "
                           f"not before the release at {release:.6g} s")

    # Open the check span three master periods after the later event, and the steady span later
    check = max(release, start) + SETTLE_PERIODS * period
    steady = max(release, start) + steady_periods * period
    if end <= steady:
        raise MeasureError(f"{source}: segment {index} ends at {end:.6g} s, "
                           f"not after its steady span opens at {steady:.6g} s")
    return Segment(index, kind, release, start, end, check, steady)


def read_bench(text, source):
    """Period, level and segments of a run."""
    values = parse_measures(text)
    period = require(values, "period_s", source)
    if period <= 0:
        raise MeasureError(f"{source}: period_s = {period:g} is not positive")
    level = require(values, "level_v", source)
    count = whole(values, "segments", source)
    if count < 2:
        raise MeasureError(f"{source}: segments = {count}, expected at least 2")
    steady_periods = require(values, "steady_periods", source)
    if steady_periods < SETTLE_PERIODS:
        raise MeasureError(f"{source}: steady_periods = {steady_periods:g}, expected at least {SETTLE_PERIODS}")
    segments = tuple(read_segment(values, index, period, steady_periods, source) for index in range(count))
    return Bench(period, level, segments)


# Crossings
def crossings(times, values, level, start, stop, source):
    """Times at which a waveform crosses a level from start to stop, and their senses (RISE or FALL)."""
    first, last = span(times, start, stop, source)
    times, values = times[first:last + 1], values[first:last + 1]

    # Find the sample pairs on either side of the level
    above = values >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    t0, t1 = times[index], times[index + 1]
    v0, v1 = values[index], values[index + 1]

    # Interpolate linearly and keep the crossings within the span
    found = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    senses = np.where(above[index + 1], RISE, FALL)
    inside = (found >= start) & (found <= stop)
    return found[inside], senses[inside]


# Toggling
def toggle_miss(wave, name, segment, bench, source):
    """Why an output does not toggle once a master period over a segment's check span, or None."""
    found, _ = crossings(wave["time"], wave[name], bench.level, segment.check, segment.end, source)
    period = bench.period
    late = (1.0 + TOLERANCE) * period
    early = (1.0 - TOLERANCE) * period
    bounds = f"outside {1.0 - TOLERANCE:g} to {1.0 + TOLERANCE:g} master periods"

    # Check the count, the ends and every spacing
    if len(found) < 2:
        return (f"{name} crosses {bench.level:g} V {len(found)} times from {segment.check:.6g} s "
                f"to {segment.end:.6g} s")
    if found[0] - segment.check > late:
        return (f"{name} first crosses at {found[0]:.6g} s, {(found[0] - segment.check) / period:.3g} "
                f"master periods after the check span opens at {segment.check:.6g} s")
    if segment.end - found[-1] > late:
        return (f"{name} last crosses at {found[-1]:.6g} s, {(segment.end - found[-1]) / period:.3g} "
                f"master periods before the end at {segment.end:.6g} s")
    spacing = np.diff(found)
    wrong = np.flatnonzero((spacing < early) | (spacing > late))
    if wrong.size:
        index = wrong[0]
        return (f"{name} crosses at {found[index]:.6g} s and {found[index + 1]:.6g} s, "
                f"{spacing[index] / period:.3g} master periods apart, {bounds}")
    return None


def segment_runs(wave, segment, bench, source):
    """1 when all four outputs toggle at fclk/2 over a segment's check span, else 0."""
    running = 1
    for name in OUTPUTS:
        miss = toggle_miss(wave, name, segment, bench, source)
        if miss is not None:
            note(f"segment {segment.index}: {miss}")
            running = 0
    return running


def polarity(wave, segment, bench, source):
    """Parity of the master clock edges from the clock start to the first I rise of the check span, or None."""
    times = wave["time"]
    found, senses = crossings(times, wave["i_p"] - wave["i_n"], 0.0, segment.check, segment.end, source)
    rises = found[senses == RISE]
    if not rises.size:
        return None

    # Count the rising clock edges before that I rise
    edges, senses = crossings(times, wave["clk"], 0.0, segment.start - bench.period / 2, rises[0], source)
    return int(np.count_nonzero((senses == RISE) & (edges < rises[0])) % 2)


# Quadrature
def quadrature_errors(wave, segment, bench, source):
    """I edge times and signed I-to-Q errors in degrees over a segment's check span, by edge sense."""
    times = wave["time"]
    i_times, i_senses = crossings(times, wave["i_p"] - wave["i_n"], 0.0, segment.check, segment.end, source)
    q_times, q_senses = crossings(times, wave["q_p"] - wave["q_n"], 0.0, segment.check, segment.end, source)
    period = bench.output_period

    # Pair each I edge with the next Q edge of the same sense
    errors = {RISE: [], FALL: []}
    for sense in (RISE, FALL):
        q_edges = q_times[q_senses == sense]
        for i_time in i_times[i_senses == sense]:
            later = q_edges[q_edges > i_time]
            if later.size:
                errors[sense].append((i_time, (later[0] - i_time - period / 4) / period * 360.0))
    return errors


def errors_from(errors, begin):
    """The errors of the I edges from begin on, by edge sense."""
    return {sense: [degrees for time, degrees in pairs if time >= begin] for sense, pairs in errors.items()}


def worst(errors, sense):
    """Largest absolute error of one sense over the segments, the first such on a tie."""
    found = None
    for index, segment_errors in enumerate(errors):
        for degrees in segment_errors[sense]:
            if found is None or abs(degrees) > found.degrees:
                found = Error(abs(degrees), index, sense)
    return found


# Swing
def swing_mvpp(times, values, start, stop, source):
    """Peak-to-peak of a waveform from start to stop, in mV."""
    first, last = span(times, start, stop, source)
    times, values = times[first:last + 1], values[first:last + 1]
    inside = values[(times > start) & (times < stop)]
    ends = np.interp([start, stop], times, values)
    samples = np.concatenate([inside, ends])
    return 1e3 * float(np.max(samples) - np.min(samples))


def figures(folder):
    """Printed figures of one run folder."""
    folder = Path(folder)
    log = folder / "run.log"
    bench = read_bench(read_log(log), str(log))
    wave_path = folder / WAVE_FILE
    wave = read_columns(wave_path, WAVE_COLUMNS)
    source = str(wave_path)

    # Measure every segment
    per_segment, errors, start_errors, swings = {}, [], [], []
    for segment in bench.segments:
        per_segment[f"running_{segment.index}"] = segment_runs(wave, segment, bench, source)
        if segment.kind == STATIC_CLOCK:
            found = polarity(wave, segment, bench, source)
            if found is not None:
                per_segment[f"polarity_{segment.index}"] = found
        found = quadrature_errors(wave, segment, bench, source)
        errors.append(errors_from(found, segment.steady))
        start_errors.append(errors_from(found, segment.check))
        swings += [swing_mvpp(wave["time"], wave[name], segment.check, segment.end, source) for name in OUTPUTS]

    # Require every segment to run
    running = 1
    for segment in bench.segments:
        if not per_segment[f"running_{segment.index}"]:
            note(f"segment {segment.index} does not toggle at fclk/2, so running = 0")
            running = 0

    # Require one polarity over the kind-1 segments
    reference = None
    for segment in bench.segments:
        if segment.kind != STATIC_CLOCK:
            continue
        found = per_segment.get(f"polarity_{segment.index}")
        if found is None:
            note(f"segment {segment.index} has no rising I edge in its check span, so its polarity is undecided")
            running = 0
        elif reference is None:
            reference = segment
        elif found != per_segment[f"polarity_{reference.index}"]:
            note(f"segment {segment.index} starts with polarity {found}, "
                 f"segment {reference.index} with {per_segment[f'polarity_{reference.index}']}, so running = 0")
            running = 0

    # Require an I/Q pair of each sense in every segment
    undecided = []
    for segment, segment_errors in zip(bench.segments, errors):
        for sense, name in ((RISE, "rising"), (FALL, "falling")):
            if not segment_errors[sense]:
                undecided.append(f"segment {segment.index} has no {name} I edge with a Q edge after it "
                                 f"in its steady span")
    if undecided:
        running = 0
        result = {"running": running, "swing_mvpp": min(swings), **per_segment}
        raise Undecided(f"{'; '.join(undecided)}, so the quadrature is undecided", result)

    # Take the worst edge of each sense, and the worst from the start of the check span
    rise, fall = worst(errors, RISE), worst(errors, FALL)
    largest = rise if rise.degrees >= fall.degrees else fall
    early = [found for found in (worst(start_errors, RISE), worst(start_errors, FALL)) if found is not None]
    return {
        "running": running,
        "quadrature_deg": largest.degrees,
        "quadrature_rise_deg": rise.degrees,
        "quadrature_fall_deg": fall.degrees,
        "quadrature_segment": largest.segment,
        "quadrature_edge": largest.edge,
        "quadrature_start_deg": max(found.degrees for found in early),
        "swing_mvpp": min(swings),
        **per_segment,
    }


def print_figures(result):
    """Print figures as name = value lines."""
    for name, value in result.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(folder)
    except Undecided as error:
        print_figures(error.figures)
        note(str(error))
        return 1
    except (MeasureError, ValueError) as error:
        note(str(error))
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
