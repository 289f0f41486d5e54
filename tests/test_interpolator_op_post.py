"""Operating-point post-processing, least margins of the adder stack."""

import subprocess
import sys
from pathlib import Path

import pytest

from fujphasesizer.measures import MeasureError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import interpolator_op_post  # noqa: E402

CASE = ROOT / "tests" / "cases" / "interpolator_op" / "schematic_tt.txt"
POST = ROOT / "benches" / "interpolator_op_post.py"


def case_text(**margins):
    """The tt log with some margins replaced, by figure name without its prefix and unit."""
    lines = []
    for line in CASE.read_text().splitlines():
        name = line.split(" = ")[0]
        key = name.removeprefix("adder_").removesuffix("_margin_mv")
        lines.append(f"{name} = {margins[key]}" if key in margins else line)
    return "\n".join(lines) + "\n"


def figures(text):
    """Both figures of a log, as numbers and the figure that sets each."""
    result = interpolator_op_post.stack_figures(text, "synthetic")
    print(f"interpolator op post: {result}")
    return result


def test_schematic_log_case():
    result = figures(CASE.read_text())
    assert result["tail_cascode_margin_mv"][0] == pytest.approx(86.1135)
    assert result["stack_margin_mv"][0] == pytest.approx(86.1135)


@pytest.mark.parametrize("margin", [59.9, 60.1])
def test_cascode_either_side_of_limit(margin):
    result = figures(case_text(slice2_cascode=margin))
    assert result["tail_cascode_margin_mv"] == (margin, "adder_slice2_cascode_margin_mv")
    assert (result["tail_cascode_margin_mv"][0] >= 60.0) == (margin >= 60.0)


@pytest.mark.parametrize("margin", [-0.1, 0.1])
def test_pair_either_side_of_zero(margin):
    result = figures(case_text(slice0_pair_n=margin))
    assert result["stack_margin_mv"] == (margin, "adder_slice0_pair_n_margin_mv")
    assert result["tail_cascode_margin_mv"][0] == pytest.approx(86.1135)


@pytest.mark.parametrize(
    "margins, least, device",
    [
        ({"slice0_tail": 40.0, "slice2_tail": 50.0}, 40.0, "adder_slice0_tail_margin_mv"),
        ({"slice0_tail": 50.0, "slice2_tail": 40.0}, 40.0, "adder_slice2_tail_margin_mv"),
        ({"slice2_tail": 30.0, "slice2_cascode": 20.0}, 20.0, "adder_slice2_cascode_margin_mv"),
        ({"slice2_tail": 20.0, "slice2_cascode": 30.0}, 20.0, "adder_slice2_tail_margin_mv"),
    ],
)
def test_least_in_both_orders(margins, least, device):
    result = figures(case_text(**margins))
    assert result["tail_cascode_margin_mv"] == (least, device)
    assert result["stack_margin_mv"] == (least, device)


@pytest.mark.parametrize(
    "margins, device",
    [
        ({"slice0_pair_p": 10.0, "slice2_pair_n": 12.0}, "adder_slice0_pair_p_margin_mv"),
        ({"slice0_pair_p": 12.0, "slice2_pair_n": 10.0}, "adder_slice2_pair_n_margin_mv"),
    ],
)
def test_pair_sets_only_the_stack(margins, device):
    result = figures(case_text(**margins))
    assert result["stack_margin_mv"] == (10.0, device)
    assert result["tail_cascode_margin_mv"][0] == pytest.approx(86.1135)


def test_switch_drop_bounds_nothing():
    text = CASE.read_text().replace("adder_slice2_switch_drop_mv = 63.6772", "adder_slice2_switch_drop_mv = -500")
    assert figures(text)["stack_margin_mv"][0] == pytest.approx(86.1135)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("adder_slice2_cascode_margin_mv = ", "adder_slice2_cascode_margin = ", "adder_slice2_cascode_margin_mv is missing"),
        ("adder_slice0_pair_p_margin_mv = 312.697", "adder_slice0_pair_p_margin_mv = 31.2.697", "adder_slice0_pair_p_margin_mv reads"),
        ("adder_slice0_tail_margin_mv = 86.1135", "adder_slice0_tail_margin_mv = nan", "adder_slice0_tail_margin_mv reads"),
        ("adder_slice2_pair_n_margin_mv = 312.697", "adder_slice2_pair_n_margin_mv = ", "adder_slice2_pair_n_margin_mv reads"),
    ],
)
def test_bad_logs_fail_with_the_figure_name(old, new, message):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(MeasureError, match=message):
        figures(text.replace(old, new))


def run_script(folder):
    """Run the post script on a folder, as signoff does."""
    done = subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True)
    print(f"interpolator op post: exit {done.returncode}, {done.stdout.strip()!r}, {done.stderr.strip()!r}")
    return done


def test_script_prints_both_figures(tmp_path):
    (tmp_path / "run.log").write_text(case_text(slice2_cascode=27.1))
    done = run_script(tmp_path)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["tail_cascode_margin_mv = 27.1", "stack_margin_mv = 27.1"]
    assert "set by adder_slice2_cascode_margin_mv" in done.stderr


def test_script_without_log_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "simulation log not found" in done.stderr
