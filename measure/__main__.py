import argparse
import math
import os
import sys
from pathlib import Path

from .figures import converter, squarer
from .waveform import MeasureError, read


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        sys.exit(f"measure: {message}")


def _path(given, default):
    if given:
        return Path(given)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError(f"SIGNOFF_DIR is not set and no --file was given (looking for {default})")
    return Path(folder) / default


def main(argv=None):
    parser = _Parser(prog="python3 -m measure")
    commands = parser.add_subparsers(dest="command", required=True)

    wake = commands.add_parser("converter")
    wake.add_argument("--stop", type=float, required=True, help="stop time of the deck's tran (s)")
    wake.add_argument("--file")
    wake.add_argument("--reference", choices=("en", "en_last", "vdd", "signal"), default="en")
    wake.add_argument("--window", type=float, default=10e-6, help="final window (s)")
    wake.add_argument("--band", action="store_true", help="the wave has a band column: print switch_pct")

    dc = commands.add_parser("sd_dc")
    dc.add_argument("--file")

    arguments = parser.parse_args(argv)
    path = None
    try:
        if arguments.command == "converter":
            path = _path(arguments.file, "wave.dat")
            names = ["time", "iout", "isig", "vdd", "idd"] + ["en"] * arguments.reference.startswith("en")
            names += ["band"] * arguments.band
            figures = converter(read(path, names), arguments.stop, arguments.window, arguments.reference)
        else:
            path = _path(arguments.file, "sd_dc.dat")
            figures = squarer(read(path, ["iin", "iout", "id"]))
        unsettled = figures.pop("unsettled", None)
        for name, value in figures.items():
            if value is not None and not math.isfinite(value):
                raise MeasureError(f"{name} is not a finite number")
    except MeasureError as error:
        sys.exit(f"measure: {path}: {error}" if path else f"measure: {error}")

    # A row that needs the settling time then fails for want of it, while the others are judged.
    if unsettled:
        print(f"measure: {path}: no settle_us, {unsettled}", file=sys.stderr)
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
