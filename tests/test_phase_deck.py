"""Phase testbench on a behavioural stand-in."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from fujphasesizer import metrics, phasor, rusage
from fujphasesizer.codemap import CODE_COUNT, LSB_DEG
from fujphasesizer.measures import read_log

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "generators"))
import phase_codes  # noqa: E402
import phase_post  # noqa: E402

DECK = ROOT / "benches" / "phase.sp"
CODES = ROOT / "benches" / "phase_codes.spi"
STAND_IN = ROOT / "tests" / "cases" / "phase" / "ideal_interpolator.spi"
FALLING_EDGE = ROOT / "tests" / "faults" / "phase_falling_edge.patch"

# One LSB at 2 GHz, and the move that a 10 ps delay must give
LSB_PS = 1e12 / 2e9 / 28
DELAY_LSB = 10.0 / LSB_PS


def deck_text(deck, delay, parameters, root=ROOT):
    """The deck with the stand-in in place of the cell, as signoff would run it."""
    # Replace $ROOT and put the cell after the title line, as signoff does
    lines = deck.read_text().replace("$ROOT", str(root)).splitlines()
    lines.insert(1, f".include {STAND_IN}")

    # Delay the stand-in's output
    duts = [number for number, line in enumerate(lines) if line.startswith("xdut ")]
    assert len(duts) == 1, "the deck must hold exactly one xdut line"
    lines[duts[0]] += f" delay={delay}"

    # Override parameters after the deck, as signoff does for a corner
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    return "\n".join(lines + [".end"]) + "\n"


def simulate(folder, deck=DECK, delay="0", root=ROOT, **parameters):
    """Run one copy of the deck in its own folder with one thread."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(deck_text(deck, delay, parameters, root))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    assert done.returncode == 0, f"ngspice failed in {folder}"
    cost = rusage.read_cost(folder / "run.log")
    print(rusage.format_cost(cost, f"phase deck {folder.name}"))
    return folder


def run_post(*arguments):
    """The post script as signoff runs it."""
    return subprocess.run([sys.executable, str(ROOT / "benches" / "phase_post.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def phases_of(folder):
    """Zero-crossing and FFT phases of a CI-form run, by code index."""
    log = folder / "run.log"
    timing, windows = phase_post.read_windows(read_log(log), str(log))
    crossing = phase_post.crossing_phases(timing, windows)
    return crossing, phase_post.fft_phases(folder / phase_post.WAVE_FILE, timing, windows, crossing)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The CI form without and with a 10 ps delay of the stand-in."""
    base = tmp_path_factory.mktemp("phase_deck")
    return {"plain": simulate(base / "plain"), "delayed": simulate(base / "delayed", delay="10p")}


# Ideal sines
def test_ideal_sines_agree_with_the_law(runs):
    crossing, fft = phases_of(runs["plain"])
    law = phasor.law_phases_deg()

    # Compare each method with the law, then with each other
    for name, first, second in (("crossing", crossing, law), ("fft", fft, law), ("crossing against fft", crossing, fft)):
        agreement = metrics.method_agreement(first, second)
        print(f"phase deck: {name}: offset {agreement.offset_lsb:+.5f} LSB, "
              f"largest difference {agreement.diff_lsb:.5f} LSB at code {agreement.diff_index}")
        assert agreement.compared_codes == CODE_COUNT
        assert agreement.diff_lsb < 0.01
        assert abs(agreement.offset_lsb) < 0.01


def test_ideal_sines_print_the_law_figures(runs):
    done = run_post(runs["plain"])
    print(f"phase deck: post script prints\n{done.stdout}{done.stderr}")
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == ["dnl_lsb", "inl_lsb", "corner_pair_lsb", "swing_mvpp", "supply_ma", "missing_codes",
                             "duty_lsb", "settle_lsb", "settle_code", "fft_inl_lsb", "fft_diff_lsb",
                             "fft_offset_lsb", "fft_flag", "fft_diff_code"]
    assert float(figures["dnl_lsb"]) == pytest.approx(0.265, abs=0.005)
    assert float(figures["inl_lsb"]) == pytest.approx(0.304, abs=0.005)
    assert float(figures["fft_inl_lsb"]) == pytest.approx(0.304, abs=0.005)
    assert float(figures["corner_pair_lsb"]) < 0.01
    assert float(figures["duty_lsb"]) < 0.01
    assert float(figures["settle_lsb"]) < 0.01
    assert figures["missing_codes"] == "0"

    # Check swing and current by hand: 0.4 V times 5/7 at codes 3 and 4, 2 mA and the reference
    assert float(figures["swing_mvpp"]) == pytest.approx(400.0 * 5 / 7, abs=1.0)
    assert float(figures["supply_ma"]) == pytest.approx(2.05, abs=1e-4)


def test_delay_moves_every_code_in_both_methods(runs):
    plain, delayed = phases_of(runs["plain"]), phases_of(runs["delayed"])
    for method, before, after in zip(("crossing", "fft"), plain, delayed):
        moves = [float(metrics.wrap180(late - early)) / LSB_DEG for early, late in zip(before, after)]
        print(f"phase deck: 10 ps moves the {method} phases by {min(moves):.4f} to {max(moves):.4f} LSB")
        for index, move in enumerate(moves):
            assert move == pytest.approx(DELAY_LSB, abs=0.01), f"code {index} moved by {move:.4f} LSB"


# Fault
def test_falling_edge_fault_stops_the_post_script(tmp_path):
    assert shutil.which("patch"), "patch is not on PATH"
    assert FALLING_EDGE.read_text().startswith("Deliberate test bug")

    # Patch a copy of the deck and the files that it includes
    tree = tmp_path / "tree"
    (tree / "benches").mkdir(parents=True)
    for name in ("phase.sp", "phase_common.spi", "phase_codes.spi", "ngspice_cpu.sh"):
        shutil.copy(ROOT / "benches" / name, tree / "benches" / name)
    done = subprocess.run(["patch", "-p1", "-i", str(FALLING_EDGE)], cwd=tree, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    # Run it and expect the offset check to stop the post script
    folder = simulate(tmp_path / "falling", deck=tree / "benches" / "phase.sp", root=tree)
    done = run_post(folder)
    print(f"phase deck: falling edges give {done.stderr.strip()!r}")
    assert done.returncode != 0
    assert "fft_offset_lsb" in done.stderr


# Other forms
def test_history_form_sweeps_the_nominal_order(tmp_path):
    folder = simulate(tmp_path / "history", delay="3p", history=1)
    log = folder / "run.log"
    timing, windows = phase_post.read_windows(read_log(log), str(log))
    assert timing.windows == 2 * CODE_COUNT

    # Check the code of every window against the law, with the delay as the common offset
    law = phasor.law_phases_deg()
    crossing = phase_post.crossing_phases(timing, windows)
    agreement = metrics.method_agreement(crossing, [law[window.index] for window in windows])
    print(f"phase deck: history windows against the law: {agreement}")
    assert agreement.compared_codes == 2 * CODE_COUNT
    assert agreement.diff_lsb < 0.01
    assert agreement.offset_lsb == pytest.approx(3.0 / LSB_PS, abs=0.01)

    # Check the printed figures
    done = run_post(folder)
    print(f"phase deck: history post script prints\n{done.stdout}{done.stderr}")
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == ["history_lsb", "history_code", "history_supply_pct", "missing_codes"]
    assert float(figures["history_lsb"]) < 0.01
    assert float(figures["history_supply_pct"]) < 0.01
    assert figures["missing_codes"] == "0"


def test_nominal_form_sweeps_once_in_nominal_order(runs, tmp_path):
    folder = simulate(tmp_path / "nominal", nominal=1, window="{2/fin}")
    log = folder / "run.log"
    timing, windows = phase_post.read_windows(read_log(log), str(log))
    assert [window.index for window in windows] == list(phase_codes.NOMINAL_ORDER)
    assert timing.window == pytest.approx(1e-9)

    # Compare with the CI form code by code
    done = run_post("--compare", runs["plain"], folder)
    print(f"phase deck: nominal form against the CI form: {done.stdout.strip()}{done.stderr.strip()}")
    assert done.returncode == 0
    assert float(done.stdout.split("=")[1].split()[0]) < 0.01


def test_source_resistance_keeps_the_reference_at_the_source(runs, tmp_path):
    folder = simulate(tmp_path / "resistance", rsource=750)
    deck = (folder / "run.sp").read_text()
    assert "rip i_p_source i_p {rsource}" in deck

    # Expect no phase move, because the stand-in draws no input current
    done = run_post("--compare", runs["plain"], folder)
    print(f"phase deck: inputs behind 750 ohm against ideal sources: {done.stdout.strip()}{done.stderr.strip()}")
    assert done.returncode == 0
    assert float(done.stdout.split("=")[1].split()[0]) < 0.001


def test_longer_window_scales_the_deck_and_compares(runs, tmp_path):
    folder = simulate(tmp_path / "long", window="{4/fin}")
    values = phase_post.parse_measures(read_log(folder / "run.log"))
    assert float(values["window_s"]) == pytest.approx(2e-9)

    # Compare with the CI form, as the dwell run does
    done = run_post("--compare", runs["plain"], folder)
    print(f"phase deck: {done.stdout.strip()}{done.stderr.strip()}")
    assert done.returncode == 0
    difference = float(done.stdout.split("=")[1].split()[0])
    assert difference < 0.01


# Select sources
def test_select_file_is_the_generator_output(tmp_path):
    output = tmp_path / "phase_codes.spi"
    done = subprocess.run([sys.executable, str(ROOT / "generators" / "phase_codes.py"), "--output", str(output)],
                          capture_output=True, text=True)
    print(f"phase deck: {done.stdout.strip()}")
    assert done.returncode == 0, done.stderr
    assert output.read_text() == CODES.read_text(), "benches/phase_codes.spi differs; run make phase-codes"
    assert CODES.read_text().startswith("* Select lines of the phase testbench, generated by generators/phase_codes.py")


def test_select_orders():
    # Check the CI form by the index formula and the history form by position
    for window in range(CODE_COUNT):
        sel0, sel1, sel2, sel3, sel4 = phase_codes.window_bits(phase_codes.CI_ORDER, window)
        assert sel4 * 16 + sel3 * 8 + sel2 * 4 + sel1 * 2 + sel0 == window
    positions = [phase_codes.CODE_MAP[index].position for index in phase_codes.HISTORY_ORDER]
    assert positions[:32] == sorted(list(range(28)) + [7, 14, 21]) + [0]
    assert positions[32:] == positions[:32]
    assert sorted(phase_codes.HISTORY_ORDER[:32]) == list(range(CODE_COUNT))
    assert phase_codes.HISTORY_ORDER[:32] == phase_codes.NOMINAL_ORDER


# Integration deck
def test_integration_deck_shares_the_measurements():
    phase = DECK.read_text()
    integration = (ROOT / "benches" / "integration.sp").read_text()
    print("phase deck: the phase and integration decks include one measurement file")
    for text in (phase, integration):
        assert text.count(".include $ROOT/benches/phase_common.spi") == 1
        assert text.count(".include $ROOT/benches/phase_codes.spi") == 1
        assert "shell sh $ROOT/benches/ngspice_cpu.sh" in text
    assert ".control" in (ROOT / "benches" / "phase_common.spi").read_text()


def test_integration_reference_is_the_divider_output():
    lines = (ROOT / "benches" / "integration.sp").read_text().splitlines()
    dividers = [line.split() for line in lines if line.startswith("xdivider ")]
    assert len(dividers) == 1
    print(f"phase deck: the divider drives {dividers[0][5:9]}")

    # Drive the source nodes, which the measurement takes as the reference
    assert dividers[0][5:9] == ["i_p_source", "i_n_source", "q_p_source", "q_n_source"]
    assert dividers[0][-1] == "cml_divider"
    assert "vref = v(i_p_source) - v(i_n_source)" in (ROOT / "benches" / "phase_common.spi").read_text()

    # Keep the interpolator's supply apart from the divider's
    assert dividers[0][9] == "vdd_divider"
    assert not any(line.startswith("vip ") or line.startswith("vin ") for line in lines)
