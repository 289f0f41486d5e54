"""Phasor model tests."""

import math
import tomllib
from pathlib import Path

import pytest

from fujphasesizer import codemap, metrics, phasor

ROOT = Path(__file__).resolve().parents[1]


def locked_max(limits_name, row):
    """Upper limit of a locked specification row."""
    limits = tomllib.loads((ROOT / "signoff" / limits_name).read_text())
    for spec in limits["spec"]:
        if spec["name"] == row:
            return float(spec["max"])
    raise AssertionError(f"{limits_name}: no row {row}")


INL_LIMIT = locked_max("cml_interpolator.limits.toml", "inl")
DNL_LIMIT = locked_max("cml_interpolator.limits.toml", "dnl")


# Law
def test_code_3_matches_hand_calculation():
    hand = math.degrees(math.atan(4.0 / 3.0))
    assert phasor.law_phases_deg()[3] == pytest.approx(hand, abs=1e-9)
    assert round(hand, 3) == 53.130


def test_code_phases_sit_on_their_quadrant():
    for entry, phase in zip(codemap.CODE_MAP, phasor.law_phases_deg()):
        assert 0.0 <= phase < 360.0
        assert abs(metrics.deviation_lsb(phase, 0.0, entry.position)) < 0.31


# Step
def test_step_size():
    assert codemap.LSB_DEG == pytest.approx(12.857, abs=5e-4)
    assert phasor.step_ps(2.0e9) == pytest.approx(17.86, abs=5e-3)


# Law figures
def test_ideal_law_figures():
    figures = phasor.law_figures()
    assert round(figures.inl_lsb, 3) == 0.304
    assert round(figures.dnl_lsb, 3) == 0.265


def test_linear_law_has_no_error():
    phases = [entry.position * codemap.LSB_DEG for entry in codemap.CODE_MAP]
    deviations = metrics.position_deviations_lsb(phases)
    assert metrics.dnl_lsb(deviations) == pytest.approx(0.0, abs=1e-12)
    assert metrics.inl_lsb(deviations) == pytest.approx(0.0, abs=1e-12)


# Quadrature budget
def test_quadrature_budget():
    budget = phasor.quadrature_budget_deg(INL_LIMIT)
    assert round(budget, 2) == 5.73
    assert locked_max("cml_divider.limits.toml", "quadrature") <= budget


def test_law_at_divider_budget():
    figures = phasor.law_figures(5.7)
    assert figures.inl_lsb == pytest.approx(0.48, abs=0.01)
    assert figures.dnl_lsb == pytest.approx(0.40, abs=0.01)


def test_either_sign_of_quadrature_error():
    for error in (5.7, 9.9, 12.8):
        late, early = phasor.law_figures(error), phasor.law_figures(-error)
        assert late.dnl_lsb == pytest.approx(early.dnl_lsb, abs=1e-9)
        assert late.inl_lsb == pytest.approx(early.inl_lsb, abs=1e-9)


def test_quadrature_error_at_dnl_limit():
    crossing = phasor.quadrature_error_at_limit("dnl", DNL_LIMIT)
    assert crossing.quadrature_error_deg == pytest.approx(9.9, abs=0.1)
    assert 0 < crossing.iterations <= 100
    assert phasor.law_figures(9.8).dnl_lsb < DNL_LIMIT <= phasor.law_figures(9.9).dnl_lsb


def test_quadrature_error_at_inl_limit():
    crossing = phasor.quadrature_error_at_limit("inl", INL_LIMIT)
    assert crossing.quadrature_error_deg == pytest.approx(12.8, abs=0.1)
    assert 0 < crossing.iterations <= 100
    assert phasor.law_figures(12.7).inl_lsb < INL_LIMIT <= phasor.law_figures(12.8).inl_lsb


def test_unreachable_limit_fails():
    with pytest.raises(ValueError, match="not crossed"):
        phasor.quadrature_error_at_limit("inl", 0.2)


# Report
def test_law_report():
    report = phasor.format_law_report(inl_limit_lsb=INL_LIMIT, frequency_hz=2.0e9)
    assert "53.130" in report
    assert "17.86 ps" in report
    assert "law inl        0.304 LSB" in report
    assert "law dnl        0.265 LSB" in report
    assert "quad budget    5.73 deg" in report
    assert len(report.splitlines()) > 32 + 28
