"""Code map of the interpolator."""

from dataclasses import dataclass

CODE_COUNT = 32
POSITION_COUNT = 28
LSB_DEG = 360.0 / POSITION_COUNT
CORNER_POSITIONS = (0, 7, 14, 21)

# Quadrants in Gray order of (sel4, sel3), with the position of each adder code
QUADRANTS = {
    (0, 0): ("I", "Q", lambda code: 7 - code),
    (0, 1): ("Ibar", "Q", lambda code: 7 + code),
    (1, 1): ("Ibar", "Qbar", lambda code: 21 - code),
    (1, 0): ("I", "Qbar", lambda code: (21 + code) % POSITION_COUNT),
}


@dataclass(frozen=True)
class CodeEntry:
    """One code word of the interpolator."""

    index: int
    sel4: int
    sel3: int
    code: int
    clk1: str
    clk2: str
    position: int


def _build_code_map():
    """All 32 code words in index order."""
    entries = []
    for index in range(CODE_COUNT):
        sel4, sel3, code = (index >> 4) & 1, (index >> 3) & 1, index & 7
        clk1, clk2, position = QUADRANTS[(sel4, sel3)]
        entries.append(CodeEntry(index, sel4, sel3, code, clk1, clk2, position(code)))
    return tuple(entries)


CODE_MAP = _build_code_map()
POSITION_INDICES = tuple(
    tuple(entry.index for entry in CODE_MAP if entry.position == position)
    for position in range(POSITION_COUNT)
)
CORNER_PAIRS = tuple(POSITION_INDICES[position] for position in CORNER_POSITIONS)


def _build_nominal_order():
    """The 32 code words by position, each corner pair entered from the quadrant before it."""
    order = []
    previous = CODE_MAP[POSITION_INDICES[POSITION_COUNT - 1][0]]
    for indices in POSITION_INDICES:
        # Take the code in the previous quadrant first, so that the selector switches alone on the
        # clock that carries no weight at a corner pair
        for index in sorted(indices, key=lambda index: (CODE_MAP[index].sel4, CODE_MAP[index].sel3)
                            != (previous.sel4, previous.sel3)):
            order.append(index)
            previous = CODE_MAP[index]

    # Start in quadrant (0, 0) at position 0, where the operating point of the benches is found
    start = order.index(POSITION_INDICES[0][0])
    return tuple(order[start:] + order[:start])


# Code orders of the phase bench
CI_ORDER = tuple(range(CODE_COUNT))
NOMINAL_ORDER = _build_nominal_order()
HISTORY_ORDER = NOMINAL_ORDER * 2


def nominal_phase_deg(position):
    """Nominal lag of one position."""
    return position * LSB_DEG
