import dataclasses
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from measure import MeasureError, read
from measure.figures import average, tail

from . import loop
from .parameters import BANDS, ModelError, Parameters
from .spice import Run, header_lines, run_all

ROOT = Path(__file__).resolve().parents[1]
SQDIV = ROOT / "cells" / "sqdiv.sp"
# One block run at a time: in the bench they all fit inside the top run, so that a corner never
# holds more than two ngspice runs.
PARALLEL = 1

# SQDIV RUNS
DIVISORS = {"1u": 1e-6, "2u": 2e-6, "5u": 5e-6, "7u": 7.07e-6, "10u": 10e-6, "14u": 14.14e-6}
RATIO_LIMIT = 6.0           # |Iin| = 2 Id_core = 6 Id, where the loop runs out of solutions
RATIO_STEP = 0.05
LAW_RANGE = (1.0, 3.0)      # |Iin|/Id over which s and o are fitted
SCALE = 16                  # OUT carries the output at 1/16

# LPF RUNS
FILTER_CURRENTS = {"0u7": 0.7e-6, "1u": 1e-6, "1u4": 1.4e-6, "2u": 2e-6, "2u8": 2.8e-6, "4u": 4e-6, "5u6": 5.6e-6,
                   "7u": 7.07e-6, "10u": 10e-6, "14u": 14.14e-6, "20u": 20e-6}
GAIN_SWEEP = (0.02e-6, 1.3e-6, 0.01e-6)     # OUT current
AC_SWEEP = "dec 50 10 100meg"      # from 10 Hz for the 100 kHz band's corners near 1 kHz
BAND_PORTS = {"1m": "ENA ENB", "100k": "ENB ENA"}   # FAST SLOW of the lpf

# FLOOR RUN
FLOOR_WINDOW = (3e-6, 4e-6)

# LAG RUNS
LAG_FREQUENCIES = {"500k": 0.5e6, "1m": 1e6}
LAG_PEAK = 20e-6
LAG_DIVISOR = 7.07e-6
LAG_PERIODS = 3             # the last one is measured
LAG_STEP = 2e-9
LAG_START = (50e-9, 1.0)    # tau_q and k
LAG_BOUNDS = ((5e-9, 1e-6), (0.05, 20.0))
LAG_MISS = 0.01             # largest miss of a measured excess that the fit may leave
# A lag run in the 100 kHz band's range, not fitted. Two periods at 1000 steps keep it near the
# length of the 1 MHz run.
CHECK_FREQUENCY = 100e3
CHECK_PERIODS = 2
CHECK_STEP = 5e-9

SUPPLIES = [
    "VDD VDD 0 {vdd}",
    "VREF REFS 0 {vdd}",
    "IREF REFS IREF 10u",
]


def _number(value):
    return f"{value:.6g}"


# DECKS

def _squarer_circuit(header, netlist, divisor, title, source):
    return [
        title,
        *header_lines(header, netlist, SQDIV),
        "",
        *SUPPLIES,
        "VENA ENA 0 {vdd}",
        "VENB ENB 0 0",
        "",
        "* DIVISOR",
        "* Id comes from the bench alone, so the floor and the lpf divisor copy go to dummy diodes.",
        f"IDIV VDD ID {_number(divisor)}",
        "XFLD FLR FLR 0 0 sg13_lv_nmos w=7u l=4u ng=7",
        "XIDD IDL IDL 0 0 sg13_lv_nmos w=7u l=4u ng=7",
        "",
        f"ISIG INN INP {source}",
        "RSRC INN INP 100k",
        "VOUTM OUTL OUT 0",
        "VIOUT IOUT IOD 0",
        "XLOAD IOD IOD 0 0 sg13_lv_nmos w=4u l=1u",
        "",
        "XBIAS VDD 0 IREF ENA ENB VNB VNC VPB VPC FLR bias",
        "XSQ VDD 0 INP INN ID OUT VNB VNC VPB VPC ENA ENB sqdiv",
        "XLPF VDD 0 OUTL IDL IOUT FILT VNB VNC VPB VPC ENA ENB ENA ENB lpf",
        "",
    ]


def squarer_deck(header, netlist, divisor):
    step = RATIO_STEP * divisor
    stop = RATIO_LIMIT * divisor
    lines = [
        *_squarer_circuit(header, netlist, divisor, f"* sqdiv DC transfer at Id = {_number(divisor)}", "0"),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save i(voutm)",
        # each half starts from zero input, where the operating point is easy to find
        f"dc ISIG 0 {_number(stop)} {_number(step)}",
        f"let iout = {SCALE}*i(voutm)",
        "wrdata positive.dat iout",
        f"dc ISIG 0 {_number(-stop)} {_number(-step)}",
        f"let iout = {SCALE}*i(voutm)",
        "wrdata negative.dat iout",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def lag_deck(header, netlist, frequency, periods=LAG_PERIODS, step=LAG_STEP):
    title = f"* sqdiv output under a {_number(LAG_PEAK)} A sine at {_number(frequency)} Hz, Id held"
    source = f"SIN(0 {_number(LAG_PEAK)} {_number(frequency)} 0 0 0)"
    lines = [
        *_squarer_circuit(header, netlist, LAG_DIVISOR, title, source),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save i(voutm)",
        f"tran {_number(step)} {_number(periods / frequency)} 0 {_number(step)}",
        f"let iout = {SCALE}*i(voutm)",
        "wrdata wave.dat iout",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def filter_deck(header, netlist, band="1m"):
    lines = [
        f"* lpf DC gains, time constant and output pole against the filter current, {band} band",
        *header_lines(header, netlist),
        "",
        *SUPPLIES,
        "VENA ENA 0 {vdd}",
        "VENB ENB 0 0",
        "",
        "* SQDIV OUTPUT COPY",
        f"IOUTC OUT 0 DC {_number(FILTER_CURRENTS['7u'] / SCALE)} AC 1",
        "VIDL IDC IDL 0",
        "XIDD IDL IDL 0 0 sg13_lv_nmos w=7u l=4u ng=7",
        "XFLD FLR FLR 0 0 sg13_lv_nmos w=7u l=4u ng=7",
        "VIOUT IOUT IOD 0",
        "XLOAD IOD IOD 0 0 sg13_lv_nmos w=4u l=1u",
        "",
        "XBIAS VDD 0 IREF ENA ENB VNB VNC VPB VPC FLR bias",
        f"XLPF VDD 0 OUT IDC IOUT FILT VNB VNC VPB VPC ENA ENB {BAND_PORTS[band]} lpf",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save i(viout) i(vidl)",
        "dc IOUTC " + " ".join(map(_number, GAIN_SWEEP)),
        "let iout = i(viout)",
        "let icopy = i(vidl)",
        "wrdata gains.dat iout icopy",
    ]
    for label, current in FILTER_CURRENTS.items():
        lines += [
            f"alter @ioutc[dc]={_number(current / SCALE)}",
            f"ac {AC_SWEEP}",
            "let gain = mag(i(viout))",
            "let copy = mag(i(vidl))",
            f"wrdata ac_{label}.dat gain copy",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def floor_deck(header, netlist):
    lines = [
        "* divisor floor current with the IP enabled",
        *header_lines(header, netlist),
        "",
        *SUPPLIES,
        # EN rises after t = 0, so that the operating point is the power-down state, which has no
        # latch to resolve.
        "VEN EN 0 PULSE(0 {vdd} 100n 10n 10n 1 2)",
        "",
        "VFLR FLR FLD 0",
        "XDIV FLD FLD 0 0 sg13_lv_nmos w=7u l=4u ng=7",
        "",
        "XBIAS VDD 0 IREF ENA ENB VNB VNC VPB VPC FLR bias",
        "XWAKE VDD 0 EN ENA ENB FILT VNB VNC VPB VPC 0 FAST SLOW wake",
        "",
        "* FILTER AS THE PRESET LOAD",
        f"IOUTC OUT 0 {_number(FILTER_CURRENTS['7u'] / SCALE)}",
        "XIDD IDL IDL 0 0 sg13_lv_nmos w=7u l=4u ng=7",
        "VIOUT IOUT IOD 0",
        "XLOAD IOD IOD 0 0 sg13_lv_nmos w=4u l=1u",
        "XLPF VDD 0 OUT IDL IOUT FILT VNB VNC VPB VPC ENA ENB FAST SLOW lpf",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save i(vflr)",
        f"tran 10n {_number(FLOOR_WINDOW[1])} 0 10n",
        "let floor = i(vflr)",
        "wrdata floor.dat floor",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# READING

def _columns(path, names):
    try:
        return read(path, names)
    except MeasureError as error:
        raise ModelError(f"{path}: {error}") from None


def _rising(values, name, path):
    if np.any(np.diff(values) <= 0):
        raise ModelError(f"{path}: {name} does not rise")
    return values


# FITS

def fit_squarer(folder, divisor):
    """Transfer F(Iin) = 16 I(OUT) of one sqdiv run on the shared ratio grid, and its law s, o.

    F = s * Iin^2/(4 Id) + o by least squares over LAW_RANGE, in A.
    """
    halves = []
    for name, sign in (("positive", 1), ("negative", -1)):
        path = Path(folder) / f"{name}.dat"
        columns = _columns(path, ["i-sweep", "iout"])
        iin = _rising(sign * columns["i-sweep"], "the sweep", path) * sign
        halves.append((iin, columns["iout"]))
    iin = np.concatenate((halves[1][0][::-1], halves[0][0][1:]))
    transfer = np.concatenate((halves[1][1][::-1], halves[0][1][1:]))

    ratio = iin / divisor
    grid = ratio_grid()
    reach = RATIO_LIMIT - RATIO_STEP / 2
    if ratio[0] > -reach or ratio[-1] < reach:
        raise ModelError(f"{folder}: the sweep covers {ratio[0]:.3g} to {ratio[-1]:.3g} times Id, "
                         f"not +-{RATIO_LIMIT:g}")
    resampled = np.interp(grid, ratio, transfer)

    # law
    low, high = LAW_RANGE
    inside = (np.abs(ratio) >= low) & (np.abs(ratio) <= high)
    ideal = iin[inside] ** 2 / (4 * divisor)
    matrix = np.column_stack((ideal, np.ones_like(ideal)))
    (scale, offset), *_ = np.linalg.lstsq(matrix, transfer[inside], rcond=None)
    if not (np.isfinite(scale) and np.isfinite(offset)):
        raise ModelError(f"{folder}: the squarer's law has no finite fit")
    return resampled, float(scale), float(offset)


def ratio_grid():
    count = round(RATIO_LIMIT / RATIO_STEP)
    return np.linspace(-RATIO_LIMIT, RATIO_LIMIT, 2 * count + 1)


def corner_time(frequency, gain, path):
    """1/(2 pi f_3dB) of a falling response, in s."""
    if gain[0] <= 0:
        raise ModelError(f"{path}: the gain at {frequency[0]:.3g} Hz is not positive")
    level = np.log(gain / (gain[0] / np.sqrt(2)))
    falls = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if falls.size == 0:
        raise ModelError(f"{path}: the gain never falls 3 dB below its value at {frequency[0]:.3g} Hz")
    k = falls[0]
    share = level[k] / (level[k] - level[k + 1])
    corner = np.exp(np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k]))
    return float(1 / (2 * np.pi * corner))


def time_constant(path):
    """Loop time constant tau and output pole tau_o for a small current at OUT, in s.

    tau comes from the divisor copy, which sees the filter node alone, and tau_o from IOUT over
    the copy, which leaves the mirror's own pole.
    """
    columns = _columns(path, ["frequency", "gain", "copy"])
    frequency, gain, copy = columns["frequency"], columns["gain"], columns["copy"]
    if np.any(copy <= 0):
        raise ModelError(f"{path}: the divisor copy's gain is not positive")
    return corner_time(frequency, copy, path), corner_time(frequency, gain / copy, path)


def fit_filter(folder):
    """tau and tau_o at each filter current, and the DC gains of IOUT and of the divisor copy against If."""
    folder = Path(folder)
    columns = _columns(folder / "gains.dat", ["i-sweep", "iout", "icopy"])
    current = SCALE * _rising(columns["i-sweep"], "the sweep", folder / "gains.dat")
    output_gain = columns["iout"] / current
    divisor_gain = columns["icopy"] / current
    if np.any(output_gain <= 0) or np.any(divisor_gain <= 0):
        raise ModelError(f"{folder / 'gains.dat'}: IOUT or the divisor copy is not positive over the sweep")
    constants, poles = zip(*(time_constant(folder / f"ac_{label}.dat") for label in FILTER_CURRENTS))
    return current, output_gain, divisor_gain, list(constants), list(poles)


def fit_floor(folder):
    """Mean floor current into ID over FLOOR_WINDOW, EN high, in A."""
    path = Path(folder) / "floor.dat"
    columns = _columns(path, ["time", "floor"])
    start, stop = FLOOR_WINDOW
    if columns["time"][-1] < stop * (1 - 1e-6):
        raise ModelError(f"{path}: the run ends at {columns['time'][-1]:.4g} s, before {stop:.4g} s")
    floor = average(*tail(columns["time"], columns["floor"], start))
    if not 0 <= floor < 1e-6:
        raise ModelError(f"{path}: the floor comes out at {floor:.4g} A")
    return floor


def lag_sine(phase):
    return LAG_PEAK * np.sin(2 * np.pi * phase)


def measured_excess(folder, parameters, frequency, periods=LAG_PERIODS):
    """Mean of F = 16 I(OUT) over the last period of a lag run, against the DC transfer's mean, less one."""
    path = Path(folder) / "wave.dat"
    columns = _columns(path, ["time", "iout"])
    time = _rising(columns["time"], "time", path)
    stop = periods / frequency
    if time[-1] < stop * (1 - 1e-6):
        raise ModelError(f"{path}: the run ends at {time[-1]:.4g} s, before {stop:.4g} s")
    mean = average(*tail(time, columns["iout"], stop - 1 / frequency))
    phase = np.arange(loop.STEPS) / loop.STEPS
    return mean / float(np.mean(loop.squarer(parameters, lag_sine(phase), LAG_DIVISOR))) - 1


def lag_excess(parameters, frequency):
    """Excess of the model's squarer mean over its DC transfer's under the lag runs' sine."""
    _, output, transfer = loop.squarer_response(parameters, lag_sine, frequency, LAG_DIVISOR)
    return float(np.mean(output[:-1]) / np.mean(transfer[:-1]) - 1)


def fit_lag(folder, parameters):
    """tau_q and k of the lag term, so that the model's squarer meets the measured excess at every frequency.

    Returns parameters with the lag filled in.
    """
    folder = Path(folder)
    excess = [measured_excess(folder / f"lag_{label}", parameters, frequency)
              for label, frequency in LAG_FREQUENCIES.items()]
    if min(excess) <= 0:
        found = ", ".join(f"{100 * value:+.2f}" for value in excess)
        raise ModelError(f"{folder}: the squarer's mean is not above its DC transfer's ({found}%), "
                         "and the lag term can only raise it")
    table = loop.tables(parameters)

    def misses(values):
        trial = dataclasses.replace(table, lag_time=np.exp(values[0]), lag_span=np.exp(values[1]),
                                    lag_top=max(LAG_FREQUENCIES.values()), lag_bottom=min(LAG_FREQUENCIES.values()))
        return [lag_excess(trial, frequency) - measured for frequency, measured in zip(LAG_FREQUENCIES.values(), excess)]

    bounds = np.log(np.array(LAG_BOUNDS).T)
    result = least_squares(misses, np.log(LAG_START), bounds=bounds, x_scale=1.0, diff_step=1e-4)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise ModelError(f"{folder}: the squarer lag has no fit ({result.message})")
    if np.max(np.abs(result.fun)) > LAG_MISS:
        found = ", ".join(f"{100 * value:+.2f}" for value in excess)
        raise ModelError(f"{folder}: the squarer lag misses the measured excess ({found}%) by up to "
                         f"{100 * np.max(np.abs(result.fun)):.2f} points")
    return dataclasses.replace(parameters, lag_time=float(np.exp(result.x[0])), lag_span=float(np.exp(result.x[1])),
                               lag_frequencies=list(LAG_FREQUENCIES.values()), lag_excess=[float(value) for value in excess])


# CORNER

def corner_name(header):
    try:
        first = Path(header).read_text().split("\n", 1)[0]
    except OSError as error:
        raise ModelError(f"{header}: cannot be read ({error})") from None
    return first.lstrip("*").strip() or Path(header).stem


def filter_folder(band):
    return "lpf" if band == "1m" else f"lpf_{band}"


def decks(header, netlist, folder):
    folder = Path(folder)
    runs = {label: Run(folder / f"sqdiv_{label}", "sqdiv", squarer_deck(header, netlist, divisor))
            for label, divisor in DIVISORS.items()}
    for band in BANDS:
        runs[filter_folder(band)] = Run(folder / filter_folder(band), "lpf", filter_deck(header, netlist, band))
    runs["floor"] = Run(folder / "floor", "floor", floor_deck(header, netlist))
    for label, frequency in LAG_FREQUENCIES.items():
        runs[f"lag_{label}"] = Run(folder / f"lag_{label}", "lag", lag_deck(header, netlist, frequency))
    return runs


def check_deck(header, netlist):
    return lag_deck(header, netlist, CHECK_FREQUENCY, CHECK_PERIODS, CHECK_STEP)


def check_excess(folder, parameters):
    """Measured and modelled excess of the squarer's mean at CHECK_FREQUENCY, from the check run in folder."""
    measured = measured_excess(folder, parameters, CHECK_FREQUENCY, CHECK_PERIODS)
    return measured, lag_excess(parameters, CHECK_FREQUENCY)


def fit_corner(header, netlist, folder):
    """Runs the block simulations in folder and fits one corner's Parameters.

    Raises ModelError on any ngspice failure or fit that fails.
    """
    for path in (header, netlist, SQDIV):
        if not Path(path).is_file():
            raise ModelError(f"{path} is missing")
    run_all(decks(header, netlist, folder).values(), PARALLEL)
    return fit_folder(corner_name(header), folder)


def fit_folder(corner, folder):
    """Parameters from the outputs of runs already made in folder."""
    folder = Path(folder)
    rows, scales, offsets = [], [], []
    for label, divisor in DIVISORS.items():
        row, scale, offset = fit_squarer(folder / f"sqdiv_{label}", divisor)
        rows.append(row.tolist())
        scales.append(scale)
        offsets.append(offset)
    filters, sweeps = {}, []
    for band in BANDS:
        gain_currents, output_gain, divisor_gain, constants, poles = fit_filter(folder / filter_folder(band))
        sweeps.append(gain_currents)
        filters[band] = {"time_constants": constants, "output_gain": output_gain.tolist(),
                         "divisor_gain": divisor_gain.tolist(), "output_poles": poles}
    if any(len(sweep) != len(sweeps[0]) or not np.allclose(sweep, sweeps[0], rtol=1e-9, atol=0) for sweep in sweeps):
        raise ModelError(f"{folder}: the lpf runs of the bands swept different currents")
    static = Parameters(
        corner=corner,
        divisors=list(DIVISORS.values()),
        ratios=ratio_grid().tolist(),
        transfer=rows,
        scale=scales,
        offset=offsets,
        filter_currents=list(FILTER_CURRENTS.values()),
        gain_currents=gain_currents.tolist(),
        **filters["1m"],
        floor=fit_floor(folder / "floor"),
        other_bands={band: tables for band, tables in filters.items() if band != "1m"},
    )
    return fit_lag(folder, static)
