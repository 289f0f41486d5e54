"""Phase figures of the interpolator."""

import math
import numbers
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from .codemap import CODE_COUNT, CODE_MAP, CORNER_PAIRS, LSB_DEG, POSITION_INDICES

MISSING_DEVIATION_LSB = 14.0
QUADRANT_CODE_COUNT = 8
FFT_SAMPLES = 1024
TABLE_FIELDS = ("index", "phase_deg", "swing_p_mv", "swing_n_mv", "supply_ma")


class CodeTableError(ValueError):
    """A code table file that cannot be read."""


# Result records
class Figures:
    """Figures that print under a bench prefix."""

    def as_dict(self, prefix):
        """Figures under their printed names."""
        return {f"{prefix}.{name}": value for name, value in asdict(self).items()}


@dataclass(frozen=True)
class PhaseFigures(Figures):
    """Phase figures of the whole interpolator."""

    dnl_lsb: float
    inl_lsb: float
    corner_pair_lsb: float
    swing_mvpp: float
    supply_ma: float
    missing_codes: int

    def as_dict(self, prefix="phase"):
        """Figures under their printed names."""
        return super().as_dict(prefix)


@dataclass(frozen=True)
class QuadrantFigures(Figures):
    """Phase figures of quadrant 0 alone."""

    dnl_lsb: float
    inl_lsb: float
    swing_mvpp: float
    supply_ma: float
    missing_codes: int


@dataclass(frozen=True)
class HistoryFigures(Figures):
    """Change of each code between its first visit and its visit after a full sweep."""

    history_lsb: float
    history_code: int
    history_supply_pct: float
    missing_codes: int


@dataclass(frozen=True)
class MethodAgreement:
    """Zero-crossing phases against FFT phases, after their common offset."""

    offset_lsb: float
    diff_lsb: float
    diff_index: int
    compared_codes: int


@dataclass(frozen=True)
class CodeTable:
    """Per-code measurements read from a table file."""

    path: Path
    phases_deg: list
    swing_p_mv: list
    swing_n_mv: list
    supply_ma: list


# Circle arithmetic
def wrap180(angle_deg):
    """Angle mapped into [-180, 180) degrees."""
    wrapped = (np.asarray(angle_deg, dtype=float) + 180.0) % 360.0 - 180.0

    # Fold the rounding case where the remainder lands on 360
    return np.where(wrapped >= 180.0, wrapped - 360.0, wrapped)[()]


def circular_mean_deg(first_deg, second_deg):
    """Mean of two angles on the circle, in [0, 360) degrees."""
    return float((first_deg + 0.5 * wrap180(second_deg - first_deg)) % 360.0)


def deviation_lsb(phase_deg, reference_deg, position):
    """Deviation of a phase from its nominal position, in LSB."""
    offset = np.asarray(phase_deg, dtype=float) - reference_deg
    return wrap180(offset - np.asarray(position) * LSB_DEG) / LSB_DEG


def dnl_lsb(deviations_lsb, closed=True):
    """Largest step between neighbouring deviations."""
    deviations = np.asarray(deviations_lsb, dtype=float)
    if closed:
        deviations = np.append(deviations, deviations[0])
    return float(np.max(np.abs(np.diff(deviations))))


def inl_lsb(deviations_lsb):
    """Largest deviation with the mean offset removed."""
    deviations = np.asarray(deviations_lsb, dtype=float)
    return float(np.max(np.abs(deviations - deviations.mean())))


def _deviations(position_phases, reference_deg):
    """Deviations in nominal order, with the substitute where a phase is missing."""
    deviations = np.full(len(position_phases), MISSING_DEVIATION_LSB)
    measured = np.zeros(len(position_phases), dtype=bool)
    if reference_deg is None:
        return deviations, measured
    for position, phase in enumerate(position_phases):
        if phase is not None:
            deviations[position] = deviation_lsb(phase, reference_deg, position)
            measured[position] = True
    return deviations, measured


def _linearity(deviations, measured, closed):
    """DNL and INL of a set of deviations."""
    # Report the substitute when nothing was measured, because equal substitutes give a passing zero
    if not measured.any():
        return MISSING_DEVIATION_LSB, MISSING_DEVIATION_LSB
    return dnl_lsb(deviations, closed), inl_lsb(deviations)


# Positions of the whole interpolator
def position_phases_deg(phases_deg):
    """Phase of each position, None where one of its codes is missing."""
    positions = []
    for indices in POSITION_INDICES:
        values = [phases_deg[index] for index in indices]
        if any(value is None for value in values):
            positions.append(None)
        elif len(values) == 1:
            positions.append(float(values[0]))
        else:
            positions.append(circular_mean_deg(*values))
    return positions


def reference_phase_deg(phases_deg):
    """Phase of position 0, the reference of every deviation."""
    # Take the other code of the pair when one is missing, so the other positions keep
    # their deviations. With both missing there is no reference and every deviation is 14 LSB.
    present = [phases_deg[index] for index in POSITION_INDICES[0] if phases_deg[index] is not None]
    if not present:
        return None
    if len(present) == 1:
        return float(present[0])
    return circular_mean_deg(*present)


def position_deviations_lsb(phases_deg):
    """Deviation d(p) of the 28 positions in nominal order."""
    deviations, _ = _deviations(position_phases_deg(phases_deg), reference_phase_deg(phases_deg))
    return deviations


def code_deviations_lsb(phases_deg):
    """Deviation of each of the 32 codes from its nominal position."""
    reference = reference_phase_deg(phases_deg)
    deviations = []
    for entry, phase in zip(CODE_MAP, phases_deg):
        if phase is None or reference is None:
            deviations.append(MISSING_DEVIATION_LSB)
        else:
            deviations.append(float(deviation_lsb(phase, reference, entry.position)))
    return deviations


def corner_pair_lsb(phases_deg):
    """Largest difference between the two codes of a corner pair."""
    worst = 0.0
    for first, second in CORNER_PAIRS:
        if phases_deg[first] is None or phases_deg[second] is None:
            difference = MISSING_DEVIATION_LSB
        else:
            difference = abs(float(wrap180(phases_deg[first] - phases_deg[second]))) / LSB_DEG
        worst = max(worst, difference)
    return worst


# Figures
def phase_figures(phases_deg, swing_p_mv, swing_n_mv, supply_ma):
    """Phase figures of all 32 codes."""
    validate_inputs(phases_deg, swing_p_mv, swing_n_mv, supply_ma, CODE_COUNT)

    # Linearity over the positions
    deviations, measured = _deviations(
        position_phases_deg(phases_deg), reference_phase_deg(phases_deg)
    )
    dnl, inl = _linearity(deviations, measured, closed=True)

    return PhaseFigures(
        dnl_lsb=dnl,
        inl_lsb=inl,
        corner_pair_lsb=corner_pair_lsb(phases_deg),
        swing_mvpp=float(min(min(swing_p_mv), min(swing_n_mv))),
        supply_ma=float(max(supply_ma)),
        missing_codes=sum(phase is None for phase in phases_deg),
    )


def quadrant_figures(phases_deg, swing_p_mv, swing_n_mv, supply_ma):
    """Phase figures of the 8 codes of quadrant 0, listed by code."""
    validate_inputs(phases_deg, swing_p_mv, swing_n_mv, supply_ma, QUADRANT_CODE_COUNT)

    # Order by position p = 7 - code
    last_code = QUADRANT_CODE_COUNT - 1
    position_phases = [phases_deg[last_code - position] for position in range(QUADRANT_CODE_COUNT)]

    # Linearity over the 7 steps
    # Code 7 is the only code at position 0 here, so without it every deviation is 14 LSB
    deviations, measured = _deviations(position_phases, position_phases[0])
    dnl, inl = _linearity(deviations, measured, closed=False)

    return QuadrantFigures(
        dnl_lsb=dnl,
        inl_lsb=inl,
        swing_mvpp=float(min(min(swing_p_mv), min(swing_n_mv))),
        supply_ma=float(max(supply_ma)),
        missing_codes=sum(phase is None for phase in phases_deg),
    )


# Zero crossings and duty cycle
def crossing_phase_deg(reference_s, output_s, period_s):
    """Lag of an output crossing behind the reference crossing, in [0, 360) degrees, or None."""
    if output_s is None:
        return None
    return float(((output_s - reference_s) / period_s * 360.0) % 360.0)


def duty_error_lsb(rise_s, fall_s, period_s):
    """Falling crossing less rising crossing less half a period, on the circle, in LSB."""
    if rise_s is None or fall_s is None:
        return MISSING_DEVIATION_LSB
    return float(wrap180((fall_s - rise_s) / period_s * 360.0 - 180.0)) / LSB_DEG


def duty_lsb(errors_lsb):
    """Largest duty-cycle error over the codes."""
    return float(max(abs(error) for error in errors_lsb))


# FFT phase
def fundamental_phase_deg(times_s, values, start_s, period_s, samples=FFT_SAMPLES):
    """Phase of the fundamental over one whole period from start, in degrees."""
    # Resample onto an even grid by linear interpolation between the simulator's time points.
    # The simulator steps unevenly, finer at every edge, and the FFT needs even spacing. Linear
    # interpolation is the rule that ngspice's meas applies between time points, and 1024 samples
    # a period leave its own error far below the simulator's step.
    grid = start_s + period_s * np.arange(samples) / samples
    resampled = np.interp(grid, np.asarray(times_s, dtype=float), np.asarray(values, dtype=float))

    # Take the first bin, one cycle over the span
    coefficient = np.fft.rfft(resampled)[1]
    return float(np.degrees(np.angle(coefficient)))


def fft_lag_deg(times_s, reference, output, start_s, period_s, samples=FFT_SAMPLES):
    """Lag of the output's fundamental behind the reference's, in [0, 360) degrees."""
    reference_deg = fundamental_phase_deg(times_s, reference, start_s, period_s, samples)
    output_deg = fundamental_phase_deg(times_s, output, start_s, period_s, samples)
    return float((reference_deg - output_deg) % 360.0)


# Agreement of two phase measurements
def circular_mean_of_deg(angles_deg):
    """Mean direction of several angles, in [-180, 180) degrees."""
    radians = np.radians(np.asarray(angles_deg, dtype=float))
    return float(wrap180(np.degrees(np.arctan2(np.sin(radians).sum(), np.cos(radians).sum()))))


def method_agreement(crossing_deg, fft_deg):
    """Common offset of two phase lists and the largest difference left once it is removed."""
    if len(crossing_deg) != len(fft_deg):
        raise ValueError(f"{len(crossing_deg)} crossing phases against {len(fft_deg)} FFT phases")

    # Compare only codes that both methods measured
    pairs = [(index, float(wrap180(one - other))) for index, (one, other) in enumerate(zip(crossing_deg, fft_deg))
             if one is not None and other is not None]
    if not pairs:
        raise ValueError("no code has a phase in both methods, so they cannot be compared")
    offset = circular_mean_of_deg([difference for _, difference in pairs])

    # Keep the first code on a tie
    diff, diff_index = -1.0, pairs[0][0]
    for index, difference in pairs:
        remaining = abs(float(wrap180(difference - offset))) / LSB_DEG
        if remaining > diff:
            diff, diff_index = remaining, index
    return MethodAgreement(offset / LSB_DEG, diff, diff_index, len(pairs))


def largest_phase_difference(first_deg, second_deg):
    """Largest phase difference between two lists of the same codes, in LSB, and its index."""
    if len(first_deg) != len(second_deg):
        raise ValueError(f"{len(first_deg)} phases against {len(second_deg)}")

    # Keep the first code on a tie
    worst, worst_index = -1.0, 0
    for index, (one, other) in enumerate(zip(first_deg, second_deg)):
        if one is None or other is None:
            difference = MISSING_DEVIATION_LSB
        else:
            difference = abs(float(wrap180(one - other))) / LSB_DEG
        if difference > worst:
            worst, worst_index = difference, index
    return worst, worst_index


# History
def history_figures(first_phases_deg, second_phases_deg, first_supply_ma, second_supply_ma):
    """Change of each code between two visits, listed by code index."""
    for name, values in (("first_phases_deg", first_phases_deg), ("second_phases_deg", second_phases_deg),
                         ("first_supply_ma", first_supply_ma), ("second_supply_ma", second_supply_ma)):
        if len(values) != CODE_COUNT:
            raise ValueError(f"{name}: {len(values)} values, expected {CODE_COUNT}")

    # Phase change, 14 LSB for a code without a crossing in either visit
    worst, worst_index = largest_phase_difference(first_phases_deg, second_phases_deg)

    # Supply change against the first visit
    supply_pct = 0.0
    for index, (first, second) in enumerate(zip(first_supply_ma, second_supply_ma)):
        if not (_is_finite(first) and _is_finite(second)) or first <= 0:
            raise ValueError(f"supply of code {index}: {first!r} then {second!r}, expected a positive first visit")
        supply_pct = max(supply_pct, abs(second - first) / first * 100.0)

    missing = sum(one is None or other is None for one, other in zip(first_phases_deg, second_phases_deg))
    return HistoryFigures(worst, worst_index, supply_pct, missing)


# Input checks
def _is_finite(value):
    """True for a real number that is neither NaN nor infinite."""
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def validate_inputs(phases_deg, swing_p_mv, swing_n_mv, supply_ma, code_count=CODE_COUNT):
    """Reject per-code inputs that cannot give a figure."""
    columns = {
        "phases_deg": phases_deg,
        "swing_p_mv": swing_p_mv,
        "swing_n_mv": swing_n_mv,
        "supply_ma": supply_ma,
    }

    # Check lengths
    for name, values in columns.items():
        if len(values) != code_count:
            raise ValueError(f"{name}: {len(values)} values, expected {code_count}")

    # Check phases
    for index, phase in enumerate(phases_deg):
        if phase is not None and not _is_finite(phase):
            raise ValueError(f"phases_deg[{index}]: {phase!r} is not a finite number or None")

    # Check swings and current
    # Reject a negative current too, since a sign slip would let the largest value pass
    for name in ("swing_p_mv", "swing_n_mv", "supply_ma"):
        for index, value in enumerate(columns[name]):
            if not _is_finite(value):
                raise ValueError(f"{name}[{index}]: {value!r} is not a finite number")
            if value < 0:
                raise ValueError(f"{name}[{index}]: negative value {value}")


# Table reader
def _table_number(token, path, line_number, field):
    """One finite, non-negative number of a table line."""
    try:
        value = float(token)
    except ValueError:
        raise CodeTableError(
            f"{path}: line {line_number}: {field}: cannot read {token!r} as a number"
        ) from None
    if not math.isfinite(value):
        raise CodeTableError(f"{path}: line {line_number}: {field}: {token!r} is not finite")
    if field != "phase_deg" and value < 0:
        raise CodeTableError(f"{path}: line {line_number}: {field}: negative value {token!r}")
    return value


def read_code_table(path, code_count=None):
    """Read a table of phase, swings and supply current per code."""
    path = Path(path)
    expected = (code_count,) if code_count is not None else (CODE_COUNT, QUADRANT_CODE_COUNT)
    rows = {}
    last_line = 0

    # Parse lines
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        last_line = line_number
        tokens = text.split()
        if len(tokens) != len(TABLE_FIELDS):
            if len(tokens) < len(TABLE_FIELDS):
                problem = f"{' and '.join(TABLE_FIELDS[len(tokens):])} missing"
            else:
                problem = f"extra fields after {TABLE_FIELDS[-1]}"
            raise CodeTableError(
                f"{path}: line {line_number}: {problem}, expected {len(TABLE_FIELDS)} fields "
                f"({' '.join(TABLE_FIELDS)}), found {len(tokens)}"
            )

        # Read the index
        try:
            index = int(tokens[0])
        except ValueError:
            raise CodeTableError(
                f"{path}: line {line_number}: index: cannot read {tokens[0]!r} as an integer"
            ) from None
        if not 0 <= index < CODE_COUNT:
            raise CodeTableError(
                f"{path}: line {line_number}: index: {index} outside 0 to {CODE_COUNT - 1}"
            )
        if index in rows:
            raise CodeTableError(
                f"{path}: line {line_number}: index: {index} already given on line {rows[index][0]}"
            )

        # Read the values
        phase = None
        if tokens[1].lower() != "none":
            phase = _table_number(tokens[1], path, line_number, "phase_deg")
        values = [
            _table_number(token, path, line_number, field)
            for token, field in zip(tokens[2:], TABLE_FIELDS[2:])
        ]
        rows[index] = (line_number, phase, *values)

    # Check the code count
    wanted = " or ".join(str(count) for count in expected)
    if not rows:
        raise CodeTableError(f"{path}: index: no code lines, expected {wanted}")
    if len(rows) not in expected:
        raise CodeTableError(
            f"{path}: line {last_line}: index: {len(rows)} codes, expected {wanted}"
        )
    for index, (line_number, *_) in rows.items():
        if index >= len(rows):
            raise CodeTableError(
                f"{path}: line {line_number}: index: {index} outside 0 to {len(rows) - 1}"
            )

    ordered = [rows[index] for index in range(len(rows))]
    return CodeTable(
        path=path,
        phases_deg=[row[1] for row in ordered],
        swing_p_mv=[row[2] for row in ordered],
        swing_n_mv=[row[3] for row in ordered],
        supply_ma=[row[4] for row in ordered],
    )
