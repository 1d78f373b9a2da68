# -----------------------------------------------------------------------------
# __main__.py  Command line for bench records
# -----------------------------------------------------------------------------
"""Command line: python3 -m measure COMMAND FILE... [options]

    codes  FILE         prints one line a sample: sample N code C
    sndr   FILE...      prints sndr_db = X
    steps  FILE         prints wake_error_lsb = X and step_error_lsb = Y
    stress RAW NETLIST... --instances xs1,xs2
                        prints stress_v = X, the largest MOS terminal stress

Common options (times take SPICE suffixes, 52.5n):
    --first-clock T     rising CLK edge of clock 1 (required)
    --period T          clock period, default 50n
    --count N           samples read from each file (required)
    --vdd V|NODE        logic threshold supply, a number or a node, default 1.2
    --fall-delay T      CLK fall after its rise, default half a period
    --read-delay T      decision read after its latch edge, default 0.4 period
    --names a,b,...     vector names of a file written without wr_vecnames

sndr takes --cycles K (tone periods in the joined record) and --discard M
(samples dropped at the start of each file). The files are joined in the
order given. steps takes --levels 4,6,... (samples judged against the ideal
code, default 4 to count) and reads vinp, vinn, vrp and vrn. Any error
prints a message on stderr, prints no figure and exits with status 1.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from .codes import ideal_code
from .errors import step_error, wake_error
from .record import read_codes, read_inputs
from .spectrum import sndr_db
from .stress import mos_devices, read_raw, worst_stress
from .waveform import read_wrdata

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    lowered = text.strip().lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[: -len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text}") from None


def supply(text):
    try:
        return spice_number(text)
    except argparse.ArgumentTypeError:
        return text


def sample_list(text):
    try:
        values = [int(field) for field in text.split(",") if field.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of sample numbers: {text}") from None
    if not values or min(values) < 1:
        raise argparse.ArgumentTypeError("sample numbers start at 1")
    return values


def parser():
    top = argparse.ArgumentParser(prog="python3 -m measure")
    commands = top.add_subparsers(dest="command", required=True)
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--first-clock", type=spice_number, required=True)
    common.add_argument("--period", type=spice_number, default=50e-9)
    common.add_argument("--count", type=int, required=True)
    common.add_argument("--vdd", type=supply, default=1.2)
    common.add_argument("--fall-delay", type=spice_number)
    common.add_argument("--read-delay", type=spice_number)
    common.add_argument("--names", type=lambda text: text.split(","))

    codes = commands.add_parser("codes", parents=[common])
    codes.add_argument("files", nargs=1)
    sndr = commands.add_parser("sndr", parents=[common])
    sndr.add_argument("files", nargs="+")
    sndr.add_argument("--cycles", type=int, required=True)
    sndr.add_argument("--discard", type=int, default=0)
    steps = commands.add_parser("steps", parents=[common])
    steps.add_argument("files", nargs=1)
    steps.add_argument("--levels", type=sample_list)
    stress = commands.add_parser("stress")
    stress.add_argument("raw")
    stress.add_argument("netlists", nargs="+")
    stress.add_argument("--instances", type=lambda text: text.split(","), required=True)
    return top


def codes_of(path, options):
    wave = read_wrdata(path, options.names)
    codes = read_codes(wave, options.count, options.first_clock, options.period,
                       options.vdd, fall_delay=options.fall_delay,
                       read_delay=options.read_delay)
    return wave, codes


def run(options):
    if options.command == "codes":
        _, codes = codes_of(options.files[0], options)
        for number, code in enumerate(codes, start=1):
            print(f"sample {number} code {code}")

    elif options.command == "stress":
        texts = []
        for path in options.netlists:
            if not Path(path).is_file():
                raise ValueError(f"{path}: no such netlist")
            texts.append(Path(path).read_text())
        devices = mos_devices(texts, options.instances)
        stress, device, pair = worst_stress(devices, read_raw(options.raw))
        print(f"stress: {len(devices)} devices, worst {device} {pair}")
        print(f"stress_v = {stress:.4f}")

    elif options.command == "sndr":
        if not 0 <= options.discard < options.count:
            raise ValueError("discard must leave at least one sample of each file")
        record = np.concatenate([codes_of(path, options)[1][options.discard:]
                                 for path in options.files])
        print(f"sndr_db = {sndr_db(record, options.cycles):.3f}")

    else:
        wave, codes = codes_of(options.files[0], options)
        levels = options.levels or list(range(4, options.count + 1))
        if max(levels) > options.count:
            raise ValueError("a level sample lies beyond --count")
        vin, vrp, vrn = read_inputs(wave, options.count, options.first_clock,
                                    options.period, options.fall_delay)
        ideal = ideal_code(vin, vrp, vrn)
        index = np.array(levels) - 1
        worst, _ = step_error(codes[index], ideal[index])
        print(f"wake_error_lsb = {wake_error(codes)}")
        print(f"step_error_lsb = {worst}")


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        run(options)
    except ValueError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
