"""Command-line options of the measurement scripts."""

import argparse
import math

from . import NUMBER, MeasurementError


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasurementError(message)


def hertz(text, count=None):
    fields = text.split(",")
    if not all(NUMBER.fullmatch(field.strip()) for field in fields):
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of frequencies in Hz, with commas between them")
    values = tuple(float(field) for field in fields)
    if count is not None and len(values) != count:
        raise argparse.ArgumentTypeError(f"expected {count} comma-separated values in '{text}', found {len(values)}")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise argparse.ArgumentTypeError(f"'{text}' holds a frequency that is not a positive number")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise argparse.ArgumentTypeError(f"'{text}' must rise from left to right")
    return values


def finite(text):
    if not NUMBER.fullmatch(text.strip()):
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is out of range")
    return value


def edges(text):
    return hertz(text, 2)


def one(text):
    return hertz(text, 1)[0]


def add_band(parser):
    parser.add_argument("--band", type=edges, required=True, metavar="LOW,HIGH", help="band group edges (Hz)")


def add_wide(parser):
    parser.add_argument("--wide", type=edges, required=True, metavar="LOW,HIGH", help="stability sweep (Hz)")


def add_centres(parser):
    parser.add_argument("--centres", type=hertz, required=True, metavar="F1,F2,...", help="band centres (Hz)")


def add_tone(parser):
    parser.add_argument("--tone", type=one, required=True, metavar="HZ", help="single-tone frequency (Hz)")


def parse(program, argv, *adders):
    parser = Parser(prog=program)
    for add in adders:
        add(parser)
    return parser.parse_args(argv)


def check_inside(option, values, band):
    low, high = band
    outside = [value for value in values if not low <= value <= high]
    if outside:
        listed = ", ".join(f"{value / 1e9:g}" for value in outside)
        raise MeasurementError(f"{option} gives {listed} GHz, outside the band from {low / 1e9:g} to {high / 1e9:g} GHz")


def device_names(text):
    from .devices import check_isolated

    names = tuple(field.strip() for field in text.split(","))
    if not all(names):
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of device names, with commas between them")
    try:
        return check_isolated(names)
    except MeasurementError as error:
        raise argparse.ArgumentTypeError(str(error)) from error


def add_isolated(parser):
    parser.add_argument(
        "--isolated", type=device_names, default=(), metavar="M3,...",
        help="devices whose body sits in an isolated p-well tied to their own source",
    )
