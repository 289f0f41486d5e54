"""Command line of fujphasesizer."""

import argparse
import pathlib
import sys
import tomllib

from . import equations, rusage, wiring

DEFAULT_SIZING = {"interpolator": "designs/cml_interpolator.toml", "divider": "designs/cml_divider.toml"}
DEFAULT_LIMITS = "signoff/cml_interpolator.limits.toml"


def read_limits(limits_path):
    """The locked limits file."""
    path = pathlib.Path(limits_path)
    if not path.is_file():
        raise SystemExit(f"{limits_path}: limits file not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SystemExit(f"{limits_path}: not readable as TOML ({error})") from error


def limit_of(limits_path, row, bound):
    """A bound of a locked specification row."""
    limits = read_limits(limits_path)
    for spec in limits.get("spec", []):
        if spec.get("name") == row and bound in spec:
            return float(spec[bound])
    raise SystemExit(f"{limits_path}: no {bound} for row {row}")


def corner_parameter(limits_path, name, corner_name=None):
    """An input condition of one corner, or the one that every corner shares."""
    limits = read_limits(limits_path)
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    if corner_name is not None:
        if corner_name not in corners:
            raise SystemExit(f"{limits_path}: unknown corner {corner_name}; the corners are {', '.join(corners)}")
        corners = {corner_name: corners[corner_name]}
    values = {corner.get("params", {}).get(name) for corner in corners.values()}
    if len(values) != 1 or None in values:
        raise SystemExit(f"{limits_path}: the corners do not share one value of {name}")
    return float(values.pop())


def command_law(arguments):
    """Print the ideal law and the budgets."""
    from . import phasor

    inl_limit = limit_of(arguments.limits, "inl", "max")
    frequency = corner_parameter(arguments.limits, "fin", arguments.corner)
    print(phasor.format_law_report(inl_limit_lsb=inl_limit, frequency_hz=frequency))


def command_size(arguments):
    """Write the first sizing of a block from the equations."""
    sizing = equations.first_sizing() if arguments.block == "interpolator" else equations.divider_sizing()
    output = arguments.output or DEFAULT_SIZING[arguments.block]
    equations.write_sizing(sizing, output, arguments.block)
    print(f"size: wrote {output}")


def difference_pair(text):
    """The two nets of a --difference argument."""
    names = [name.strip() for name in text.split(",")]
    if len(names) != 2 or not all(names):
        raise wiring.WiringError(f"--difference {text}: expected two nets as A,B")
    return names


def command_wiring(arguments):
    """Print the wiring capacitance of nets of an extracted netlist."""
    # Check every difference before reading the netlist
    pairs = [difference_pair(text) for text in arguments.difference]

    netlist = wiring.read_netlist(arguments.netlist)
    for net in arguments.nets:
        print(wiring.format_net(netlist, net))
    for first, second in pairs:
        print(wiring.format_difference(netlist, first, second))


def command_rusage(arguments):
    """Print the simulation cost of an ngspice log."""
    cost = rusage.read_cost(arguments.log)
    print(rusage.format_cost(cost, arguments.label or arguments.log))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fujphasesizer", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    law = commands.add_parser("law", help="ideal phase law, INL, DNL and quadrature budget")
    law.add_argument("--limits", default=DEFAULT_LIMITS)
    law.add_argument("--corner", help="take the input frequency of this corner")
    law.set_defaults(run=command_law)

    size = commands.add_parser("size", help="first sizing from the design equations")
    size.add_argument("--block", choices=sorted(equations.BLOCKS), default="interpolator")
    size.add_argument("--output", help="the block's file under designs/ when left out")
    size.set_defaults(run=command_size)

    wiring_command = commands.add_parser("wiring", help="wiring capacitance of nets of an extracted netlist")
    wiring_command.add_argument("netlist")
    wiring_command.add_argument("nets", nargs="+", metavar="NET")
    wiring_command.add_argument(
        "--difference", action="append", default=[], metavar="A,B", help="print the total of A less that of B"
    )
    wiring_command.set_defaults(run=command_wiring)

    rusage_command = commands.add_parser("rusage", help="ngspice CPU time and solver effort of a log")
    rusage_command.add_argument("log")
    rusage_command.add_argument("--label", help="name of the run, the log path when left out")
    rusage_command.set_defaults(run=command_rusage)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (equations.SizingError, wiring.WiringError, rusage.RusageError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
