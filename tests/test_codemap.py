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


def test_nominal_order_steps_one_position():
    order = codemap.NOMINAL_ORDER
    assert sorted(order) == list(range(32))
    assert order[0] == 7

    # Check every step, the wrap into a second sweep included
    for previous, index in zip(order, order[1:] + order[:1]):
        before, after = codemap.CODE_MAP[previous], codemap.CODE_MAP[index]
        step = (after.position - before.position) % codemap.POSITION_COUNT
        assert step in (0, 1), f"{previous} to {index} steps {step} positions"
        if (before.sel4, before.sel3) == (after.sel4, after.sel3):
            continue

        # Expect a selector switch alone, on the clock that carries no weight
        assert step == 0 and before.code == after.code
        weight_clk1 = after.code / 7
        switched = "clk1" if before.sel3 != after.sel3 else "clk2"
        assert (before.sel3 != after.sel3) != (before.sel4 != after.sel4)
        assert (weight_clk1 if switched == "clk1" else 1 - weight_clk1) == 0
    print(f"codemap: nominal order {order}")


def test_metrics_loads_without_the_phasor_model():
    code = "import sys, fujphasesizer.metrics; print('fujphasesizer.phasor' in sys.modules)"
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    print("codemap: metrics imported alone")
    assert done.stdout.strip() == "False"
