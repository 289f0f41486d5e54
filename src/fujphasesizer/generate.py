"""Generator command line."""

import argparse
import pathlib
import sys

from .equations import SizingError, read_sizing

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
DEFAULT_SIZING = {"interpolator": ROOT / "designs" / "cml_interpolator.toml", "divider": ROOT / "designs" / "cml_divider.toml"}


def run(name, description, default_output, text_of, block="interpolator"):
    """Read the sizing file of a block and write text_of(sizing) through a temporary file."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--sizing", default=str(DEFAULT_SIZING[block]))
    parser.add_argument("--output", default=str(ROOT / default_output))
    arguments = parser.parse_args()

    try:
        text = text_of(read_sizing(arguments.sizing, block))
    except SizingError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1

    write_complete(arguments.output, text, name)
    return 0


def write_complete(path, text, name):
    """Write a generated file through a temporary one, so that a failed run leaves the old file whole."""
    output = pathlib.Path(path)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_suffix(".tmp")
    temporary.write_text(text)
    temporary.replace(output)
    print(f"{name}: wrote {output}")
