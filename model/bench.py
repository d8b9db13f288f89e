import math
import os
import sys
import threading
from pathlib import Path

import numpy as np

from measure import MeasureError, converter, read
from measure.figures import rising, settling

from . import fit, loop, noise
from .parameters import ModelError
from .spice import Run, header_lines

LEGRMS = fit.ROOT / "cells" / "legrms.sp"

# TOP RUN
PEAK = 20e-6
FREQUENCY = 1e6
ENABLE = 5e-6
STOP = 50e-6
WINDOW = 10e-6

# BAND RUN
BAND = "100k"
BAND_FREQUENCY = 100e3
BAND_STOP = 300e-6
BAND_WINDOW = 20e-6

# SQUARE WAVE
SQUARE_HIGH = 15e-6
DUTIES = (0.5, 0.6, 0.7, 0.8, 0.9)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set (the bench runs under signoff)")
    return value


def circuit_lines(frequency, band):
    """The top on its bench with a 20 uA peak sine, in the 100 kHz band if band is set."""
    return [
        "VDD VDD 0 {vdd}",
        "VREF REFS 0 {vdd}",
        "IREF REFS IREF 10u",
        *(["VBAND BAND 0 {vdd}"] if band else []),
        "",
        f"ISIG INN SIGM SIN(0 {PEAK:g} {frequency:g} 0 0 0)",
        "VSIG SIGM INP 0",
        "RSRC INN INP 100k",
        "",
        f"VEN ENS 0 PULSE(0 {{vdd}} {ENABLE:g} 10n 10n 1 2)",
        "REN ENS EN 1k",
        "",
        "VIOUT IOUT IOD 0",
        "XLOAD IOD IOD 0 0 sg13_lv_nmos w=4u l=1u",
        "",
        f"XDUT VDD 0 INP INN IREF EN {'BAND' if band else '0'} IOUT legrms",
    ]


def top_deck(header, netlist):
    lines = [
        "* legrms wake-up with a 1 MHz sine, for the model",
        *header_lines(header, netlist, fit.SQDIV, LEGRMS),
        "",
        *circuit_lines(FREQUENCY, band=False),
        "",
        ".control",
        "set num_threads=1",
        "save i(viout) i(vsig) v(en) v(vdd) i(vdd) v(xdut.xwake.pb)",
        f"tran 2n {STOP:g} 0 {1 / (200 * FREQUENCY):g}",
        "let iout = i(viout)",
        "let isig = i(vsig)",
        "let en = v(en)",
        "let idd = -i(vdd)",
        "let preset = v(xdut.xwake.pb)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.dat iout isig en vdd idd preset",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def band_deck(header, netlist):
    lines = [
        "* legrms in the 100 kHz band with a 100 kHz sine, for the model",
        *header_lines(header, netlist, fit.SQDIV, LEGRMS),
        "",
        *circuit_lines(BAND_FREQUENCY, band=True),
        "",
        ".control",
        "set num_threads=1",
        "save i(viout) i(vdd) v(en) v(band) v(vdd)",
        # With a 20 ns first step the run stopped for too small a step at the end of the preset
        # at ss_cold, and the tighter truncation error passes it.
        "option trtol=1",
        f"tran 2n {BAND_STOP:g} 0 {1 / (200 * BAND_FREQUENCY):g}",
        "let iout = i(viout)",
        f"let isig = {PEAK:g}*sin({2 * math.pi * BAND_FREQUENCY:.9g}*time)",
        "let en = v(en)",
        "let band = v(band)",
        "let idd = -i(vdd)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.dat iout isig en band vdd idd",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def sine(phase):
    return PEAK * np.sin(2 * np.pi * phase)


def square(duty):
    return lambda phase: np.where(phase < duty, SQUARE_HIGH, 0.0)


# FIGURES

def fit_figures(parameters):
    figures = {"fit_floor_na": 1e9 * parameters.floor}
    for label, current in (("", 7.07e-6), ("_1u", 1e-6), ("_14u", 14.14e-6)):
        figures[f"fit_tau{label}_us"] = 1e6 * float(loop.time_constant(parameters, current))
    figures["fit_output_gain"] = float(np.interp(7.07e-6, parameters.gain_currents, parameters.output_gain))
    figures["fit_divisor_gain"] = float(np.interp(7.07e-6, parameters.gain_currents, parameters.divisor_gain))
    for label, scale, offset in zip(fit.DIVISORS, parameters.scale, parameters.offset):
        figures[f"fit_scale_{label}"] = scale
        figures[f"fit_offset_{label}_na"] = 1e9 * offset
    slow = parameters.in_band(BAND)
    figures[f"fit_tau_{BAND}_us"] = 1e6 * float(loop.time_constant(slow, 7.07e-6))
    figures[f"fit_output_gain_{BAND}"] = float(np.interp(7.07e-6, slow.gain_currents, slow.output_gain))
    figures[f"fit_divisor_gain_{BAND}"] = float(np.interp(7.07e-6, slow.gain_currents, slow.divisor_gain))
    figures["fit_output_pole_us"] = 1e6 * float(loop.output_pole(parameters, 7.07e-6))
    figures[f"fit_output_pole_{BAND}_us"] = 1e6 * float(loop.output_pole(slow, 7.07e-6))
    figures["fit_lag_time_ns"] = 1e9 * parameters.lag_time
    figures["fit_lag_span"] = parameters.lag_span
    for label, frequency, excess in zip(fit.LAG_FREQUENCIES, parameters.lag_frequencies, parameters.lag_excess):
        figures[f"fit_lag_excess_{label}_pct"] = 100 * excess
        figures[f"model_lag_excess_{label}_pct"] = 100 * fit.lag_excess(parameters, frequency)
    return figures


def square_figures(parameters):
    figures = {}
    for duty in DUTIES:
        true = SQUARE_HIGH / 2 * math.sqrt(duty)
        mean = loop.mean_output(parameters, square(duty), FREQUENCY)
        figures[f"square_err_{round(100 * duty)}_pct"] = 100 * (mean - true) / true
    figures["square_err_pct"] = max(abs(value) for value in figures.values())
    return figures


def sine_figures(parameters):
    true = PEAK / (2 * math.sqrt(2))
    figures = {}
    for form, name in (("transfer", "model"), ("law", "law")):
        mean = loop.mean_output(parameters, sine, FREQUENCY, form=form)
        figures[f"{name}_iout_ua"] = 1e6 * mean
        figures[f"{name}_rms_err_pct"] = 100 * (mean - true) / true
    settled = loop.steady(parameters, sine, FREQUENCY)
    figures["model_ripple_pct"] = 100 * (settled.iout.max() - settled.iout.min()) / settled.mean

    settled = loop.steady(parameters, sine, BAND_FREQUENCY, band=BAND)
    figures["model_band_iout_ua"] = 1e6 * settled.mean
    figures["model_band_rms_err_pct"] = 100 * (settled.mean - true) / true
    figures["model_band_ripple_pct"] = 100 * (settled.iout.max() - settled.iout.min()) / settled.mean
    return figures


def preset(wave):
    """EN at VDD/2 to the opening of the preset switch (PB back high), and IOUT at that moment."""
    time, level = wave["time"], wave["vdd"][-1] / 2
    enable = rising(time, wave["en"], level)
    if enable is None:
        raise ModelError("EN never rises in the top run")
    after = time > enable
    closed = np.flatnonzero(after & (wave["preset"] < level))
    if closed.size == 0:
        raise ModelError("the preset switch never closes after EN in the top run")
    opened = rising(time[closed[0]:], wave["preset"][closed[0]:], level)
    if opened is None:
        raise ModelError("the preset switch never opens in the top run")
    return opened - enable, float(np.interp(opened, time, wave["iout"])), enable


def top_figures(parameters, folder):
    path = Path(folder) / "wave.dat"
    try:
        wave = read(path, ["time", "iout", "isig", "en", "vdd", "idd", "preset"])
        measured = converter(wave, STOP, WINDOW, "en")
    except MeasureError as error:
        raise ModelError(f"{path}: {error}") from None
    if measured["settle_us"] is None:
        raise ModelError(f"{path}: no settling time, {measured['unsettled']}")

    parameters.preset_delay, parameters.preset_output, enable = preset(wave)
    figures = {
        "transistor_iout_ua": measured["iout_ua"],
        "transistor_rms_err_pct": measured["rms_err_pct"],
        "transistor_ripple_pct": measured["ripple_pct"],
        "transistor_settle_us": measured["settle_us"],
        "fit_preset_delay_us": 1e6 * parameters.preset_delay,
        "fit_preset_output_ua": 1e6 * parameters.preset_output,
    }

    # model wake-up from the measured preset, in phase with the top run's sine
    start = enable + parameters.preset_delay
    final = loop.mean_output(parameters, sine, FREQUENCY)
    time, iout = loop.wake(parameters, lambda phase: sine(phase + start * FREQUENCY), FREQUENCY,
                           parameters.preset_output, STOP - start)
    try:
        figures["model_settle_us"] = 1e6 * (parameters.preset_delay + settling(time, iout, final, 0.0))
    except MeasureError as error:
        raise ModelError(f"the model's wake-up: {error}") from None
    return figures


def band_figures(folder):
    path = Path(folder) / "wave.dat"
    try:
        measured = converter(read(path, ["time", "iout", "isig", "en", "vdd", "idd"]), BAND_STOP, BAND_WINDOW, "en")
    except MeasureError as error:
        raise ModelError(f"{path}: {error}") from None
    figures = {
        "transistor_band_iout_ua": measured["iout_ua"],
        "transistor_band_rms_err_pct": measured["rms_err_pct"],
        "transistor_band_ripple_pct": measured["ripple_pct"],
    }
    if measured["settle_us"] is not None:
        figures["transistor_band_settle_us"] = measured["settle_us"]
    return figures


def check_figures(parameters, folder):
    measured, modelled = fit.check_excess(folder, parameters)
    label = f"{fit.CHECK_FREQUENCY / 1e3:g}k"
    return {f"check_lag_excess_{label}_pct": 100 * measured, f"model_lag_excess_{label}_pct": 100 * modelled}


class Side:
    """Runs in a slot of their own, one after another, beside the block runs."""

    def __init__(self, runs):
        self.runs = runs
        self.failures = []
        self.lock = threading.Lock()
        self.cancelled = False
        self.thread = threading.Thread(target=self._run)

    def _run(self):
        for run in self.runs:
            with self.lock:
                if self.cancelled:
                    return
                run.start()
            try:
                run.finish()
            except ModelError as error:
                self.failures.append(str(error))

    def start(self):
        self.thread.start()
        return self

    def finish(self):
        self.thread.join()
        if self.failures:
            raise ModelError("; ".join(self.failures))

    def stop(self):
        with self.lock:
            self.cancelled = True
        for run in self.runs:
            run.stop()
        if self.thread.ident is not None:
            self.thread.join()


# MAIN

def main():
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    work = Path(environment("SIGNOFF_DIR")).resolve()
    for path in (fit.SQDIV, LEGRMS):
        if not path.is_file():
            raise ModelError(f"{path} is missing (the bench runs from the project root)")

    # The top run takes longest, so it starts first and the block runs share the other slots. The
    # band run and the lag check go beside the block runs and must end before the two noise runs
    # start, so that a corner never holds more than three ngspice runs.
    top = Run(work / "top", "top", top_deck(header, netlist)).start()
    band = Run(work / "band", "band", band_deck(header, netlist))
    check = Run(work / "lag_check", "lag", fit.check_deck(header, netlist))
    side = Side([band, check])
    try:
        side.start()
        parameters = fit.fit_corner(header, netlist, work / "blocks")
        figures = fit_figures(parameters) | square_figures(parameters) | sine_figures(parameters)
        side.finish()
        figures |= check_figures(parameters, check.folder)
        figures |= noise.estimate(header, netlist, work / "noise", environment("SIGNOFF_CORNER"))
        top.finish()
    finally:
        top.stop()
        side.stop()
    figures |= top_figures(parameters, top.folder) | band_figures(band.folder)
    for label, name in (("", "agree_pct"), ("band_", "band_agree_pct")):
        model, transistors = figures[f"model_{label}iout_ua"], figures[f"transistor_{label}iout_ua"]
        figures[name] = 100 * abs(model - transistors) / transistors
    parameters.save(work / "parameters.json")

    missing = [name for name, value in figures.items() if not math.isfinite(value)]
    if missing:
        raise ModelError(f"not finite: {', '.join(missing)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def run():
    try:
        sys.exit(main())
    except ModelError as error:
        sys.exit(f"model: {error}")
