import argparse
import re
import sys
from decimal import Decimal

import numpy as np

from . import MeasureError
from .edges import interval
from .hold import droop, held_value
from .law import flatness_db, inl, inl_points, split_zero, square_law_error
from .loop import phase_margin
from .noise import held_noise, spectrum
from .supply import power
from .worst import farthest, largest, smallest
from .wrdata import read

SUFFIXES = {"f": "1e-15", "p": "1e-12", "n": "1e-9", "u": "1e-6", "m": "1e-3", "k": "1e3", "meg": "1e6", "g": "1e9", "t": "1e12"}


def number(text):
    """A float, optionally with a SPICE scale suffix (102.5n, 1.2, 3meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", text.strip(), re.I)
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text}")
    # Scaled in decimal so that 60n is the same float as 60e-9
    return float(Decimal(match[1]) * Decimal(SUFFIXES.get((match[2] or "").lower(), "1")))


def figure_name(text):
    if not re.fullmatch(r"[A-Za-z_]\w*", text):
        raise argparse.ArgumentTypeError(f"not a figure name: {text}")
    return text


def show(name, value):
    # Rounding noise far below the unit (1e-14 mV) would print as an alarming exponent
    print(f"{name} = {round(value, 9) + 0.0:.6g}")


def show_all(args, values):
    """Every value, bare or each under its --name."""
    if args.bare:
        for value in values:
            print(f"{value:.6f}")
        return
    names = spread(args.name, len(values), "--name")
    for name, value in zip(names, values):
        show(name, value)


def spread(values, count, what):
    """A list of one entry serves every output; otherwise it needs one entry per output."""
    if len(values) == 1:
        return values * count
    if len(values) != count:
        raise MeasureError(f"{what} has {len(values)} entries for {count} outputs")
    return values


# WAVEFORM OUTPUTS

def outputs(args):
    """(waves, [(positive, negative, closes, zero)]) from --p, --n, --close and --zero."""
    if not args.p or len(args.p) != len(args.n) or not args.close:
        raise MeasureError("a waveform needs --p and --n with the same number of nodes, and --close")
    count = len(args.p)
    waves = read(args.file, "time")
    closes = spread(args.close, count, "--close")
    zeros = spread(args.zero, count, "--zero") if getattr(args, "zero", None) else [None] * count
    found = []
    for p, n, close, zero in zip(args.p, args.n, closes, zeros):
        found.append((waves.real(p, "v"), waves.real(n, "v"), close, zero))
    return waves, found


def held_all(waves, positive, negative, closes):
    return np.array([held_value(waves.scale, positive, negative, close) for close in closes])


def add_output_options(parser, zero):
    parser.add_argument("--p", nargs="+", required=True, metavar="NODE", help="positive output node of each output")
    parser.add_argument("--n", nargs="+", required=True, metavar="NODE", help="negative output node of each output")
    parser.add_argument("--close", nargs="+", type=number, action="append", required=True, metavar="T",
                        help="window-close times in s; give it once for all outputs or once per output")
    if zero:
        parser.add_argument("--zero", type=number, action="append", metavar="T",
                            help="close time of the zero-input window; once for all outputs or once per output")


def add_optional_output_options(parser):
    parser.add_argument("--p", nargs="+", default=[], metavar="NODE")
    parser.add_argument("--n", nargs="+", default=[], metavar="NODE")
    parser.add_argument("--close", nargs="+", type=number, action="append", default=[], metavar="T")


# SUBCOMMANDS

def run_held(args):
    waves, found = outputs(args)
    values = []
    for positive, negative, closes, zero in found:
        held = held_all(waves, positive, negative, closes)
        if zero is not None:
            held = held - held_value(waves.scale, positive, negative, zero)
        values += list(1e3 * held)

    if args.per_close is not None:
        if args.per_zero is None:
            raise MeasureError("--per-close needs --per-zero")
        positive, negative = found[0][0], found[0][1]
        reference = 1e3 * (held_value(waves.scale, positive, negative, args.per_close)
                           - held_value(waves.scale, positive, negative, args.per_zero))
        if not reference > 0:
            raise MeasureError(f"the reference reading must be positive, not {reference:g} mV")
        values = [value / reference for value in values]
    elif args.per_zero is not None:
        raise MeasureError("--per-zero needs --per-close")
    show_all(args, values)


def run_droop(args):
    waves, found = outputs(args)
    droops, settles = [], []
    for positive, negative, closes, _ in found:
        for close in closes:
            change, settle = droop(waves.scale, positive, negative, close)
            droops.append(change)
            settles.append(settle)
    show(args.name, 1e3 * largest(droops))
    if args.settle_name:
        show(args.settle_name, 1e3 * farthest(settles))


def run_interval(args):
    if len(args.start) != len(args.stop):
        raise MeasureError("--from and --to need the same number of nodes")
    count = len(args.start)
    waves = read(args.file, "time")
    afters = spread(args.after, count, "--after")
    values = []
    for start, stop, times in zip(args.start, args.stop, afters):
        begin, end = waves.real(start, "v"), waves.real(stop, "v")
        for after in times:
            values.append(1e9 * interval(waves.scale, begin, args.from_edge, end, args.to_edge, args.level, after))

    if args.smallest:
        show(args.smallest, smallest(values))
        return
    show_all(args, values)


def run_square_law(args):
    errors = []
    for (amplitude,), held in sweeps(args, {"amplitude": args.amplitude}):
        rest, held_rest, zero = split_zero(amplitude, held)
        errors.append(square_law_error(rest, held_rest, zero))
    show(args.name, largest(errors))


def run_inl(args):
    worst = []
    for (level, window), held in sweeps(args, {"input": args.input, "window": args.window}):
        worst.append(inl(*inl_points(level, window, held)))
    show(args.name, largest(worst))


def run_flatness(args):
    waves, found = outputs(args)
    values = []
    for positive, negative, closes, zero in found:
        if len(closes) != 2 or zero is None:
            raise MeasureError("flatness needs two close times per output and a --zero")
        low, high = held_all(waves, positive, negative, closes)
        values.append(flatness_db(low, high, held_value(waves.scale, positive, negative, zero)))
    show(args.name, largest(values))


def run_phase_margin(args):
    results = []
    for path in args.files:
        waves = read(path, "frequency")
        if args.gain:
            gains = [waves.column(name, "v") for name in args.gain]
        else:
            if len(args.magnitude) != len(args.phase):
                raise MeasureError("--magnitude and --phase need the same number of columns")
            turn = np.pi / 180 if args.degrees else 1
            gains = [waves.real(m) * np.exp(1j * turn * waves.real(p)) for m, p in zip(args.magnitude, args.phase)]
        results += [phase_margin(waves.scale, gain) for gain in gains]

    margin = smallest(margin for margin, _ in results)
    show(args.name, margin)
    if args.frequency_name:
        crossing = next(crossing for value, crossing in results if value == margin)
        show(args.frequency_name, crossing / 1e6)


def run_power(args):
    count = len(args.files)
    currents = spread(args.current, count, "--current")
    supplies = spread(args.vdd, count, "--vdd")
    starts = spread(args.start, count, "--from")
    stops = spread(args.stop, count, "--to")
    total = 0.0
    for path, current, supply, start, stop in zip(args.files, currents, supplies, starts, stops):
        waves = read(path, "time")
        try:
            volts = number(supply)
        except argparse.ArgumentTypeError:
            volts = waves.real(supply, "v")
        total += power(waves.scale, waves.real(current, "i"), volts, start, stop)
    show(args.name, 1e3 * total)


def run_noise(args):
    frequency, psd = spectrum(args.files, args.density or args.psd, squared=bool(args.density))
    show(args.name, 1e3 * held_noise(frequency, psd, args.window, args.gain, args.low))


def run_plot(args):
    from .plot import plot

    plot(args.file, args.out, args.signals.split(","), args.start, args.stop)


def sweeps(args, settings):
    """([setting arrays], held values) of each output, from the columns of a --table
    (held in its own units), or from a waveform FILE at each --close (held in mV)."""
    if args.table and args.file:
        raise MeasureError("give a waveform FILE or --table, not both")
    if args.table:
        table = read(args.table)
        return [([table.real(name) for name in settings], table.real("held"))]
    if not args.file:
        raise MeasureError("give a waveform FILE or --table")

    waves, found = outputs(args)
    pairs = []
    for positive, negative, closes, _ in found:
        for name, values in settings.items():
            if values is None or len(values) != len(closes):
                raise MeasureError(f"--{name} needs one entry per close time ({len(closes)})")
        held = 1e3 * held_all(waves, positive, negative, closes)
        pairs.append(([np.array(values) for values in settings.values()], held))
    return pairs


# ARGUMENTS

def parser():
    top = argparse.ArgumentParser(prog="python3 -m measure", description="Figures from ngspice wrdata files.")
    commands = top.add_subparsers(dest="command", required=True)

    held = commands.add_parser("held", help="held values in mV")
    held.add_argument("file")
    add_output_options(held, zero=True)
    held.add_argument("--per-close", type=number, metavar="T",
                      help="print each value as a ratio to the first output's held value at T ...")
    held.add_argument("--per-zero", type=number, metavar="T",
                      help="... less its reading at this close time")
    names = held.add_mutually_exclusive_group(required=True)
    names.add_argument("--name", nargs="+", type=figure_name, help="one name, or one per reading")
    names.add_argument("--bare", action="store_true", help="print the values alone, one a line")
    held.set_defaults(run=run_held)

    hold = commands.add_parser("droop", help="worst hold droop in mV, and the settling error")
    hold.add_argument("file")
    add_output_options(hold, zero=False)
    hold.add_argument("--name", required=True, type=figure_name)
    hold.add_argument("--settle-name", type=figure_name, help="name of the worst settling error in mV")
    hold.set_defaults(run=run_droop)

    edges = commands.add_parser("interval", help="times in ns between edges of two signals")
    edges.add_argument("file")
    edges.add_argument("--from", dest="start", nargs="+", required=True, metavar="NODE",
                       help="node whose edge starts each interval, one per signal pair")
    edges.add_argument("--from-edge", choices=["rise", "fall"], required=True)
    edges.add_argument("--to", dest="stop", nargs="+", required=True, metavar="NODE",
                       help="node whose next edge ends it, one per signal pair")
    edges.add_argument("--to-edge", choices=["rise", "fall"], required=True)
    edges.add_argument("--level", type=number, required=True, help="crossing level in V")
    edges.add_argument("--after", nargs="+", type=number, action="append", required=True, metavar="T",
                       help="each interval starts at the first --from edge after T; once for all pairs or once per pair")
    names = edges.add_mutually_exclusive_group(required=True)
    names.add_argument("--name", nargs="+", type=figure_name, help="one name, or one per interval")
    names.add_argument("--smallest", metavar="NAME", type=figure_name, help="print only the shortest interval")
    names.add_argument("--bare", action="store_true", help="print the values alone, one a line")
    edges.set_defaults(run=run_interval)

    law = commands.add_parser("square-law", help="worst square-law error in percent")
    law.add_argument("file", nargs="?")
    law.add_argument("--table", help="table with columns amplitude and held; the row at amplitude 0 is the zero reading")
    add_optional_output_options(law)
    law.add_argument("--amplitude", nargs="+", type=number, help="burst amplitude of each close time, 0 for the zero reading")
    law.add_argument("--name", required=True, type=figure_name)
    law.set_defaults(run=run_square_law)

    linearity = commands.add_parser("inl", help="worst test-mode INL in mV")
    linearity.add_argument("file", nargs="?")
    linearity.add_argument("--table", help="table with columns input, window and held (mV)")
    add_optional_output_options(linearity)
    linearity.add_argument("--input", nargs="+", type=number, help="DC input of each close time")
    linearity.add_argument("--window", nargs="+", type=number, help="window length of each close time")
    linearity.add_argument("--name", required=True, type=figure_name)
    linearity.set_defaults(run=run_inl)

    flat = commands.add_parser("flatness", help="worst |20 log10| of two held values, zero reading subtracted")
    flat.add_argument("file")
    add_output_options(flat, zero=True)
    flat.add_argument("--name", required=True, type=figure_name)
    flat.set_defaults(run=run_flatness)

    margin = commands.add_parser("phase-margin", help="smallest phase margin in degrees over files and columns")
    margin.add_argument("files", nargs="+", metavar="FILE")
    source = margin.add_mutually_exclusive_group(required=True)
    source.add_argument("--gain", nargs="+", metavar="COLUMN", help="complex loop gain T")
    source.add_argument("--magnitude", nargs="+", metavar="COLUMN", help="|T|, with --phase")
    margin.add_argument("--phase", nargs="+", default=[], metavar="COLUMN", help="angle of T, radians unless --degrees")
    margin.add_argument("--degrees", action="store_true")
    margin.add_argument("--name", required=True, type=figure_name)
    margin.add_argument("--frequency-name", type=figure_name, help="name of the unity-gain frequency in MHz")
    margin.set_defaults(run=run_phase_margin)

    supply = commands.add_parser("power", help="average supply power in mW, summed over files")
    supply.add_argument("files", nargs="+", metavar="FILE")
    supply.add_argument("--current", nargs="+", required=True, metavar="SOURCE", help="i(SOURCE) of each file")
    supply.add_argument("--vdd", nargs="+", required=True, help="supply node or value in V of each file")
    supply.add_argument("--from", dest="start", nargs="+", type=number, required=True, metavar="T")
    supply.add_argument("--to", dest="stop", nargs="+", type=number, required=True, metavar="T")
    supply.add_argument("--name", required=True, type=figure_name)
    supply.set_defaults(run=run_power)

    spectrum = commands.add_parser("noise", help="held rms noise in mV through a T-second integrator")
    spectrum.add_argument("files", nargs="+", metavar="FILE", help="one or more .noise sweeps, joined into one grid")
    density = spectrum.add_mutually_exclusive_group(required=True)
    density.add_argument("--density", metavar="COLUMN", help="spectral density in V/sqrt(Hz) or A/sqrt(Hz), as ngspice writes it")
    density.add_argument("--psd", metavar="COLUMN", help="power spectral density in V^2/Hz or A^2/Hz")
    spectrum.add_argument("--window", type=number, required=True, metavar="T", help="integration time in s")
    spectrum.add_argument("--gain", type=number, required=True, help="gain from the integral to the held output")
    spectrum.add_argument("--low", type=number, metavar="F",
                          help="lower limit of the integral in Hz; the grid must start there")
    spectrum.add_argument("--name", required=True, type=figure_name)
    spectrum.set_defaults(run=run_noise)

    picture = commands.add_parser("plot", help="columns against time in ns, to a PNG")
    picture.add_argument("file")
    picture.add_argument("--out", required=True)
    picture.add_argument("--signals", required=True, help="comma-separated columns; a-b plots a difference")
    picture.add_argument("--from", dest="start", type=number, metavar="T")
    picture.add_argument("--to", dest="stop", type=number, metavar="T")
    picture.set_defaults(run=run_plot)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
