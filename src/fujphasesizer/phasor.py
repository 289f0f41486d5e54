"""Phasor model of the interpolator."""

import cmath
import math
from dataclasses import dataclass

from scipy import optimize

from . import metrics
from .codemap import CODE_MAP, LSB_DEG, POSITION_COUNT, POSITION_INDICES, nominal_phase_deg

BIT_WEIGHTS = (1.0, 2.0, 4.0)


# Result records
@dataclass(frozen=True)
class LawFigures:
    """DNL and INL of a phase law."""

    dnl_lsb: float
    inl_lsb: float


@dataclass(frozen=True)
class SweepPoint:
    """Law figures at one quadrature error."""

    quadrature_error_deg: float
    dnl_lsb: float
    inl_lsb: float


@dataclass(frozen=True)
class LimitCrossing:
    """Quadrature error at which a law figure reaches its limit."""

    figure: str
    limit_lsb: float
    quadrature_error_deg: float
    iterations: int


# Step size
def step_ps(frequency_hz):
    """One LSB in picoseconds at the input frequency."""
    if not frequency_hz > 0:
        raise ValueError(f"frequency_hz must be positive, got {frequency_hz}")
    return 1e12 / frequency_hz / POSITION_COUNT


# Phase law
def source_phasor(source, quadrature_error_deg=0.0):
    """Phasor of one input phase relative to I."""
    # Positive error delays Q beyond 90 degrees. Either sign gives the same DNL and INL.
    q = cmath.exp(-1j * math.radians(90.0 + quadrature_error_deg))
    phasors = {"I": 1.0 + 0.0j, "Ibar": -1.0 + 0.0j, "Q": q, "Qbar": -q}
    if source not in phasors:
        raise ValueError(f"unknown source {source!r}, expected one of {sorted(phasors)}")
    return phasors[source]


def clk1_weight(code, bit_weights=BIT_WEIGHTS):
    """Share a of the adder current steered to clk1."""
    bits = [(code >> bit) & 1 for bit in range(len(bit_weights))]
    return sum(bit * weight for bit, weight in zip(bits, bit_weights)) / sum(bit_weights)


def code_phasor(index, quadrature_error_deg=0.0, bit_weights=BIT_WEIGHTS):
    """Output phasor of one code index."""
    entry = CODE_MAP[index]
    a = clk1_weight(entry.code, bit_weights)
    v1 = source_phasor(entry.clk1, quadrature_error_deg)
    v2 = source_phasor(entry.clk2, quadrature_error_deg)
    return a * v1 + (1.0 - a) * v2


def law_phases_deg(quadrature_error_deg=0.0, bit_weights=BIT_WEIGHTS):
    """Lag of the output behind I for all 32 codes, in [0, 360) degrees."""
    phases = []
    for entry in CODE_MAP:
        phasor = code_phasor(entry.index, quadrature_error_deg, bit_weights)
        phases.append((-math.degrees(cmath.phase(phasor))) % 360.0)
    return phases


# Law figures
def law_figures(quadrature_error_deg=0.0, bit_weights=BIT_WEIGHTS):
    """DNL and INL of the law over the 28 positions."""
    phases = law_phases_deg(quadrature_error_deg, bit_weights)
    deviations = metrics.position_deviations_lsb(phases)
    return LawFigures(metrics.dnl_lsb(deviations), metrics.inl_lsb(deviations))


def quadrature_budget_deg(inl_limit_lsb):
    """Quadrature error left by the INL limit after the ideal law."""
    return (inl_limit_lsb - law_figures().inl_lsb) * LSB_DEG


def quadrature_sweep(errors_deg):
    """Law DNL and INL at each quadrature error."""
    points = []
    for error in errors_deg:
        figures = law_figures(error)
        points.append(SweepPoint(float(error), figures.dnl_lsb, figures.inl_lsb))
    return points


def quadrature_error_at_limit(figure, limit_lsb, upper_deg=45.0, max_iterations=100):
    """Quadrature error at which the law's DNL or INL reaches a limit."""
    if figure not in ("dnl", "inl"):
        raise ValueError(f"figure must be 'dnl' or 'inl', got {figure!r}")

    # Bracket the crossing
    def excess(error_deg):
        return getattr(law_figures(error_deg), f"{figure}_lsb") - limit_lsb

    low, high = excess(0.0), excess(upper_deg)
    if low >= 0.0 or high <= 0.0:
        raise ValueError(
            f"{figure} limit {limit_lsb} LSB is not crossed between 0 and {upper_deg} degrees "
            f"(law gives {low + limit_lsb:.3f} and {high + limit_lsb:.3f} LSB)"
        )

    # Solve by count
    root, result = optimize.brentq(
        excess, 0.0, upper_deg, xtol=1e-6, maxiter=max_iterations, full_output=True, disp=False
    )
    if not result.converged:
        raise RuntimeError(
            f"{figure} limit {limit_lsb} LSB: no convergence in {max_iterations} iterations"
        )
    return LimitCrossing(figure, limit_lsb, root, result.iterations)


# Report
SWEEP_ERRORS_DEG = (0.0, 2.5, 5.0, 5.7, 7.5, 10.0, 12.5, 15.0)


def format_law_report(inl_limit_lsb, frequency_hz, dnl_limit_lsb=0.5):
    """Text report of the ideal law, its figures and the quadrature budget."""
    phases = law_phases_deg()
    code_deviations = metrics.code_deviations_lsb(phases)
    position_phases = metrics.position_phases_deg(phases)
    position_deviations = metrics.position_deviations_lsb(phases)
    figures = law_figures()
    lines = ["Ideal phase law, out = a V1 - j (1 - a) V2, a = code/7", ""]

    # Code table
    lines.append(
        f"{'index':>5} {'sel4':>4} {'sel3':>4} {'code':>4} {'clk1':>4} {'clk2':>4} "
        f"{'pos':>3} {'phase_deg':>10} {'nominal_deg':>11} {'dev_lsb':>8}"
    )
    for entry, phase, deviation in zip(CODE_MAP, phases, code_deviations):
        lines.append(
            f"{entry.index:5d} {entry.sel4:4d} {entry.sel3:4d} {entry.code:4d} "
            f"{entry.clk1:>4} {entry.clk2:>4} {entry.position:3d} {phase:10.3f} "
            f"{nominal_phase_deg(entry.position):11.3f} {deviation:8.3f}"
        )
    lines.append("")

    # Position table
    lines.append(f"{'pos':>3} {'indices':>7} {'phase_deg':>10} {'nominal_deg':>11} {'dev_lsb':>8}")
    for position in range(POSITION_COUNT):
        indices = ",".join(str(index) for index in POSITION_INDICES[position])
        lines.append(
            f"{position:3d} {indices:>7} {position_phases[position]:10.3f} "
            f"{nominal_phase_deg(position):11.3f} {position_deviations[position]:8.3f}"
        )
    lines.append("")

    # Summary figures
    budget = quadrature_budget_deg(inl_limit_lsb)
    lines += [
        f"step           {LSB_DEG:.3f} deg, {step_ps(frequency_hz):.2f} ps at {frequency_hz / 1e9:g} GHz",
        f"law inl        {figures.inl_lsb:.3f} LSB",
        f"law dnl        {figures.dnl_lsb:.3f} LSB",
        f"quad budget    {budget:.2f} deg ({inl_limit_lsb:g} - {figures.inl_lsb:.3f} LSB)",
        "",
    ]

    # Quadrature sweep
    lines.append(f"{'quad_err_deg':>12} {'dnl_lsb':>8} {'inl_lsb':>8}")
    for point in quadrature_sweep(SWEEP_ERRORS_DEG):
        lines.append(
            f"{point.quadrature_error_deg:12.2f} {point.dnl_lsb:8.3f} {point.inl_lsb:8.3f}"
        )
    for figure, limit in (("dnl", dnl_limit_lsb), ("inl", inl_limit_lsb)):
        crossing = quadrature_error_at_limit(figure, limit)
        lines.append(
            f"law {figure} reaches {limit:g} LSB at {crossing.quadrature_error_deg:.2f} deg "
            f"({crossing.iterations} iterations)"
        )
    return "\n".join(lines) + "\n"
