import argparse
import sys
from pathlib import Path

from . import RecordError, crest

FOLDER = Path("benches/crest")
COMMAND = "python3 -m records.decks"
FREQUENCY = 1e6
POINTS_A_LINE = 4


def deck(source):
    """The wake-up deck of one crest waveform, its jumps given crest.EDGE at FREQUENCY."""
    shape = crest.read(source).edged(crest.EDGE * FREQUENCY)
    pairs = [f"{{{phase:.8g}/fsig}} {{{current + 0.0:.8g}*ipk}}" for phase, current in zip(shape.phase, shape.current)]
    lines = [
        f"* legrms wake-up with the {shape.name} wave of the crest set, "
        f"written by {COMMAND} from {Path(source).as_posix()}",
        f".param fsig={FREQUENCY / 1e6:g}meg irms={{20u/sqrt(2)}} iref=10u tstop=50u",
        f".param ipk={{{shape.crest:.8g}*irms}}",
        "",
        "* SIGNAL",
        "* A current source takes no repeat in ngspice, so a repeating PWL voltage drives a transconductance.",
        "VWAVE WAVE 0 PWL(",
    ]
    for first in range(0, len(pairs), POINTS_A_LINE):
        lines.append("+ " + " ".join(pairs[first:first + POINTS_A_LINE]))
    lines += [
        "+ ) r=0",
        "GSIG INN SIGM WAVE 0 1",
        "",
        ".include benches/harness.inc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def decks(folder=crest.FOLDER):
    return {FOLDER / f"{path.stem}.sp": deck(path) for path in crest.files(folder)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--check", action="store_true", help="compare the committed decks instead of writing them")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        written = decks()
    except RecordError as error:
        sys.exit(f"records.decks: {error}")
    stale = [path for path, text in written.items() if not path.is_file() or path.read_text() != text]
    if arguments.check:
        if stale:
            sys.exit(f"records.decks: out of date: {', '.join(map(str, stale))}")
        return
    FOLDER.mkdir(parents=True, exist_ok=True)
    for path in stale:
        path.write_text(written[path])
        print(f"records.decks: wrote {path}")


if __name__ == "__main__":
    main()
