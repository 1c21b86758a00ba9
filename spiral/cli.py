import argparse
import sys
import time

from . import combined
from .coil import CoilError, load
from .netlist import write
from .sweep import FitError, characterise, check


def summary(result):
    computed = result.computed
    resonance = ("above 300 GHz" if result.resonance is None
                 else f"{result.resonance / 1e9:.2f} GHz")
    return (f"{result.spiral.coil.name}: L {computed.inductance * 1e9:.3f} nH, "
            f"Q {computed.quality:.1f}, R {computed.resistance:.2f} ohm at 2.44 GHz (tt, 27 C), "
            f"self-resonance {resonance}, fit error {result.s_error:.4f} in S "
            f"to {result.frequency[-1] / 1e9:.1f} GHz")


def build(arguments):
    coil = load(arguments.coil)
    result = characterise(coil)
    check(result)
    write(result, arguments.coil, arguments.out)
    print(summary(result))


def couple(arguments):
    coupled = combined.couple(arguments.placement)
    combined.write(coupled, arguments.placement, arguments.out)
    for pair in coupled.couplings:
        print(combined.summary(pair))


def bench(arguments):
    coil = load(arguments.coil)
    runs = arguments.runs
    start = time.perf_counter()
    for _ in range(runs):
        result = characterise(coil)
    elapsed = (time.perf_counter() - start) / runs
    check(result)
    print(f"{coil.name}: sweep and fit in {elapsed:.3f} s ({len(result.frequency)} frequencies "
          f"to {result.frequency[-1] / 1e9:.1f} GHz, {result.spiral.segments.count} segments, "
          f"mean of {runs} runs)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spiral", description="closed-form spiral inductor models")
    commands = parser.add_subparsers(dest="command", required=True, metavar="{build,couple,bench}")
    out_help = "folder for the written files (default: %(default)s)"

    build_parser = commands.add_parser(
        "build", help="write the subcircuit and the two-port of a coil",
        description="Compute a coil from its drawn geometry, fit a broadband subcircuit and write "
                    "COIL.spice and COIL.s2p.")
    build_parser.add_argument("coil", help="the coil's TOML file, for example coils/coil_lg.toml")
    build_parser.add_argument("--out", default="build/coils", help=out_help)
    build_parser.set_defaults(handler=build)

    couple_parser = commands.add_parser(
        "couple", help="write placed coils with their mutual inductances as one subcircuit",
        description="Fit every coil of a placement file, add the mutual inductances at their "
                    "placement and write the subcircuit that the file's [subcircuit] table names.")
    couple_parser.add_argument("placement", help="the placement's TOML file, for example coils/placement.toml")
    couple_parser.add_argument("--out", default="build/coils", help=out_help)
    couple_parser.set_defaults(handler=couple)

    bench_parser = commands.add_parser("bench", help="time the sweep and fit of a coil")
    bench_parser.add_argument("coil", help="the coil's TOML file")
    bench_parser.add_argument("--runs", type=int, default=5, help="number of runs to average (default: %(default)s)")
    bench_parser.set_defaults(handler=bench)

    arguments = parser.parse_args(argv)
    try:
        arguments.handler(arguments)
    except (CoilError, FitError, OSError) as error:
        print(f"spiral: error: {error}", file=sys.stderr)
        return 1
    return 0
