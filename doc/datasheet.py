#!/usr/bin/env python3
import argparse
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))       # measure and records sit at the project's root

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

from measure.waveform import MeasureError, read
from records import RecordError, runs, table, values
from records.run import CI_VALUES, FOLDER as RECORDS, corners, table_path

CONFIG = Path("signoff/legrms.toml")
LAYOUT = Path("doc/tl_core_layout.png")
DPI = 100
SIZE = (7.0, 4.4)
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:green", "ff_hot": "tab:red"}
TYPICAL = "tt"
CI_SINE = (                 # (row, condition, peak in uA, frequency in Hz) of the transistor sine rows
    ("range_rms_5u", "", 5, 1e6),
    ("range_rms", "ipk=10u", 10, 1e6),
    ("rms_1mhz", "", 20, 1e6),
    ("range_rms", "ipk=30u", 30, 1e6),
    ("rms_3mhz", "", 20, 3e6),
)


class DatasheetError(Exception):
    pass


def views_text(views):
    return " and ".join(sorted(set(views))) or "no view"


def corners_text(names):
    order = corners()
    names = sorted(set(names), key=lambda name: order.index(name) if name in order else len(order))
    return ", ".join(names) if names else "no corner"


def finish(figure, path, footer):
    figure.text(0.01, 0.01, footer, fontsize=6.5, color="dimgray", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"datasheet: {path} ({path.stat().st_size // 1024} kB)")


# TRANSISTOR RUNS

def run_file(bench, corner, name, point=None):
    """A file of a records run, None where the corner was not run; a damaged file raises."""
    one = runs.step(bench)
    if not one.out(corner).is_dir():
        return None, None
    try:
        return runs.data_file(one, corner, name, point), runs.view(one, corner)
    except RecordError as error:
        raise DatasheetError(str(error)) from None


def plot_sd_dc(out):
    figure, (transfer, error) = plt.subplots(1, 2, figsize=SIZE)
    shown, views = [], []
    for corner in corners():
        path, view = run_file("sd_dc", corner, "sd_dc.dat")
        if path is None:
            continue
        try:
            sweep = read(path, ["iin", "iout", "id"])
        except MeasureError as problem:
            raise DatasheetError(f"{path}: {problem}") from None
        iin, iout, divisor = sweep["iin"], sweep["iout"], sweep["id"]
        ideal = iin**2 / (4 * divisor)
        colour = COLOURS.get(corner)
        transfer.plot(1e6 * iin, 1e6 * iout, color=colour, label=corner)
        wide = np.abs(iin) >= 5e-6
        error.plot(1e6 * iin[wide & (iin < 0)], 100 * (iout / ideal - 1)[wide & (iin < 0)], color=colour, label=corner)
        error.plot(1e6 * iin[wide & (iin > 0)], 100 * (iout / ideal - 1)[wide & (iin > 0)], color=colour)
        shown.append(corner)
        views.append(view)
    if not shown:
        raise DatasheetError("no sd_dc run under build/records (make records)")
    iin = np.linspace(-30e-6, 30e-6, 121)
    transfer.plot(1e6 * iin, 1e6 * iin**2 / 40e-6, "--", color="gray", label="Iin²/(4 Id)")
    transfer.set(xlabel="Iin (uA)", ylabel="16·I(OUT) (uA)", title="Transfer, Id = 10 uA")
    for edge in (-30, -10, 10, 30):
        error.axvline(edge, color="lightgray", lw=0.8)
    error.axhline(5, color="gray", ls=":")
    error.axhline(-5, color="gray", ls=":")
    error.set(xlabel="Iin (uA)", ylabel="error against Iin²/(4 Id) (%)", title="Error, |Iin| from 5 uA")
    transfer.legend(fontsize=7)
    figure.suptitle(f"sqdiv DC transfer, {views_text(views)} tl_core, {corners_text(shown)}", fontsize=10)
    finish(figure, out / "datasheet_sd_dc.png",
           f"signoff sim {runs.RECORDS_CONFIG} sd_dc --corner C --samples 0 (make records), corners {corners_text(shown)}. "
           "The dotted lines are the 5% row, judged from 10 to 30 uA.")


def plot_wake(out):
    figure, axes = plt.subplots(figsize=SIZE)
    shown, views = [], []
    point = runs.NOMINAL_WAKE
    for corner in corners():
        path, view = run_file("wake", corner, "wave.dat", f"{corner}_ipk_{point}")
        if path is None:
            continue
        try:
            wave = read(path, ["time", "iout", "en"])
        except MeasureError as problem:
            raise DatasheetError(f"{path}: {problem}") from None
        axes.plot(1e6 * wave["time"], 1e6 * wave["iout"], color=COLOURS.get(corner), lw=0.8, label=corner)
        shown.append(corner)
        views.append(view)
    if not shown:
        raise DatasheetError("no wake run under build/records (make records)")
    nominal = 20 / math.sqrt(2) / 2
    axes.axhline(nominal, color="gray", ls="--", lw=0.8, label=f"Irms/2 = {nominal:.2f} uA")
    axes.axvline(5, color="lightgray", lw=0.8)
    axes.set(xlabel="time (us), EN rises at 5 us", ylabel="IOUT (uA)")
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title(f"Wake-up with the 1 MHz sine of 20 uA peak\n{views_text(views)} tl_core, {corners_text(shown)}", fontsize=10)
    finish(figure, out / "datasheet_wake.png",
           f"signoff sim {runs.RECORDS_CONFIG} wake --corner C --samples 0 --at ipk=10u,20u,30u (make records), the ipk=20u run.")


# MODEL SWEEPS WITH THE CI POINTS

def model_curve(record, corner, column):
    """(x, RMS error) of the passed points, the number failed, or None without a record."""
    path = table_path(record, corner)
    if not path.exists():
        return None
    try:
        _, rows = table.read(path)
    except RecordError as error:
        raise DatasheetError(str(error)) from None
    good = [row for row in rows if row["status"] == "ok"]
    x = np.array([table.number(row, column) for row in good], dtype=float)
    y = np.array([table.number(row, "rms_err_pct") for row in good], dtype=float)
    return x, y, len(rows) - len(good)


def plot_rms(out, entries, run, record, column, scale, xlabel, name, ci_filter, span):
    figure, axes = plt.subplots(figsize=SIZE)
    modelled, failed, measured, views = [], 0, [], []
    for corner in corners():
        colour = COLOURS.get(corner)
        curve = model_curve(record, corner, column)
        if curve is not None:
            x, y, lost = curve
            failed += lost
            if x.size:
                axes.plot(x / scale, y, "-", color=colour, lw=1, label=f"{corner} model")
                modelled.append(corner)
        points = [(ci_filter(peak, hertz), values.find(entries, row, corner, condition))
                  for row, condition, peak, hertz in CI_SINE]
        points = [(x, entry) for x, entry in points if x is not None and entry]
        if points:
            axes.plot([x for x, _ in points], [entry["value"] for _, entry in points], "o", color=colour,
                      ms=5, mfc="none", label=f"{corner} transistors")
            measured.append(corner)
            views += [entry["view"] for _, entry in points]
    if not modelled and not measured:
        raise DatasheetError(f"neither a model record nor a CI point for {record}")
    axes.axhline(5, color="gray", ls=":")
    axes.axhline(-5, color="gray", ls=":")
    axes.set(xlabel=xlabel, ylabel="RMS output error (%)")
    if column == "frequency_hz":
        axes.set_xscale("log")
        axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.set_xlim(*span)
    axes.legend(fontsize=7, ncol=2)
    model_words = f"model at {corners_text(modelled)}" if modelled else "no model points"
    axes.set_title(f"RMS error against {name}: {model_words}; {views_text(views)} transistors at "
                   f"{corners_text(measured)}", fontsize=9)
    footer = (f"Lines: records/{record}_C.csv from python3 -m records.run (make records), {failed} failed points left out. "
              f"Circles: the CI rows in {run}.")
    if not modelled:
        footer = f"Lines: no passed model point in records/{record}_C.csv. Circles: the CI rows in {run}."
    finish(figure, out / f"datasheet_{record}.png", footer)


# TABLE OF ROWS

def spec_rows():
    settings = tomllib.loads(CONFIG.read_text())
    included = []
    for path in [settings.get("include", [])] if isinstance(settings.get("include"), str) else settings.get("include", []):
        included += tomllib.loads(Path(path).read_text()).get("spec", [])
    return included + settings.get("spec", [])


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    text = (f"{low:g} to {high:g}" if low is not None and high is not None
            else f"at most {high:g}" if high is not None else f"at least {low:g}" if low is not None else "none")
    if row.get("statistic"):
        text += f" ({row['statistic']})"
    return text + " (stretch)" * bool(row.get("stretch"))


def number_text(value):
    return "" if value is None else f"{value:.4g}"


def write_table(out, entries, source, run):
    short = " ".join(run.split()[:2])
    lines = [f"*Generated by doc/datasheet.py from {source}, which `{run}` left; "
             f"corners {corners_text(entry['corner'] for entry in entries)}.*", "",
             "| Row | Conditions | Limit | Min | Typ | Max | Unit | View | Run |", "|---" * 9 + "|"]
    for row in spec_rows():
        found = [entry for entry in entries if entry["row"] == row["name"]]
        conditions = list(dict.fromkeys(entry["condition"] for entry in found)) or [""]
        for condition in conditions:
            group = [entry for entry in found if entry["condition"] == condition]
            about = row.get("about", row["name"]) + (f" ({condition})" if condition else "")
            numbers = [entry["value"] for entry in group]
            typical = next((entry["value"] for entry in group if entry["corner"] == TYPICAL), None)
            cells = [row["name"], about.replace("|", r"\|"), limit_text(row),
                     number_text(min(numbers)) if numbers else "", number_text(typical),
                     number_text(max(numbers)) if numbers else "", row.get("unit", ""),
                     views_text(entry["view"] for entry in group) if group else "",
                     f"{short} at {corners_text([entry['corner'] for entry in group])}" if group else "not in this run"]
            lines.append("| " + " | ".join(cells) + " |")
    path = out / "datasheet_table.md"
    path.write_text("\n".join(lines) + "\n")
    print(f"datasheet: {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py")
    parser.add_argument("--values", default=str(CI_VALUES), help="spec/values.csv of a signoff run")
    parser.add_argument("--run", help="the command that left it (default: the sign-off run)")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    run = arguments.run or ("signoff run signoff/legrms.toml" if Path(arguments.values) == CI_VALUES else None)
    if run is None:
        parser.error("--run must name the command that left --values")

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        entries = values.read(arguments.values)
        plot_sd_dc(out)
        plot_wake(out)
        plot_rms(out, entries, run, "rms_amplitude", "ipk_ua", 1, "sine peak at 1 MHz (uA)", "amplitude",
                 lambda peak, hertz: peak if hertz == 1e6 else None, (0, 42))
        plot_rms(out, entries, run, "rms_frequency", "frequency_hz", 1e6, "frequency of the 20 uA peak sine (MHz)",
                 "frequency", lambda peak, hertz: hertz / 1e6 if peak == 20 else None, (0.08, 6))
        write_table(out, entries, arguments.values, run)
    except (DatasheetError, RecordError) as error:
        sys.exit(f"datasheet: {error}")
    if not LAYOUT.exists():
        print(f"datasheet: {LAYOUT} is missing (make picture)")


if __name__ == "__main__":
    main()
