import numpy as np

from .waveform import MeasureError

BAND = 0.02                 # settling band, relative to the final value
RMS_LIMIT_PCT = 5           # a part whose RMS error is inside this counts towards the yield
SIGNAL_ONSET = 0.01         # share of the peak at which a late signal counts as started
STOP_TOLERANCE = 1e-6       # relative
MEAN_WINDOW = 1e-6          # the output's excursions are read as means over one period of the 1 MHz sine
MEAN_STEP = 10e-9           # start times of those means
SQUARER_RANGE = (10e-6, 30e-6)
SQUARER_POINTS = (10e-6, 15e-6, 30e-6)


# WAVEFORM HELPERS

def average(time, values):
    """Time-weighted mean by the trapezoidal rule, because the simulator's steps are not uniform."""
    span = time[-1] - time[0]
    if span <= 0:
        raise MeasureError("the averaging window has no length")
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / (2 * span))


def rms(time, values):
    return float(np.sqrt(average(time, values**2)))


def tail(time, values, start):
    """The samples after start, led by a point interpolated at start."""
    after = time > start
    return (np.concatenate(([start], time[after])),
            np.concatenate(([np.interp(start, time, values)], values[after])))


def integral(time, values, at):
    """Trapezoidal integral of the waveform from its first sample to each time in at, exact between samples."""
    cumulative = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) * np.diff(time) / 2)))
    at = np.asarray(at, float)
    i = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    step = time[i + 1] - time[i]
    into = at - time[i]
    slope = np.divide(values[i + 1] - values[i], step, out=np.zeros_like(step), where=step > 0)
    return cumulative[i] + values[i] * into + slope * into**2 / 2


def window_means(time, values, start, window=MEAN_WINDOW):
    """Means over window of the waveform, for windows that start every MEAN_STEP from start on."""
    if time[-1] - start < window:
        raise MeasureError(f"less than {1e6 * window:g} us of waveform after {1e6 * start:.4g} us")
    starts = np.arange(start, time[-1] - window + MEAN_STEP / 2, MEAN_STEP)
    return starts, (integral(time, values, starts + window) - integral(time, values, starts)) / window


def crossings(time, values, level, rises_only=False):
    """Times at which the waveform passes through level, either way or rising only."""
    above = values >= level
    passes = np.flatnonzero((~above[:-1] & above[1:]) if rises_only else (above[:-1] != above[1:]))
    return [float(time[i] + (level - values[i]) / (values[i + 1] - values[i]) * (time[i + 1] - time[i])) for i in passes]


def rising(time, values, level, last=False):
    """First time the waveform rises through level, or None; the last time if last is set."""
    rises = crossings(time, values, level, rises_only=True)
    if not rises:
        return None
    return rises[-1] if last else rises[0]


def settling(time, values, final, start):
    """Time from start to the last exit from final * (1 +- BAND), 0 if the waveform stays inside."""
    time, values = tail(time, values, start)
    low, high = final * (1 - BAND), final * (1 + BAND)
    outside = np.flatnonzero((values < low) | (values > high))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(values) - 1:
        raise MeasureError(f"iout is still outside {final:.4g} A +-{100 * BAND:g}% at the end of the run")
    edge = high if values[last] > high else low
    exit_time = time[last] + (edge - values[last]) / (values[last + 1] - values[last]) * (time[last + 1] - time[last])
    return float(exit_time - start)


# CONVERTER

def converter(wave, stop, window=10e-6, reference="en"):
    """RMS error, ripple, supply current, overshoot and settling time of a transient run.

    The reference edge is the first rise of EN (en), the last rise of EN (en_last, for a glitch
    of the enable), VDD through 90% (vdd) or the signal's onset (signal). overshoot_pct is the
    largest mean of IOUT over MEAN_WINDOW after that edge, over the final value; en_last also
    gives the lowest such mean as dip_pct. A wave with a band column also gives switch_pct: the
    largest deviation from the final value of a mean of IOUT over MEAN_WINDOW that starts after a
    change of BAND and ends before the next one or the end of the run.

    An output that never stays inside the band has no settling time: settle_us is then None and
    unsettled gives the reason, while the figures of the final window still stand.
    """
    time = wave["time"]
    if stop <= 0 or window <= 0:
        raise MeasureError("the stop time and the window must be positive")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    if time[-1] < stop * (1 - STOP_TOLERANCE):
        raise MeasureError(f"the run ends at {time[-1]:.6g} s, before the stop time {stop:.6g} s (truncated)")
    start = time[-1] - window
    if start < time[0]:
        raise MeasureError(f"the run is shorter than the {window:.6g} s window")

    # FINAL WINDOW
    window_time, window_iout = tail(time, wave["iout"], start)
    final = average(window_time, window_iout)
    signal = rms(*tail(time, wave["isig"], start))
    supply = average(*tail(time, wave["idd"], start))
    vdd = average(*tail(time, wave["vdd"], start))
    if final <= 0:
        raise MeasureError(f"the final iout is {final:.4g} A, not positive")
    if signal <= 0:
        raise MeasureError("isig is zero over the window")
    true = signal / 2

    # REFERENCE EDGE
    if reference in ("en", "en_last"):
        level = vdd / 2
        t0 = rising(time, wave["en"], level, last=reference == "en_last")
    elif reference == "vdd":
        level = 0.9 * vdd
        t0 = rising(time, wave["vdd"], level)
    elif reference == "signal":
        level = SIGNAL_ONSET * np.max(np.abs(wave["isig"]))
        t0 = rising(time, np.abs(wave["isig"]), level)
    else:
        raise MeasureError(f"unknown reference {reference}")
    if t0 is None:
        unit = "A" if reference == "signal" else "V"
        raise MeasureError(f"{reference} never rises through {level:.4g} {unit}")

    figures = {
        "rms_err_pct": 100 * (final - true) / true,
        "ripple_pct": 100 * (window_iout.max() - window_iout.min()) / final,
        "idd_ua": 1e6 * supply,
        "iout_ua": 1e6 * final,
        "irms_ua": 1e6 * signal,
    }
    figures["rms_in_band"] = float(abs(figures["rms_err_pct"]) <= RMS_LIMIT_PCT)
    _, means = window_means(time, wave["iout"], t0)
    figures["overshoot_pct"] = 100 * (float(means.max()) - final) / final
    if reference == "en_last":
        figures["dip_pct"] = 100 * (float(means.min()) - final) / final
    if "band" in wave:
        changes = crossings(time, wave["band"], vdd / 2)
        if not changes:
            raise MeasureError(f"band never passes through {vdd / 2:.4g} V")
        deviation = 0.0
        for begin, end in zip(changes, changes[1:] + [float(time[-1])]):
            if end - begin < MEAN_WINDOW:
                raise MeasureError(f"less than {1e6 * MEAN_WINDOW:g} us between changes of band at {1e6 * begin:.4g} us")
            starts, means = window_means(time, wave["iout"], begin)
            means = means[starts + MEAN_WINDOW <= end + MEAN_STEP / 2]
            deviation = max(deviation, float(np.max(np.abs(means - final))) / final)
        figures["switch_pct"] = 100 * deviation
    try:
        figures["settle_us"] = 1e6 * settling(time, wave["iout"], final, t0)
    except MeasureError as error:
        figures["settle_us"] = None
        figures["unsettled"] = str(error)
    return figures


# SQUARER/DIVIDER

def _nearest(iin, value, tolerance):
    close = np.flatnonzero(np.abs(iin - value) <= tolerance)
    if close.size == 0:
        raise MeasureError(f"no point at iin = {1e6 * value:g} uA")
    return close[np.argmin(np.abs(iin[close] - value))]


def squarer(sweep):
    """DC error of the squarer/divider against iin^2 / (4 id)."""
    iin, iout, divisor = sweep["iin"], sweep["iout"], sweep["id"]
    if np.any(divisor <= 0):
        raise MeasureError("id is not positive at every point")
    ideal = iin**2 / (4 * divisor)

    # Zero is matched against the sweep span, because a swept source seldom lands on exactly 0.
    zero = _nearest(iin, 0.0, 1e-6 * np.max(np.abs(iin)))
    offset = iout[zero]

    low, high = SQUARER_RANGE
    magnitude = np.abs(iin)
    inside = (magnitude >= low * (1 - 1e-6)) & (magnitude <= high * (1 + 1e-6))
    if not inside.any():
        raise MeasureError(f"no point with {1e6 * low:g} uA <= |iin| <= {1e6 * high:g} uA")
    error = 100 * (iout[inside] - ideal[inside]) / ideal[inside]

    figures = {"err_max_pct": float(np.max(np.abs(error)))}
    for value in SQUARER_POINTS:
        pair = [_nearest(iin, sign * value, 0.01 * value) for sign in (1, -1)]
        signed = [100 * (iout[i] - ideal[i]) / ideal[i] for i in pair]
        figures[f"err_{round(1e6 * value)}u_pct"] = float(np.mean(signed))
    figures["offset_na"] = 1e9 * float(offset)
    gain = np.sum(ideal[inside] * (iout[inside] - offset)) / np.sum(ideal[inside] ** 2)
    figures["gain_pct"] = 100 * (float(gain) - 1)
    return figures
