"""ngspice simulation cost reader."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

CPU_PREFIX = "ngspice cpu (s):"
CPU_VALUES = re.compile(r"^user\s+(\S+)\s+system\s+(\S+)$")

# Lines that rusage all writes, by the field they fill
COUNT_LINES = {
    "Transient timepoints": "timepoints",
    "Accepted timepoints": "accepted_timepoints",
    "Rejected timepoints": "rejected_timepoints",
    "Total iterations": "total_iterations",
    "Transient iterations": "transient_iterations",
    "Circuit Equations": "equations",
    "Circuit total non-zeroes": "nonzeros",
}
TIME_LINES = {
    "Total analysis time (seconds)": "analysis_wall_s",
    "Matrix load time": "load_s",
    "Matrix factor time": "factor_s",
}

# Notes that ngspice prints when Newton fails at the operating point, by the fallback they start
OPERATING_POINT_NOTES = {
    "Starting dynamic gmin stepping": "gmin stepping",
    "Starting true gmin stepping": "gmin stepping",
    "Starting spice3 gmin stepping": "gmin stepping",
    "Starting source stepping": "source stepping",
    "Transient op started": "transient operating point",
}
NEWTON = "Newton"


class RusageError(ValueError):
    """A simulation log whose cost cannot be read."""


@dataclass(frozen=True)
class SimulationCost:
    """CPU time, time points and iterations of one ngspice run."""

    user_s: float
    system_s: float
    timepoints: int
    accepted_timepoints: int
    rejected_timepoints: int
    total_iterations: int
    transient_iterations: int
    equations: int
    nonzeros: int
    # Keep apart from CPU time, because this ngspice build reports wall time here
    analysis_wall_s: float
    load_s: float
    factor_s: float
    # Last fallback that the operating point started, or Newton alone
    operating_point: str = NEWTON

    @property
    def cpu_s(self):
        """User and system CPU time together."""
        return self.user_s + self.system_s

    @property
    def operating_point_iterations(self):
        """Iterations spent before the transient, on the operating point."""
        return self.total_iterations - self.transient_iterations


# Values
def count_value(word, name, path, line_number):
    """A whole, non-negative count."""
    if not re.fullmatch(r"\d+", word):
        raise RusageError(f"{path}: line {line_number}: {name} reads {word!r}, which is no count")
    return int(word)


def seconds_value(word, name, path, line_number):
    """A finite, non-negative time in seconds."""
    try:
        value = float(word)
    except ValueError:
        raise RusageError(f"{path}: line {line_number}: {name} reads {word!r}, which is no number") from None
    if not math.isfinite(value) or value < 0:
        raise RusageError(f"{path}: line {line_number}: {name} reads {word!r}, which is no time")
    return value


def record(values, field, name, value, path, line_number):
    """Keep a value, and reject a second line that disagrees with the first."""
    if field in values:
        first_value, first_line = values[field]
        if first_value != value:
            raise RusageError(
                f"{path}: line {line_number}: {name} reads {value}, "
                f"but line {first_line} reads {first_value}"
            )
        return
    values[field] = (value, line_number)


# Log reader
def read_cost(path):
    """Read the CPU time and solver effort of an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise RusageError(f"{path}: simulation log not found")
    values = {}
    operating_point = NEWTON

    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.strip()

        # Note a fallback of the operating point
        for note, method in OPERATING_POINT_NOTES.items():
            if note in text:
                operating_point = method

        # Read the cpu line
        if text.startswith(CPU_PREFIX):
            match = CPU_VALUES.match(text[len(CPU_PREFIX):].strip())
            if not match:
                raise RusageError(
                    f"{path}: line {line_number}: cannot read {text!r} as user and system seconds"
                )
            for field, name, word in (("user_s", "cpu user", match[1]), ("system_s", "cpu system", match[2])):
                value = seconds_value(word, name, path, line_number)
                record(values, field, name, value, path, line_number)
            continue

        # Read the rusage lines
        name, equals, word = text.partition("=")
        name, word = name.strip(), word.strip()
        if not equals:
            continue
        if name in COUNT_LINES:
            value = count_value(word, name, path, line_number)
            record(values, COUNT_LINES[name], name, value, path, line_number)
        elif name in TIME_LINES:
            value = seconds_value(word, name, path, line_number)
            record(values, TIME_LINES[name], name, value, path, line_number)

    # Check that every line was found
    expected = {CPU_PREFIX: "user_s", **COUNT_LINES, **TIME_LINES}
    missing = [repr(name) for name, field in expected.items() if field not in values]
    if missing:
        lines = "line" if len(missing) == 1 else "lines"
        raise RusageError(f"{path}: missing {lines} {', '.join(missing)}")

    # Check the iteration split
    total, transient = values["total_iterations"][0], values["transient_iterations"][0]
    if transient > total:
        raise RusageError(f"{path}: {transient} transient iterations exceed the {total} in total")

    fields = {field: value for field, (value, _) in values.items()}
    return SimulationCost(**fields, operating_point=operating_point)


def format_cost(cost, label):
    """One report line of a simulation cost."""
    return (
        f"{label}: {cost.cpu_s:.2f} s of ngspice CPU ({cost.user_s:.2f} user, {cost.system_s:.2f} system), "
        f"{cost.timepoints} time points ({cost.accepted_timepoints} accepted, "
        f"{cost.rejected_timepoints} rejected), {cost.total_iterations} iterations, "
        f"{cost.analysis_wall_s:.1f} s analysis; {cost.equations} equations, {cost.nonzeros} non-zeros, "
        f"load {cost.load_s:.2f} s, factor {cost.factor_s:.2f} s; operating point by {cost.operating_point} "
        f"in {cost.operating_point_iterations} iterations"
    )
