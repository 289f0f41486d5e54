"""Select-step figures from the bench log and waveforms."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
from fujphasesizer.measures import MeasureError, parse_measures, read_log, require  # noqa: E402
from fujphasesizer.waveforms import integral, read_columns, span  # noqa: E402

WAVE_FILE = "select_wave.dat"
WAVE_COLUMNS = (
    "time",
    "straight3_pgate", "straight3_ngate", "cross3_pgate", "cross3_ngate",
    "straight4_pgate", "straight4_ngate", "cross4_pgate", "cross4_ngate",
    "i_p_current", "i_n_current", "q_p_current", "q_n_current", "i_pins", "q_pins",
)

# A gate is off within this fraction of vdd of its off rail
BAND = 0.1

# Length of the span before an edge whose mean current is the baseline, as a fraction of a window
BASELINE_FRACTION = 0.25


@dataclass(frozen=True)
class Edge:
    """One quadrant change of the bench."""

    name: str
    old: str
    new: str
    pair: str


# Edges in bench order, each with the path that turns off, the path that turns on and its input pair
EDGES = (
    Edge("sel3_rise", "straight3", "cross3", "i"),
    Edge("sel3_fall", "cross3", "straight3", "i"),
    Edge("sel4_rise", "straight4", "cross4", "q"),
    Edge("sel4_fall", "cross4", "straight4", "q"),
)


@dataclass(frozen=True)
class Timing:
    """Supply and windows of one run."""

    vdd: float
    settle: float
    window: float

    def begin(self, edge):
        """Time of the select edge that opens a window."""
        return self.settle + edge * self.window

    def end(self, edge):
        """End of a window."""
        return self.begin(edge) + self.window


# Log
def read_timing(text, source):
    """Supply, settling time and window length, all positive."""
    values = parse_measures(text)
    count = require(values, "edges", source)
    if count != len(EDGES):
        raise MeasureError(f"{source}: edges = {count:g}, expected {len(EDGES)}")
    names = ("vdd_v", "settle_s", "window_s")
    vdd, settle, window = (require(values, name, source) for name in names)
    for name, value in zip(names, (vdd, settle, window)):
        if value <= 0:
            raise MeasureError(f"{source}: {name} = {value} is not positive")
    return Timing(vdd, settle, window)


# Waveforms
def read_waveform(path):
    """Columns of the bench's wrdata file by name, in rising time."""
    return read_columns(path, WAVE_COLUMNS)


def value_at(times, values, time):
    """Linear interpolation of a waveform at one time."""
    return float(np.interp(time, times, values))


def crossing(times, values, index, level):
    """Time at which the segment from sample index to the next meets a level."""
    t0, t1 = times[index], times[index + 1]
    v0, v1 = values[index], values[index + 1]
    if v1 == v0:
        return float(t0)
    return float(t0 + (level - v0) / (v1 - v0) * (t1 - t0))


# Gate edges
def off_level(net, vdd):
    """The off rail of a gate net and the edge of its off band."""
    if net.endswith("_pgate"):
        return vdd, vdd * (1.0 - BAND)
    if net.endswith("_ngate"):
        return 0.0, vdd * BAND
    raise MeasureError(f"{net} is no gate net")


def is_off(value, net, vdd):
    """True when a gate lies within its off band."""
    rail, edge = off_level(net, vdd)
    return value >= edge if rail > 0 else value <= edge


def last_entry_off(times, values, net, vdd, start, stop, source):
    """Time from which a gate stays within its off band up to stop."""
    first, last = span(times, start, stop, source)
    if is_off(value_at(times, values, start), net, vdd):
        raise MeasureError(f"{source}: {net} is off before the edge at {start:.4g} s")
    if not is_off(value_at(times, values, stop), net, vdd):
        raise MeasureError(f"{source}: {net} is not off by {stop:.4g} s")

    # Walk back from the end to the last sample outside the band
    _, edge = off_level(net, vdd)
    for index in range(last - 1, first - 1, -1):
        if not is_off(values[index], net, vdd):
            return max(start, min(stop, crossing(times, values, index, edge)))
    return start


def first_exit_off(times, values, net, vdd, start, stop, source):
    """Time at which a gate first leaves its off band after start."""
    first, last = span(times, start, stop, source)
    if not is_off(value_at(times, values, start), net, vdd):
        raise MeasureError(f"{source}: {net} is not off before the edge at {start:.4g} s")
    if is_off(value_at(times, values, stop), net, vdd):
        raise MeasureError(f"{source}: {net} does not turn on by {stop:.4g} s")

    # Walk forward to the first sample outside the band
    _, edge = off_level(net, vdd)
    for index in range(first + 1, last + 1):
        if times[index] > start and not is_off(values[index], net, vdd):
            return max(start, min(stop, crossing(times, values, index - 1, edge)))
    return stop


def gap_ps(wave, timing, index, source):
    """First gate of the new path leaving its off band less the last gate of the old path entering it."""
    edge = EDGES[index]
    start, stop = timing.begin(index), timing.end(index)
    times = wave["time"]
    old_off = max(
        last_entry_off(times, wave[f"{edge.old}_{gate}"], f"{edge.old}_{gate}", timing.vdd, start, stop, source)
        for gate in ("pgate", "ngate")
    )
    new_on = min(
        first_exit_off(times, wave[f"{edge.new}_{gate}"], f"{edge.new}_{gate}", timing.vdd, start, stop, source)
        for gate in ("pgate", "ngate")
    )
    return 1e12 * (new_on - old_off)


# Input currents
def peak_ma(wave, timing, index, source):
    """Largest |current| of either source of the switching pair within the edge's window."""
    pair = EDGES[index].pair
    start, stop = timing.begin(index), timing.end(index)
    first, last = span(wave["time"], start, stop, source)
    inside = slice(first, last + 1)
    return 1e3 * max(float(np.max(np.abs(wave[f"{pair}_{side}_current"][inside]))) for side in ("p", "n"))


def charge_fc(wave, timing, index, source):
    """Charge that the pair's source at vdd delivers over the edge's window, above its baseline."""
    pair = EDGES[index].pair
    start, stop = timing.begin(index), timing.end(index)
    times, current = wave["time"], wave[f"{pair}_p_current"]
    before = BASELINE_FRACTION * timing.window
    baseline = integral(times, current, start - before, start, source) / before
    return 1e15 * (integral(times, current, start, stop, source) - baseline * timing.window)


def pins_min_mv(wave, timing, index, source):
    """Least differential voltage at the switching pair's pins within the edge's window."""
    pair = EDGES[index].pair
    start, stop = timing.begin(index), timing.end(index)
    first, last = span(wave["time"], start, stop, source)
    return 1e3 * float(np.min(wave[f"{pair}_pins"][first:last + 1]))


def least_gap(gaps):
    """Least gap and the index of its edge, the first such edge on a tie."""
    index = min(range(len(gaps)), key=lambda edge: gaps[edge])
    return gaps[index], index


def figures(folder):
    """Printed figures of one run folder."""
    folder = Path(folder)
    log = folder / "run.log"
    timing = read_timing(read_log(log), str(log))
    wave_path = folder / WAVE_FILE
    wave = read_waveform(wave_path)
    source = str(wave_path)

    # Measure every edge
    result, gaps = {}, []
    for index, edge in enumerate(EDGES):
        gap = gap_ps(wave, timing, index, source)
        gaps.append(gap)
        result[f"gap_{edge.name}_ps"] = gap
        result[f"peak_{edge.name}_ma"] = peak_ma(wave, timing, index, source)
        result[f"charge_{edge.name}_fc"] = charge_fc(wave, timing, index, source)
        result[f"pins_min_{edge.name}_mv"] = pins_min_mv(wave, timing, index, source)

    # Take the least gap over the four edges
    gap, index = least_gap(gaps)
    return {"gap_ps": gap, "gap_edge": index, **result}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(folder)
    except (MeasureError, ValueError) as error:
        print(f"select_step_post: {error}", file=sys.stderr)
        return 1

    # Print the figures under the bench's names
    for name, value in result.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
