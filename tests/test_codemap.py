"""Code map tests."""

import subprocess
import sys

from fujphasesizer import codemap


def test_code_map_fields():
    assert len(codemap.CODE_MAP) == 32
    for entry in codemap.CODE_MAP:
        assert entry.index == 16 * entry.sel4 + 8 * entry.sel3 + entry.code
    assert (codemap.CODE_MAP[3].clk1, codemap.CODE_MAP[3].clk2, codemap.CODE_MAP[3].position) == ("I", "Q", 4)
    assert (codemap.CODE_MAP[11].clk1, codemap.CODE_MAP[11].clk2, codemap.CODE_MAP[11].position) == ("Ibar", "Q", 10)
    assert (codemap.CODE_MAP[27].clk1, codemap.CODE_MAP[27].clk2, codemap.CODE_MAP[27].position) == ("Ibar", "Qbar", 18)
    assert (codemap.CODE_MAP[23].clk1, codemap.CODE_MAP[23].clk2, codemap.CODE_MAP[23].position) == ("I", "Qbar", 0)


def test_positions_and_corner_pairs():
    positions = {entry.position for entry in codemap.CODE_MAP}
    assert positions == set(range(28))
    assert len(codemap.CORNER_PAIRS) == 4
    for (first, second), position in zip(codemap.CORNER_PAIRS, (0, 7, 14, 21)):
        assert codemap.CODE_MAP[first].position == codemap.CODE_MAP[second].position == position


def test_metrics_loads_without_the_phasor_model():
    code = "import sys, fujphasesizer.metrics; print('fujphasesizer.phasor' in sys.modules)"
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    print("codemap: metrics imported alone")
    assert done.stdout.strip() == "False"
