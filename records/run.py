import argparse
import shlex
import sys
import tomllib
from pathlib import Path

from . import RecordError, runs, sweeps, values
from .table import write

FOLDER = Path("records")
PARTS = ("runs", "model", "check", "crest")
CI_VALUES = Path("build/signoff/legrms/spec/values.csv")

MODEL_VIEW = "model, fitted to the model bench at the same corner"
SWEEP_TABLES = (
    ("rms_amplitude", "RMS output error against the amplitude of a 1 MHz sine", sweeps.amplitude,
     ["ipk_ua", "frequency_hz", "irms_ua", "iout_ua", "rms_err_pct", "note"]),
    ("rms_frequency", "RMS output error against the frequency of a 20 uA peak sine, 1 MHz band", sweeps.frequency,
     ["ipk_ua", "frequency_hz", "irms_ua", "iout_ua", "rms_err_pct", "note"]),
    ("rms_band_frequency", "RMS output error against the frequency of a 20 uA peak sine, 100 kHz band",
     sweeps.band_frequency, ["ipk_ua", "frequency_hz", "irms_ua", "iout_ua", "rms_err_pct", "note"]),
    ("wake_amplitude", "Wake-up time from the preset output into the 2% band, against the amplitude of a 1 MHz sine",
     sweeps.wake, ["ipk_ua", "frequency_hz", "start_ua", "band_pct", "iout_ua", "settle_us", "note"]),
)

CREST_TABLES = (
    ("rms_crest", "RMS output error against crest factor, at the RMS of the 20 uA peak sine, 1 MHz, 20 ns edges",
     sweeps.crest_factor, ["waveform", "crest", "ipk_ua", "frequency_hz", "irms_ua", "iout_ua", "rms_err_pct", "note"]),
    ("rms_unipolar", "RMS output error against the duty of a unipolar 15 uA square wave, 1 MHz, 20 ns edges",
     sweeps.unipolar, ["duty_pct", "ipk_ua", "frequency_hz", "irms_ua", "iout_ua", "rms_err_pct", "note"]),
)


def corners():
    settings = tomllib.loads(Path(runs.RECORDS_CONFIG).read_text())
    return [corner["name"] for corner in settings["corner"]]


def table_path(record, corner):
    return FOLDER / f"{record}_{corner}.csv"


# TRANSISTOR RUNS

def simulate(corners, steps):
    jobs = [(one, corner) for corner in corners for one in steps]
    runs.simulate_all(jobs)


def transistor_runs(corner, command):
    rows = []
    for one in runs.STEPS:
        minutes = runs.logged_minutes(one, corner)
        try:
            view = "model" if one.bench == "model" else runs.view(one, corner)
        except RecordError:
            view = ""
        for label, point in one.points(corner):
            where = label.partition(" ")[2]
            try:
                figures = runs.printed(one, corner, label, point)
            except RecordError as error:
                rows.append({"bench": one.bench, "point": where, "minutes": minutes, "view": view,
                             "status": f"failed: {error}"})
                continue
            for name, value in figures.items():
                rows.append({"bench": one.bench, "point": where, "figure": name, "value": value,
                             "minutes": minutes, "view": view, "status": "ok"})
    write(table_path("runs", corner), "figures printed by the signoff runs of the records", corner, command,
          "extracted is the drawn tl_core with the other blocks as schematics; model is the model bench",
          ["bench", "point", "figure", "value", "minutes"], rows)


# MODEL

def load_model(corner):
    """The model package and this corner's fitted parameters, or a stand-in that fails every point with the reason."""
    try:
        import model
        if not hasattr(model, "loop"):
            import model.loop
    except Exception as error:
        return sweeps.Unavailable(f"the model cannot be imported ({type(error).__name__}: {error})"), None
    try:
        path = runs.data_file(runs.step("model"), corner, "parameters.json")
        return model, model.Parameters.load(path)
    except Exception as error:
        return sweeps.Unavailable(f"no model parameters at {corner} ({error})"), None


def model_sweeps(corner, command, model, parameters, tables=SWEEP_TABLES, records=None):
    for record, title, sweep, columns in tables:
        if records is not None and record not in records:
            continue
        rows = sweep(model, parameters)
        for row in rows:
            row["view"] = "model"
        path = write(table_path(record, corner), title, corner, command, MODEL_VIEW, columns, rows)
        failed = sum(row["status"] != "ok" for row in rows)
        print(f"records: {corner}: {path}, {len(rows)} points, {failed} failed", flush=True)


def transistor_lookup(corner, values_path):
    """Transistor RMS error of one CI point, from the records' run folders or else from values.csv."""
    try:
        entries, reason = values.read(values_path), None
    except RecordError as error:
        entries, reason = None, str(error)

    def lookup(point):
        bench, _peak, _frequency, row, condition, suffix = point
        reasons = []
        if suffix:
            one = runs.step(bench)
            try:
                post = runs.data_file(one, corner, "post.log", f"{corner}_{suffix}")
                figures = runs.figures_of(post)
                if "rms_err_pct" not in figures:
                    raise RecordError(f"{post} has no rms_err_pct")
                return figures["rms_err_pct"], runs.view(one, corner), str(one.out(corner))
            except RecordError as error:
                reasons.append(str(error))
        if entries is None:
            reasons.append(reason)
        else:
            entry = values.find(entries, row, corner, condition)
            if entry:
                return entry["value"], entry["view"], f"{values_path} row {row}"
            reasons.append(f"{values_path} has no row {row} at {' '.join([corner, condition]).strip()}")
        raise RecordError("; ".join(reasons))

    return lookup


def model_check(corner, command, model, parameters, values_path):
    rows = sweeps.check(model, parameters, transistor_lookup(corner, values_path))
    path = write(table_path("model_check", corner), "model against the transistor points of CI, RMS output error",
                 corner, command, "the view column names both sides; difference is model minus transistor, in points of %",
                 ["bench", "ipk_ua", "frequency_hz", "model_pct", "transistor_pct", "difference_pct", "source", "note"], rows)
    failed = sum(row["status"] != "ok" for row in rows)
    print(f"records: {corner}: {path}, {len(rows)} points, {failed} failed", flush=True)


def crest_lookup(corner):
    """Transistor RMS error of a crest-set or unipolar row, from the records' run folders."""
    def lookup(row):
        if row.get("waveform"):
            one, point = runs.step(f"crest_{row['waveform']}"), corner
        else:
            one = runs.step("unipolar")
            point = f"{corner}_duty_{row['duty_pct'] / 100:g}"
        figures = runs.figures_of(runs.data_file(one, corner, "post.log", point))
        if "rms_err_pct" not in figures:
            raise RecordError(f"{one.folder(corner, point)}/post.log has no rms_err_pct")
        return figures["rms_err_pct"], figures.get("irms_ua"), runs.view(one, corner), str(one.folder(corner, point))

    return lookup


def crest_check(corner, command, model, parameters):
    rows = sweeps.side_by_side(sweeps.crest_factor(model, parameters) + sweeps.unipolar(model, parameters),
                               crest_lookup(corner))
    path = write(table_path("crest_check", corner),
                 "model against transistors, RMS output error for the crest set and the unipolar square, 1 MHz, 20 ns edges",
                 corner, command,
                 "transistor_view extracted is the drawn tl_core with the other blocks as schematics; "
                 "model_view model is the model bench's fit at the same corner; difference is model minus transistor, in points of %",
                 ["waveform", "duty_pct", "crest", "ipk_ua", "irms_ua", "transistor_irms_ua", "transistor_pct", "model_pct",
                  "difference_pct", "transistor_view", "model_view", "source", "note"], rows)
    failed = sum(row["status"] != "ok" for row in rows)
    print(f"records: {corner}: {path}, {len(rows)} points, {failed} failed", flush=True)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m records.run")
    parser.add_argument("--corner", help="corners, with commas between them (default: every corner)")
    parser.add_argument("--only", default=",".join(PARTS), help=f"parts, with commas between them: {', '.join(PARTS)}")
    parser.add_argument("--values", default=str(CI_VALUES), help="spec/values.csv of a signoff run, for the CI points")
    parser.add_argument("--bench", help="records steps to simulate, with commas between them (default: every step)")
    parser.add_argument("--record", help="model sweep records to write, with commas between them (default: every one)")
    arguments = parser.parse_args(argv)

    known = corners()
    chosen = arguments.corner.split(",") if arguments.corner else known
    parts = arguments.only.split(",")
    benches = arguments.bench.split(",") if arguments.bench else [one.bench for one in runs.STEPS]
    unknown = [name for name in chosen if name not in known] + [name for name in parts if name not in PARTS]
    unknown += [name for name in benches if name not in [one.bench for one in runs.STEPS]]
    records = arguments.record.split(",") if arguments.record else None
    unknown += [name for name in records or [] if name not in [table[0] for table in SWEEP_TABLES]]
    if unknown:
        parser.error(f"unknown corner, part, bench or record: {', '.join(unknown)}")
    command = " ".join(["python3 -m records.run", *map(shlex.quote, argv)])

    if "runs" in parts:
        simulate(chosen, [runs.step(name) for name in benches])
    for corner in chosen:
        if "runs" in parts:
            transistor_runs(corner, command)
        if {"model", "check", "crest"} & set(parts):
            model, parameters = load_model(corner)
            if isinstance(model, sweeps.Unavailable):
                print(f"records: {corner}: {model.reason}", flush=True)
            if "model" in parts:
                model_sweeps(corner, command, model, parameters, records=records)
            if "check" in parts:
                model_check(corner, command, model, parameters, Path(arguments.values))
            if "crest" in parts:
                model_sweeps(corner, command, model, parameters, CREST_TABLES)
                crest_check(corner, command, model, parameters)


if __name__ == "__main__":
    main()
