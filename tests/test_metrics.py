"""Phase metrics tests."""

import math
from pathlib import Path

import pytest

from fujphasesizer import codemap, metrics, phasor

CASES = Path(__file__).resolve().parent / "cases" / "metrics"
LSB = codemap.LSB_DEG


def ideal_phases(offset_deg=0.0):
    """Ideal arctan law shifted by a block delay."""
    return [(phase + offset_deg) % 360.0 for phase in phasor.law_phases_deg()]


def linear_phases(offset_deg=123.0):
    """Exact positions shifted by a block delay."""
    return [(entry.position * LSB + offset_deg) % 360.0 for entry in codemap.CODE_MAP]


def flat_inputs(phases, swing=400.0, supply=2.0):
    """Figures of a phase list with uniform swing and current."""
    count = len(phases)
    return metrics.phase_figures(phases, [swing] * count, [swing] * count, [supply] * count)


# Circle arithmetic
def test_wrap180():
    assert metrics.wrap180(190.0) == pytest.approx(-170.0)
    assert metrics.wrap180(-190.0) == pytest.approx(170.0)
    assert metrics.wrap180(180.0) == pytest.approx(-180.0)
    assert -180.0 <= metrics.wrap180(math.nextafter(-180.0, -math.inf)) < 180.0
    assert metrics.circular_mean_deg(359.6, 0.4) == pytest.approx(0.0, abs=1e-9)


# Block delay
@pytest.mark.parametrize("offset", [0.0, 300.0, 350.0])
def test_ideal_law_with_block_delay(offset):
    figures = flat_inputs(ideal_phases(offset))
    assert round(figures.dnl_lsb, 3) == 0.265
    assert round(figures.inl_lsb, 3) == 0.304
    assert figures.corner_pair_lsb == pytest.approx(0.0, abs=1e-9)
    assert figures.missing_codes == 0


def test_corner_pair_across_zero():
    phases = linear_phases(0.0)
    first, second = codemap.CORNER_PAIRS[0]
    phases[first], phases[second] = 359.6, 0.3
    figures = flat_inputs(phases)
    assert figures.corner_pair_lsb == pytest.approx(0.7 / LSB)


# Bit-2 tail at 2w
def test_tail_4w_at_2w():
    # Bit 2 steers 2 of 5 units, so a = (b0 + 2 b1 + 2 b2) / 5
    phases = phasor.law_phases_deg(bit_weights=(1.0, 2.0, 2.0))
    figures = flat_inputs(ideal_phases(0.0))
    faulted = flat_inputs(phases)
    assert faulted.dnl_lsb == pytest.approx(2.76, abs=0.005)
    assert faulted.dnl_lsb > figures.dnl_lsb


# Figures at the limits
def test_dnl_either_side_of_limit():
    for step, expected in ((0.51, 0.51), (0.49, 0.49)):
        phases = linear_phases()
        phases[3] += step * LSB
        assert flat_inputs(phases).dnl_lsb == pytest.approx(expected)


def test_inl_either_side_of_limit():
    for amplitude in (0.76, 0.74):
        phases = [
            phase + amplitude * LSB * math.sin(2 * math.pi * entry.position / 28)
            for phase, entry in zip(linear_phases(), codemap.CODE_MAP)
        ]
        figures = flat_inputs(phases)
        assert figures.inl_lsb == pytest.approx(amplitude)
        assert figures.dnl_lsb < 0.5


def test_corner_pair_either_side_of_limit():
    for difference in (0.26, 0.24):
        phases = linear_phases()
        phases[codemap.CORNER_PAIRS[2][1]] += difference * LSB
        assert flat_inputs(phases).corner_pair_lsb == pytest.approx(difference)


def test_swing_either_side_of_limit():
    for swing in (249.0, 251.0):
        swing_p, swing_n = [400.0] * 32, [400.0] * 32
        swing_n[19] = swing
        figures = metrics.phase_figures(linear_phases(), swing_p, swing_n, [2.0] * 32)
        assert figures.swing_mvpp == swing


def test_supply_either_side_of_limit():
    for current in (2.51, 2.49):
        supply = [2.0] * 32
        supply[30] = current
        assert metrics.phase_figures(linear_phases(), [400.0] * 32, [400.0] * 32, supply).supply_ma == current


# Worst swing and current
def test_worst_swing_and_current_in_both_orders():
    low_p = [300.0 + index for index in range(32)]
    low_n = [280.0 + 2 * index for index in reversed(range(32))]
    rising = [1.9 + 0.01 * index for index in range(32)]
    falling = list(reversed(rising))
    phases = linear_phases()
    first = metrics.phase_figures(phases, low_p, low_n, rising)
    second = metrics.phase_figures(phases, low_n, low_p, falling)
    assert first.swing_mvpp == second.swing_mvpp == 280.0
    assert first.supply_ma == second.supply_ma == pytest.approx(2.21)


# Missing crossings
def test_missing_code_reads_14_lsb():
    phases = ideal_phases(300.0)
    phases[3] = None
    deviations = metrics.position_deviations_lsb(phases)
    figures = flat_inputs(phases)
    assert deviations[codemap.CODE_MAP[3].position] == 14.0
    assert figures.missing_codes == 1
    assert figures.dnl_lsb > 13.0
    assert figures.corner_pair_lsb == pytest.approx(0.0, abs=1e-9)


def test_missing_corner_code():
    phases = ideal_phases(300.0)
    first, second = codemap.CORNER_PAIRS[1]
    phases[second] = None
    figures = flat_inputs(phases)
    assert figures.corner_pair_lsb == 14.0
    assert metrics.position_deviations_lsb(phases)[7] == 14.0


def test_missing_reference_code_uses_pair():
    phases = ideal_phases(300.0)
    phases[codemap.CORNER_PAIRS[0][0]] = None
    deviations = metrics.position_deviations_lsb(phases)
    clean = metrics.position_deviations_lsb(ideal_phases(300.0))
    assert deviations[0] == 14.0
    assert deviations[1:] == pytest.approx(clean[1:])


def test_missing_reference_pair():
    phases = ideal_phases(300.0)
    for index in codemap.CORNER_PAIRS[0]:
        phases[index] = None
    figures = flat_inputs(phases)
    assert list(metrics.position_deviations_lsb(phases)) == [14.0] * 28
    assert figures.dnl_lsb == figures.inl_lsb == 14.0
    assert figures.missing_codes == 2


# Input checks
def test_wrong_length_fails():
    with pytest.raises(ValueError, match="phases_deg: 31 values, expected 32"):
        flat_inputs(ideal_phases()[:31])


def test_nan_fails():
    phases = ideal_phases()
    phases[5] = float("nan")
    with pytest.raises(ValueError, match=r"phases_deg\[5\]"):
        flat_inputs(phases)


def test_negative_swing_fails():
    swing_n = [400.0] * 32
    swing_n[7] = -1.0
    with pytest.raises(ValueError, match=r"swing_n_mv\[7\]: negative"):
        metrics.phase_figures(ideal_phases(), [400.0] * 32, swing_n, [2.0] * 32)


# Table reader
def test_read_ideal_table():
    table = metrics.read_code_table(CASES / "ideal_law_300.txt")
    figures = metrics.phase_figures(table.phases_deg, table.swing_p_mv, table.swing_n_mv, table.supply_ma)
    assert round(figures.dnl_lsb, 3) == 0.265
    assert round(figures.inl_lsb, 3) == 0.304
    assert figures.swing_mvpp == 381.0
    assert figures.supply_ma == pytest.approx(2.061)


def test_read_missing_crossing():
    table = metrics.read_code_table(CASES / "missing_crossing.txt")
    assert table.phases_deg[3] is None
    figures = metrics.phase_figures(table.phases_deg, table.swing_p_mv, table.swing_n_mv, table.supply_ma)
    assert figures.missing_codes == 1


@pytest.mark.parametrize(
    "name, line, field",
    [
        ("short_31_codes.txt", 33, "index"),
        ("nan_phase.txt", 15, "phase_deg"),
        ("garbled_line.txt", 23, "swing_n_mv and supply_ma missing"),
        ("garbled_number.txt", 30, "swing_n_mv"),
        ("duplicate_index.txt", 12, "index"),
        ("index_out_of_range.txt", 34, "index"),
    ],
)
def test_bad_table_fails(name, line, field):
    with pytest.raises(metrics.CodeTableError) as error:
        metrics.read_code_table(CASES / name)
    message = str(error.value)
    assert name in message
    assert f"line {line}:" in message
    assert field in message


def test_table_code_count_enforced():
    with pytest.raises(metrics.CodeTableError, match="32 codes, expected 8"):
        metrics.read_code_table(CASES / "ideal_law_300.txt", code_count=8)


# Quadrant 0
def test_quadrant_ideal_law():
    table = metrics.read_code_table(CASES / "ideal_quadrant.txt", code_count=8)
    figures = metrics.quadrant_figures(table.phases_deg, table.swing_p_mv, table.swing_n_mv, table.supply_ma)
    assert round(figures.dnl_lsb, 3) == 0.265
    assert round(figures.inl_lsb, 3) == 0.304
    assert figures.swing_mvpp == 325.0
    assert figures.missing_codes == 0


def test_quadrant_missing_code():
    phases = ideal_phases(55.0)[:8]
    phases[4] = None
    figures = metrics.quadrant_figures(phases, [330.0] * 8, [320.0] * 8, [1.8] * 8)
    assert figures.missing_codes == 1
    assert figures.dnl_lsb > 13.0
    assert figures.inl_lsb > 12.0


def test_quadrant_missing_reference():
    phases = ideal_phases(55.0)[:8]
    phases[7] = None
    figures = metrics.quadrant_figures(phases, [330.0] * 8, [320.0] * 8, [1.8] * 8)
    assert figures.dnl_lsb == figures.inl_lsb == 14.0
