import math
import warnings

import numpy as np

from measure.figures import BAND, settling
from measure.waveform import MeasureError

from . import RecordError, crest

NOMINAL_PEAK = 20e-6
NOMINAL_FREQUENCY = 1e6
UNIPOLAR_HIGH = 15e-6
DUTIES = (0.5, 0.7, 0.9)
PRESET_OUTPUT = NOMINAL_PEAK / math.sqrt(2) / 2     # the wake block presets FILT to this output
AMPLITUDES = (2e-6, 3e-6, 5e-6, 7e-6, 10e-6, 15e-6, 20e-6, 25e-6, 30e-6, 35e-6, 40e-6)
FREQUENCIES = (20e3, 50e3, 100e3, 200e3, 300e3, 500e3, 1e6, 2e6, 3e6, 5e6)
BAND = "100k"               # BAND high; the records' other sweeps are in the 1 MHz band
# The loop slows as the output falls, so the smallest sines need far longer than the 50 us of the
# wake bench.
WAKE_STOP = 400e-6

# Transistor points that CI has: (bench, peak, frequency, row, condition in values.csv, run folder suffix)
CI_POINTS = (
    ("wake", 10e-6, 1e6, "range_rms", "ipk=10u", "ipk_10u"),
    ("wake", 20e-6, 1e6, "rms_1mhz", "", "ipk_20u"),
    ("wake", 30e-6, 1e6, "range_rms", "ipk=30u", "ipk_30u"),
    ("wake5", 5e-6, 1e6, "range_rms_5u", "", None),
    ("wake3m", 20e-6, 3e6, "rms_3mhz", "", None),
)


def sine(peak):
    def current_at(phase):
        return peak * np.sin(2 * np.pi * np.asarray(phase))

    return current_at


def _failed(error):
    text = str(error).strip() or type(error).__name__
    return f"failed: {type(error).__name__}: {text}" if not isinstance(error, RecordError) else f"failed: {text}"


def _mean_output(model, parameters, waveform, frequency):
    output = model.loop.mean_output(parameters, waveform, frequency)
    output = float(output)
    if not math.isfinite(output):
        raise RecordError(f"the model gave a mean output of {output}")
    return output


def _noted(point):
    """Run one point, keeping the warnings that the model gave, such as a current out of its fitted range."""
    with warnings.catch_warnings(record=True) as caught:
        warnings.simplefilter("always")
        row = point()
    notes = list(dict.fromkeys(str(warning.message) for warning in caught))
    if notes:
        row["note"] = "; ".join(notes)
    return row


def error_point(model, parameters, waveform, frequency, rms):
    """Model output and RMS error of one periodic input, or the reason it failed."""
    def point():
        try:
            output = _mean_output(model, parameters, waveform, frequency)
        except (model.ModelError, RecordError, ArithmeticError, ValueError) as error:
            return {"status": _failed(error)}
        true = rms / 2
        return {"iout_ua": 1e6 * output, "rms_err_pct": 100 * (output - true) / true, "status": "ok"}

    return _noted(point)


def wake_point(model, parameters, waveform, frequency):
    """Time from the preset output until the model stays within BAND of its final value."""
    def point():
        try:
            final = _mean_output(model, parameters, waveform, frequency)
            time, output = model.loop.wake(parameters, waveform, frequency, PRESET_OUTPUT, WAKE_STOP)
            time, output = np.asarray(time, float), np.asarray(output, float)
            if time.ndim != 1 or time.shape != output.shape or time.size < 2:
                raise RecordError("the model's wake trace has no matching time and output vectors")
            if not np.all(np.isfinite(output)):
                raise RecordError("the model's wake trace is not finite")
            if time[-1] < WAKE_STOP * (1 - 1e-6):
                raise RecordError(f"the model's wake trace ends at {1e6 * time[-1]:.4g} us, before {1e6 * WAKE_STOP:.4g} us")
            settle = settling(time, output, final, time[0])
        except (model.ModelError, RecordError, MeasureError, ArithmeticError, ValueError) as error:
            return {"status": _failed(error)}
        return {"iout_ua": 1e6 * final, "settle_us": 1e6 * settle, "status": "ok"}

    return _noted(point)


class Unavailable:
    """Stands in for a model that cannot run, so that every point is still recorded, as failed."""

    ModelError = RecordError

    def __init__(self, reason):
        self.reason = reason
        self.loop = self

    def mean_output(self, *arguments):
        raise RecordError(self.reason)

    wake = mean_output


# SWEEPS

def amplitude(model, parameters):
    rows = []
    for peak in AMPLITUDES:
        row = {"ipk_ua": 1e6 * peak, "frequency_hz": NOMINAL_FREQUENCY, "irms_ua": 1e6 * peak / math.sqrt(2)}
        row.update(error_point(model, parameters, sine(peak), NOMINAL_FREQUENCY, peak / math.sqrt(2)))
        rows.append(row)
    return rows


def frequency(model, parameters):
    rows = []
    for hertz in FREQUENCIES:
        row = {"ipk_ua": 1e6 * NOMINAL_PEAK, "frequency_hz": hertz, "irms_ua": 1e6 * NOMINAL_PEAK / math.sqrt(2)}
        row.update(error_point(model, parameters, sine(NOMINAL_PEAK), hertz, NOMINAL_PEAK / math.sqrt(2)))
        rows.append(row)
    return rows


def band_frequency(model, parameters, band=BAND):
    """The frequency sweep with the lpf tables of the band, every point failed if the fit has none."""
    if isinstance(model, Unavailable):
        return frequency(model, parameters)
    try:
        banded = parameters.in_band(band)
    except (model.ModelError, AttributeError) as error:
        reason = _failed(RecordError(f"no {band} band in the model parameters ({error})"))
        return [{"ipk_ua": 1e6 * NOMINAL_PEAK, "frequency_hz": hertz, "irms_ua": 1e6 * NOMINAL_PEAK / math.sqrt(2),
                 "status": reason} for hertz in FREQUENCIES]
    return frequency(model, banded)


def crest_shapes(folder=crest.FOLDER):
    """(name, edged waveform or the RecordError that it gave) for every file of the folder."""
    shapes = []
    for path in crest.files(folder):
        try:
            shapes.append((path.stem, crest.read(path).edged(crest.EDGE * NOMINAL_FREQUENCY)))
        except RecordError as error:
            shapes.append((path.stem, error))
    return shapes


def crest_factor(model, parameters, folder=crest.FOLDER):
    """Every waveform of the folder, its jumps given crest.EDGE, at the RMS of the nominal sine.

    The edged waveform is scaled to that RMS, so its peak and crest factor are those of the edged
    shape. An unreadable file is a failed row.
    """
    rms = NOMINAL_PEAK / math.sqrt(2)
    good, bad = [], []
    for name, shape in crest_shapes(folder):
        if isinstance(shape, RecordError):
            bad.append({"waveform": name, "status": _failed(shape)})
            continue
        row = {"waveform": shape.name, "crest": shape.crest, "ipk_ua": 1e6 * rms * shape.crest,
               "frequency_hz": NOMINAL_FREQUENCY, "irms_ua": 1e6 * rms}
        row.update(error_point(model, parameters, shape.waveform(rms), NOMINAL_FREQUENCY, rms))
        good.append(row)
    return sorted(good, key=lambda row: row["crest"]) + bad


def unipolar_shape(duty):
    return crest.unipolar(duty).edged(crest.EDGE * NOMINAL_FREQUENCY)


def unipolar(model, parameters):
    """The unipolar square of UNIPOLAR_HIGH, with edges, against its own RMS."""
    rows = []
    for duty in DUTIES:
        shape = unipolar_shape(duty)
        rms = UNIPOLAR_HIGH * shape.rms
        row = {"duty_pct": 100 * duty, "ipk_ua": 1e6 * UNIPOLAR_HIGH, "frequency_hz": NOMINAL_FREQUENCY,
               "irms_ua": 1e6 * rms}
        row.update(error_point(model, parameters, shape.waveform(rms), NOMINAL_FREQUENCY, rms))
        rows.append(row)
    return rows


def wake(model, parameters):
    rows = []
    for peak in AMPLITUDES:
        row = {"ipk_ua": 1e6 * peak, "frequency_hz": NOMINAL_FREQUENCY, "start_ua": 1e6 * PRESET_OUTPUT,
               "band_pct": 100 * BAND}
        row.update(wake_point(model, parameters, sine(peak), NOMINAL_FREQUENCY))
        rows.append(row)
    return rows


def _compared(row, modelled, reasons, measured):
    """The row with the model's note, and either the reasons it failed or the difference model minus transistor."""
    if "note" in modelled:
        row["note"] = modelled["note"]
    if reasons:
        row["status"] = "failed: " + "; ".join(reasons)
    else:
        row["difference_pct"] = row["model_pct"] - measured
        row["status"] = "ok"
    return row


def check(model, parameters, transistor):
    """Model against the transistor points of CI; transistor(point) gives (rms_err_pct, view, source) or raises RecordError."""
    rows = []
    for point in CI_POINTS:
        bench, peak, hertz = point[:3]
        row = {"bench": bench, "ipk_ua": 1e6 * peak, "frequency_hz": hertz}
        modelled = error_point(model, parameters, sine(peak), hertz, peak / math.sqrt(2))
        try:
            measured, view, source = transistor(point)
        except RecordError as error:
            measured, view, source = None, "", ""
            reason = f"no transistor figure: {error}"
        else:
            reason = None
        row["model_pct"] = modelled.get("rms_err_pct")
        row["transistor_pct"] = measured
        row["difference_pct"] = None
        row["view"] = f"model against {view}" if view else "model"
        row["source"] = source
        reasons = [text[len("failed: "):] for text in (modelled["status"],) if text != "ok"] + [reason] * bool(reason)
        rows.append(_compared(row, modelled, reasons, measured))
    return rows


def side_by_side(model_rows, transistor):
    """Model rows of the crest set or the unipolar square beside the transistor figure of each.

    transistor(row) gives (rms_err_pct, irms_ua, view, source) or raises RecordError.
    """
    rows = []
    for modelled in model_rows:
        row = {name: modelled.get(name) for name in ("waveform", "duty_pct", "crest", "ipk_ua", "irms_ua")}
        row["model_pct"] = modelled.get("rms_err_pct")
        row["model_view"] = "model"
        reasons = [modelled["status"][len("failed: "):]] if modelled["status"] != "ok" else []
        measured = None
        try:
            measured, irms, view, source = transistor(modelled)
        except RecordError as error:
            reasons.append(f"no transistor figure: {error}")
        else:
            row.update(transistor_pct=measured, transistor_irms_ua=irms, transistor_view=view, source=source)
        row["view"] = f"model against {row['transistor_view']}" if row.get("transistor_view") else "model"
        rows.append(_compared(row, modelled, reasons, measured))
    return rows
