"""Least margins of the adder stack from the operating-point log."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
from fujphasesizer.measures import MeasureError, parse_measures, read_log, require  # noqa: E402

# Probed slices and the devices of each stack
# The closed steering switch works in triode by design, so its drop is printed but bounds nothing.
SLICES = (0, 2)
TAIL_CASCODE = ("tail", "cascode")
STACK = ("tail", "cascode", "pair_p", "pair_n")


def least_margin(values, devices, source):
    """Least margin over the probed slices and these devices, with the name of its figure."""
    margins = []
    for slice_index in SLICES:
        for device in devices:
            name = f"adder_slice{slice_index}_{device}_margin_mv"
            margins.append((require(values, name, source), name))
    return min(margins)


def stack_figures(text, source):
    """Least tail and cascode margin, and least margin of the whole stack, in mV."""
    values = parse_measures(text)
    return {
        "tail_cascode_margin_mv": least_margin(values, TAIL_CASCODE, source),
        "stack_margin_mv": least_margin(values, STACK, source),
    }


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    try:
        result = stack_figures(read_log(log), str(log))
    except MeasureError as error:
        print(f"interpolator_op_post: {error}", file=sys.stderr)
        return 1

    # Print the figures under the bench's names, each with the device that sets it
    for name, (value, device) in result.items():
        print(f"{name} = {value:.6g}")
        print(f"interpolator_op_post: {name} is set by {device}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
