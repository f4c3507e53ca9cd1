import argparse
import sys

from . import MeasureError, figures, levels
from .raw import read_vectors


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def pattern(text):
    try:
        value = int(text, 16)
    except ValueError:
        raise argparse.ArgumentTypeError(f"pattern {text!r} is not hexadecimal") from None
    if not 0 <= value < 1 << figures.ROWS:
        raise argparse.ArgumentTypeError(f"pattern {text!r} does not fit {figures.ROWS} rows")
    return value


def parser():
    top = Parser(prog="python3 -m measure")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    column = commands.add_parser("column", help="reads and counts at the next stage's sampler")
    column.add_argument("raw")
    column.add_argument("--pattern", type=pattern, required=True, help="weights, bit i on row i")
    column.add_argument("--vcm", type=float, default=figures.VCM)
    column.add_argument("--lsb", type=float, default=figures.LSB)

    settle = commands.add_parser("settle", help="settling of the 0-to-16 and 16-to-0 steps")
    settle.add_argument("raw")
    settle.add_argument("--lsb", type=float, default=figures.LSB)
    settle.add_argument("--band-lsb", type=float, default=figures.BAND_LSB)

    tester = commands.add_parser("tester", help="counts 0 to 16 as read at the pad")
    tester.add_argument("raw")
    tester.add_argument("--vcm", type=float, default=figures.VCM)
    tester.add_argument("--lsb", type=float, default=figures.LSB)

    compare = commands.add_parser("levels", help="tester levels against column levels, per corner")
    compare.add_argument("run", help="a sign-off run folder holding both benches' runs")
    compare.add_argument("--lsb", type=float, default=figures.LSB)
    return top


def measure(arguments):
    if arguments.command == "column":
        vectors = read_vectors(arguments.raw, ["v(out)", "v(smp)"])
        return figures.column(vectors, arguments.pattern, arguments.vcm, arguments.lsb)
    if arguments.command == "settle":
        vectors = read_vectors(arguments.raw, ["v(out)", "v(x0)"])
        return figures.settle(vectors, arguments.lsb, arguments.band_lsb)
    vectors = read_vectors(arguments.raw, ["v(pad)", "v(strobe)"])
    return figures.tester(vectors, arguments.vcm, arguments.lsb)


def print_levels(table):
    """Each corner's worst difference; the number of corners beyond the bound."""
    beyond = 0
    for corner, differences in table.items():
        worst = max(range(len(differences)), key=lambda count: abs(differences[count]))
        within = abs(differences[worst]) <= levels.AGREEMENT_LSB
        beyond += not within
        print(f"{corner}: tester - column at most {differences[worst]:+.4f} LSB at count {worst}, "
              f"{'within' if within else 'beyond'} {levels.AGREEMENT_LSB} LSB")
    return beyond


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        if arguments.command == "levels":
            beyond = print_levels(levels.compare_run(arguments.run, arguments.lsb))
            if beyond:
                print(f"measure: {beyond} corner(s) with a level beyond {levels.AGREEMENT_LSB} LSB", file=sys.stderr)
                return 1
            return 0
        results = measure(arguments)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"measure: {type(error).__name__}: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    for name, value in results.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
