"""Mixed view of the interpolator."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
from fujphasesizer.generate import write_complete  # noqa: E402

NAME = "mixed_view"


class ViewError(RuntimeError):
    """Inputs that do not make a mixed view."""


class Card:
    """One SPICE statement with its continuation lines joined, and the lines as written."""

    def __init__(self, lines):
        self.lines = lines
        self.words = " ".join([lines[0]] + [line[1:] for line in lines[1:]]).split()

    @property
    def keyword(self):
        """First word in lower case, empty for a blank line."""
        return self.words[0].lower() if self.words else ""


def read_cards(path, role):
    """Cards of a SPICE file, a continuation line joined to the card above it."""
    if not path.is_file():
        raise ViewError(f"the {role} {path} is missing")
    cards = []
    for line in path.read_text().splitlines():
        if line.startswith("+"):
            if not cards or not cards[-1].keyword or cards[-1].keyword.startswith("*"):
                raise ViewError(f"{path}: a continuation line follows no statement: {line}")
            cards[-1] = Card(cards[-1].lines + [line])
        else:
            cards.append(Card([line]))
    return cards


def subcircuits(cards, path):
    """{name in lower case: (first card index, last card index)} of every .subckt block."""
    found, start = {}, None
    for index, card in enumerate(cards):
        if card.keyword == ".subckt":
            if start is not None or len(card.words) < 2:
                raise ViewError(f"{path}: cannot read the .subckt line: {card.lines[0]}")
            start = index
        elif card.keyword == ".ends":
            if start is None:
                raise ViewError(f"{path}: .ends without .subckt")
            found[cards[start].words[1].lower()] = (start, index)
            start = None
    if start is not None:
        raise ViewError(f"{path}: .subckt {cards[start].words[1]} has no .ends")
    return found


def ports(card):
    """Port names of a .subckt card, parameters left out."""
    return [word for word in card.words[2:] if "=" not in word]


def instance(card):
    """(subcircuit, nets) of an x instance card, or None for any other card."""
    if not card.keyword.startswith("x"):
        return None
    words = [word for word in card.words[1:] if "=" not in word]
    if not words:
        return None
    return words[-1].lower(), words[:-1]


def port_difference(cell, wanted, given):
    """A message naming the ports where the extraction differs from the schematic, or None."""
    missing = [port for port in wanted if port not in given]
    extra = [port for port in given if port not in wanted]
    if missing or extra:
        parts = [f"lacks the port {port}" for port in missing]
        parts += [f"has the port {port}, which the schematic lacks" for port in extra]
        return f"the extraction of {cell} {' and '.join(parts)}"
    for position, (schematic_port, extracted_port) in enumerate(zip(wanted, given), start=1):
        if schematic_port != extracted_port:
            return (f"port {position} of {cell} is {schematic_port} in the schematic "
                    f"but {extracted_port} in the extraction")
    if len(given) != len(wanted):
        return f"the extraction of {cell} has {len(given)} ports and the schematic {len(wanted)}"
    return None


def used_subcircuits(blocks, roots):
    """Names of the blocks reachable through instances from the roots."""
    used, pending = set(), list(roots)
    while pending:
        name = pending.pop()
        if name in used or name not in blocks:
            continue
        used.add(name)
        for card in blocks[name]:
            found = instance(card)
            if found:
                pending.append(found[0])
    return used


def mixed_text(schematic_path, extracted_path, cell):
    """The schematic netlist with the subcircuit cell replaced by its extraction."""
    schematic = read_cards(schematic_path, "schematic")
    extracted = read_cards(extracted_path, "extraction")
    key = cell.lower()

    # Find the cell in both files
    schematic_blocks = subcircuits(schematic, schematic_path)
    extracted_blocks = subcircuits(extracted, extracted_path)
    if key not in schematic_blocks:
        raise ViewError(f"{schematic_path} has no .subckt {cell}")
    if key not in extracted_blocks:
        raise ViewError(f"{extracted_path} has no .subckt {cell}")
    schematic_start, schematic_end = schematic_blocks[key]
    extracted_start, extracted_end = extracted_blocks[key]

    # Compare the ports, names and order
    wanted = ports(schematic[schematic_start])
    given = ports(extracted[extracted_start])
    difference = port_difference(cell, wanted, given)
    if difference:
        raise ViewError(difference)

    # Check every instance of the cell against its port count
    for card in schematic:
        found = instance(card)
        if found and found[0] == key and len(found[1]) != len(wanted):
            raise ViewError(f"instance {card.words[0]} of {cell} has {len(found[1])} nets, "
                            f"but {cell} has {len(wanted)} ports")

    # Split the schematic into its blocks and the cards between them, in file order
    blocks, pieces = {}, []
    starts = {start: (name, end) for name, (start, end) in schematic_blocks.items()}
    index = 0
    while index < len(schematic):
        if index in starts:
            name, end = starts[index]
            blocks[name] = schematic[index:end + 1]
            pieces.append((name, None))
            index = end + 1
        else:
            pieces.append((None, schematic[index]))
            index += 1

    # Keep the blocks that no other block instantiates, and what they reach after the swap
    instantiated = {found[0] for cards in blocks.values() for card in cards if (found := instance(card))}
    roots = [name for name, _ in pieces if name and name not in instantiated]
    blocks[key] = extracted[extracted_start:extracted_end + 1]
    used = used_subcircuits(blocks, roots)

    # Write the title, then the schematic in its own order
    # Leave out the comments above the first block, which name the schematic's own generator, and
    # the blank lines after a dropped block.
    lines = [
        f"* {' '.join(roots)} with the extracted {cell}, generated by generators/mixed_view.py "
        f"from {schematic_path} and {extracted_path}; do not edit",
        f"* A study view with the sign-off extraction of {cell} in place of its schematic, not a sign-off item",
        "",
    ]
    leading, after_dropped = True, False
    for name, card in pieces:
        if card:
            if (leading and (not card.words or card.keyword.startswith("*"))) or (after_dropped and not card.words):
                continue
            after_dropped = False
            lines.extend(card.lines)
        else:
            leading, after_dropped = False, name not in used
            if name in used:
                lines.extend(line for block_card in blocks[name] for line in block_card.lines)
    return "\n".join(lines).rstrip("\n") + "\n", sorted(set(blocks) - used)


def main():
    """Write the mixed view through a temporary file."""
    parser = argparse.ArgumentParser(description="Put the sign-off extraction of a cell into the interpolator netlist.")
    parser.add_argument("--schematic", default="build/netlist/cml_interpolator.spice")
    parser.add_argument("--extracted", default="build/extracted/cml_adder.spice")
    parser.add_argument("--cell", default="cml_adder")
    parser.add_argument("--output", default="build/netlist/cml_interpolator_mixed.spice")
    arguments = parser.parse_args()

    print(f"{NAME}: reading {arguments.schematic} and {arguments.extracted}")
    try:
        text, dropped = mixed_text(pathlib.Path(arguments.schematic), pathlib.Path(arguments.extracted), arguments.cell)
    except (ViewError, OSError) as error:
        print(f"{NAME}: error: {error}", file=sys.stderr)
        return 1
    if dropped:
        print(f"{NAME}: dropped {', '.join(dropped)}, no longer instantiated")

    write_complete(arguments.output, text, NAME)
    return 0


if __name__ == "__main__":
    sys.exit(main())
