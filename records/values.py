import csv
import math
from pathlib import Path

from . import RecordError

COLUMNS = ["row", "where", "value", "unit", "netlist"]
VIEWS = {"schematic": "schematic", "configured": "extracted", "layout": "extracted"}


def read(path):
    """The rows of a spec/values.csv that signoff run or signoff sim left."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror or error})") from None
    # signoff marks a figure schematic when any block is, and only tl_core is drawn, so the
    # extraction that the run left beside its values tells whether the core was extracted.
    core = (path.parent.parent / "cells" / "tl_core" / "flat.spice").is_file()
    reader = csv.reader(lines)
    if next(reader, None) != COLUMNS:
        raise RecordError(f"{path}: the first line is not {','.join(COLUMNS)}")
    entries = []
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(COLUMNS):
            raise RecordError(f"{path}: line {number} has {len(fields)} fields for {len(COLUMNS)} (truncated?)")
        entry = dict(zip(COLUMNS, fields))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise RecordError(f"{path}: line {number} has no number for the value") from None
        if not math.isfinite(entry["value"]):
            raise RecordError(f"{path}: line {number} has a value that is not finite")
        entry["corner"], _, entry["condition"] = entry["where"].partition(" ")
        entry["corner"] = entry["corner"].rstrip(",")
        entry["condition"] = entry["condition"].strip()
        entry["view"] = "extracted" if core else VIEWS.get(entry["netlist"], entry["netlist"])
        entries.append(entry)
    return entries


def find(entries, row, corner, condition=""):
    for entry in entries:
        if entry["row"] == row and entry["corner"] == corner and entry["condition"] == condition:
            return entry
    return None
