import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .parameters import ModelError
from .spice import Run, run_all


BOLTZMANN = 1.380649e-23

PEAK_A = 20e-6              # 1 MHz sine of the nominal reading
NOMINAL_A = 7.07e-6         # its output, Irms/2, also the bench divisor
REFERENCE_A = 10e-6
SOURCE_OHM = 100e3
PHASES = 16                 # sine phases, equally spaced over one period
COMPARED_A = PEAK_A / math.sqrt(2)  # DC input of the same mean square as the sine

SWEEP = "dec 20 10 10meg"
BAND_HZ = (100.0, 1e6)
WIDE_LOW_HZ = 10.0
DENSITY_HZ = 1e3
DC_STEP_A = 0.25e-6
PARALLEL = 2

PRINTED = re.compile(r"^(op_\w+)\s*=\s*(\S+)", re.MULTILINE)

# device groups, by instance path; the first match wins
GROUPS = [
    ("output", ("xlpf.xom.", "xlpf.xoc.")),
    ("divisor", ("xlpf.xdm.", "xlpf.xdc.", "xbias.xf.")),
    ("filter", ("xlpf.",)),
    ("squarer", ("xsd.",)),
    ("bias", ("xbias.",)),
    ("source", ("rsrc",)),
    ("load", ("xload.",)),
]
IN_LOOP = ("squarer", "filter", "bias")
OWN = ("squarer", "filter", "bias", "output", "divisor")   # the converter's own devices


class NoiseError(ModelError):
    pass


# PHASE GRID

def phase_points(peak=PEAK_A, phases=PHASES):
    """Distinct input currents of an equally spaced phase grid over one period, with their weights.

    The trapezoid rule over a whole period of a smooth periodic function is exact to high order,
    so these weights give the phase average of anything that is smooth in Iin.
    """
    values = np.round(peak * np.sin(2 * np.pi * np.arange(phases) / phases), 12)
    currents, counts = np.unique(values, return_counts=True)
    return currents, counts / phases


def label(current):
    sign = "n" if current < 0 else "p"
    return f"{sign}{abs(current) * 1e9:.0f}n"


# SPECTRA

def integrate(frequency, density, low, high):
    """Integral of a power spectral density from low to high, trapezoids in log frequency.

    The ends are interpolated on log-log axes, which is exact for a power law.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or not low < high:
        raise NoiseError(f"band {low:g} to {high:g} Hz is not inside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise NoiseError("a noise density is negative or not finite")

    inside = (frequency > low) & (frequency < high)
    log_f = np.log(frequency)
    log_s = np.log(np.maximum(density, 1e-300))
    edges = np.exp(np.interp(np.log([low, high]), log_f, log_s))
    f = np.concatenate(([low], frequency[inside], [high]))
    s = np.concatenate(([edges[0]], density[inside], [edges[1]]))
    return float(np.trapezoid(s * f, np.log(f)))


def density_at(frequency, density, point):
    return float(np.exp(np.interp(math.log(point), np.log(frequency), np.log(np.maximum(density, 1e-300)))))


def corner_frequency(frequency, response):
    """First frequency where a response has fallen 3 dB below its first point, log-interpolated."""
    level = np.log(np.abs(response) / abs(response[0])) + 0.5 * math.log(2)
    below = np.flatnonzero(level < 0)
    if below.size == 0 or below[0] == 0:
        raise NoiseError("the loop response does not fall by 3 dB inside the sweep")
    k = below[0]
    share = level[k - 1] / (level[k - 1] - level[k])
    return float(np.exp(np.log(frequency[k - 1]) + share * (np.log(frequency[k]) - np.log(frequency[k - 1]))))


def closed_loop(loop_gain):
    """Power gain from an in-loop source to IOUT once the divisor copy closes the loop.

    loop_gain is the complex change of divisor-copy current per unit of extra divisor current, so
    about -1/(1 + j f/f_lpf) near the final value, and 1/|1 - loop_gain|^2 is about 1/4 at DC.
    """
    return 1.0 / np.abs(1.0 - np.asarray(loop_gain)) ** 2


def divisor_path(loop_gain, divisor_to_output):
    """Power gain from a noise current in the divisor (copy or floor) to IOUT, loop closed."""
    return np.abs(np.asarray(divisor_to_output)) ** 2 * closed_loop(loop_gain)


def group_of(device):
    for group, prefixes in GROUPS:
        if any(device == prefix.rstrip(".") or device.startswith(prefix) for prefix in prefixes):
            return group
    return "other"


# NGSPICE OUTPUT

def raw_columns(path):
    """Names and values (points by vectors) of a raw file of real vectors, frequency first."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path} was not written")
    data = path.read_bytes()
    for marker in (b"\nBinary:\n", b"\nValues:\n"):
        head, found, body = data.partition(marker)
        if found:
            break
    else:
        raise NoiseError(f"{path} has no values")

    names = []
    points = None
    listing = False
    for line in head.decode(errors="replace").splitlines():
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            listing = True
        elif listing and line.startswith("\t"):
            names.append(line.split("\t")[2])
    if not names or names[0] != "frequency" or not points:
        raise NoiseError(f"{path} is not a noise spectrum")

    # ASCII rows start with the point's index, binary rows do not
    if marker == b"\nBinary:\n":
        width = len(names)
        numbers = np.frombuffer(body[:len(body) // 8 * 8], dtype="<f8")
    else:
        width = len(names) + 1
        try:
            numbers = np.array(body.split(), dtype=float)
        except ValueError:
            raise NoiseError(f"{path} holds values that are not numbers") from None
    if numbers.size != points * width:
        raise NoiseError(f"{path} is truncated ({numbers.size} numbers for {points} points of {len(names)} vectors)")
    values = numbers.reshape(points, width)[:, width - len(names):]
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path} holds values that are not finite")
    return names, values


def read_raw(path):
    """Per-device output noise densities (A^2/Hz) from the raw file of a noise1 plot."""
    names, values = raw_columns(path)
    frequency = values[:, 0]
    columns = {name: values[:, index] for index, name in enumerate(names)}
    if "onoise_spectrum" not in columns:
        raise NoiseError(f"{path} has no onoise_spectrum")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path} has no rising frequency sweep")

    # Per-device totals only, so every vector that extends another's name by "_part" is skipped.
    device_names = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(device_names)
    totals = [name for name in device_names if not any(name[:i] in known for i, c in enumerate(name) if c == "_" and i > len("onoise"))]
    devices = {}
    for name in totals:
        device = name[len("onoise_"):]
        if re.match(r"^[a-z]\.", device):
            device = device[2:]
        devices[device] = devices.get(device, 0.0) + columns[name] ** 2
    total = columns["onoise_spectrum"] ** 2
    if not devices:
        raise NoiseError(f"{path} has no per-device noise")
    parts = sum(devices.values())
    if np.any(np.abs(parts - total) > 1e-3 * total + 1e-40):
        raise NoiseError(f"the devices in {path} do not add up to onoise_spectrum")
    return frequency, devices, total


def read_table(path, names):
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path} was not written")
    header = path.read_text().split("\n", 1)[0].split()
    if header[1:] != names:
        raise NoiseError(f"{path} has columns {' '.join(header)}, not a scale and {' '.join(names)}")
    values = np.loadtxt(path, skiprows=1, ndmin=2)
    if values.shape[0] < 2 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{path} is too short or holds values that are not finite")
    return values.T


def read_printed(path, names):
    try:
        found = {name: float(value) for name, value in PRINTED.findall(Path(path).read_text(errors="replace"))}
    except ValueError as error:
        raise NoiseError(f"{path} prints a value that cannot be read ({error})") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseError(f"{path} does not print {' '.join(missing)}")
    if not all(math.isfinite(found[name]) for name in names):
        raise NoiseError(f"{path} prints a value that is not finite")
    return found


# DECKS

def _preamble(title, header, netlist, sqdiv):
    return [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {sqdiv}",
        ".option method=gear reltol=1e-4",
        "",
        "VDD VDD 0 {vdd}",
        "VENA ENA 0 {vdd}",
        "VENB ENB 0 0",
        f"IREF VDD IREF {REFERENCE_A}",
        f"RSRC INP INN {SOURCE_OHM}",
        "VIOUT IOUT LOAD 0",
        "XLOAD LOAD LOAD 0 0 sg13_lv_nmos w=4u l=1u",
        "HOUT SOUT 0 VIOUT 1",
        "",
    ]


def _open_loop(title, header, netlist, sqdiv, current, compensation):
    """The blocks with the divisor from the bench and the divisor copy and floor led off to a sense source."""
    return _preamble(title, header, netlist, sqdiv) + [
        f"ISIG INN INP dc {current:.6e}",
        f"IDIV VDD ID dc {NOMINAL_A} ac 1",
        "XBIAS VDD 0 IREF ENA ENB VNB VNC VPB VPC LID bias",
        "XSD VDD 0 INP INN ID SQO VNB VNC VPB VPC ENA ENB sqdiv",
        "VSQ OUT SQO 0",
        "XLPF VDD 0 OUT LID IOUT FILT VNB VNC VPB VPC ENA ENB ENA ENB lpf",
        # copy and floor see the voltage of ID, which they feed in the converter
        "VLID LID LIDE 0",
        "ELID LIDE 0 ID 0 1",
        "HDIV SDIV 0 VLID 1",
        # Takes the squarer's excess over its phase average at FILT, so that the filter diode, the
        # output mirror and the divisor copy sit at their mean currents as under the sine.
        f"IFC VDD FILT dc {compensation:.6e}",
        "",
    ]


def _operating_print():
    return [
        "let op_sq = i(vsq)",
        "let op_iout = i(viout)",
        "let op_copy = i(vlid)",
        "let op_filt = v(filt)",
        "print op_sq op_iout op_copy op_filt",
    ]


def transfer_deck(corner, header, netlist, sqdiv):
    lines = _open_loop(f"noise, squarer output across the input swing, {corner}", header, netlist, sqdiv, 0.0, 0.0)
    lines += [
        ".control",
        "set num_threads=1",
        "option sparse",
        "set wr_singlescale",
        "set wr_vecnames",
        "save i(vsq) i(viout) i(vlid) v(filt)",
        f"dc ISIG {-PEAK_A:.6e} {PEAK_A:.6e} {DC_STEP_A:.6e}",
        "let sq = i(vsq)",
        "let iout = i(viout)",
        "let copy = i(vlid)",
        "let filt = v(filt)",
        "wrdata transfer.dat sq iout copy filt",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def point_deck(corner, header, netlist, sqdiv, current, compensation):
    lines = _open_loop(f"noise, Iin {current * 1e6:.3f} uA at the mean filter current, {corner}", header, netlist, sqdiv, current, compensation)
    lines += [
        ".control",
        "set num_threads=1",
        "option sparse",
        "set wr_singlescale",
        "set wr_vecnames",
        "set filetype=binary",
        "op",
        *_operating_print(),
        "",
        "* NOISE AT IOUT AND AT THE DIVISOR",
        f"noise v(sout) IDIV {SWEEP} 1",
        "setplot noise1",
        "write out.raw",
        f"noise v(sdiv) IDIV {SWEEP} 1",
        "setplot noise3",
        "write div.raw",
        "",
        "* LOOP GAIN THROUGH THE DIVISOR",
        f"ac {SWEEP}",
        "let lr = real(i(vlid))",
        "let li = imag(i(vlid))",
        "let tr = real(i(viout))",
        "let ti = imag(i(viout))",
        "wrdata loop.dat lr li tr ti",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


SETTLE_STEP_A = 0.5e-6


def _closed_circuit(title, header, netlist, sqdiv):
    return _preamble(title, header, netlist, sqdiv) + [
        # noise fails to find its operating point if the input source has no AC value
        "ISIG INN INP dc 0 ac 1",
        "XBIAS VDD 0 IREF ENA ENB VNB VNC VPB VPC ID bias",
        "XSD VDD 0 INP INN ID SQO VNB VNC VPB VPC ENA ENB sqdiv",
        "VSQ OUT SQO 0",
        "VLID LID ID 0",
        "XLPF VDD 0 OUT LID IOUT FILT VNB VNC VPB VPC ENA ENB ENA ENB lpf",
    ]


def settle_deck(corner, header, netlist, sqdiv):
    """The closed loop swept from zero input to the sine's RMS in both signs, to seed its operating points.

    At ss_cold neither gmin nor source stepping finds the operating point at the full input, while the
    sweep from zero input follows it without trouble.
    """
    lines = _closed_circuit(f"noise, closed loop swept to the sine's RMS, {corner}", header, netlist, sqdiv) + [
        "",
        ".control",
        "set num_threads=1",
        "option sparse",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
    ]
    for sign in ("p", "n"):
        end = (1 if sign == "p" else -1) * COMPARED_A
        lines += [f"dc ISIG 0 {end:.6e} {math.copysign(SETTLE_STEP_A, end):.6e}", f"wrdata settle_{sign}.dat all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def settled_nodes(path):
    """Node voltages at the last point of a settle sweep, without branch currents or device-internal nodes."""
    try:
        rows = path.read_text().split("\n")
        names, last = rows[0].split(), [row for row in rows if row.strip()][-1].split()
        found = {name: float(value) for name, value in zip(names, last)
                 if name != "i-sweep" and "#" not in name and not name.startswith("i(")}
    except (OSError, IndexError, ValueError) as error:
        raise NoiseError(f"{path}: no settled operating point ({error})") from None
    if len(names) != len(last) or "filt" not in found:
        raise NoiseError(f"{path}: the last row does not match the header")
    return found


def closed_deck(corner, header, netlist, sqdiv, sign, nodes):
    """The converter's loop closed as on the chip, at a DC input of the sine's RMS, from the settled nodes."""
    current = (1 if sign == "p" else -1) * COMPARED_A
    lines = _closed_circuit(f"noise, closed loop at a DC input of the sine's RMS, {corner}", header, netlist, sqdiv)
    lines += [f".nodeset v({name})={value:.9g}" for name, value in nodes.items()]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "option sparse",
        "set filetype=binary",
        f"alter @isig[dc]={current:.6e}",
        "op",
        f"let op_{sign}_iout = i(viout)",
        f"let op_{sign}_copy = i(vlid)",
        f"print op_{sign}_iout op_{sign}_copy",
        f"noise v(sout) ISIG {SWEEP} 1",
        "setplot noise1",
        f"write closed_{sign}.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def resistor_deck(corner, header):
    """One rhigh and one rppd of the sizes in the cells, each fed a known DC current."""
    return "\n".join([
        f"* noise, thermal noise of the kit resistors against 4kT/R, {corner}",
        f".include {header}",
        "IH 0 H dc 1u ac 1",
        "XRH H 0 0 rhigh w=0.5u l=72u b=0",
        "IP 0 P dc 10u ac 1",
        "XRP P 0 0 rppd w=0.5u l=30u b=0",
        "",
        ".control",
        "set num_threads=1",
        "option sparse",
        "set filetype=binary",
        "op",
        "ac lin 1 10k 10k",
        "let op_rhigh = mag(v(h))",
        "let op_rppd = mag(v(p))",
        "print op_rhigh op_rppd",
        "noise v(h) IH lin 2 10k 20k 1",
        "setplot noise1",
        "write rhigh.raw",
        "noise v(p) IP lin 2 10k 20k 1",
        "setplot noise3",
        "write rppd.raw",
        ".endc",
        ".end",
        "",
    ])


# SIMULATION

def simulate(folders, decks):
    """Runs one deck a folder, two at a time, and raises NoiseError if any of them failed."""
    try:
        run_all([Run(folder, "noise", deck) for folder, deck in zip(folders, decks)], PARALLEL)
    except NoiseError:
        raise
    except ModelError as error:
        raise NoiseError(str(error)) from None


def _fresh(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for old in list(folder.glob("*.raw")) + list(folder.glob("*.dat")) + list(folder.glob("noise.*")):
        old.unlink()
    return folder


def _discard(*paths):
    # every device's parts make a raw file of several MB, and the sums are kept in spectrum.dat
    for path in paths:
        path.unlink()


def _temperature(header):
    found = re.search(r"^\s*\.temp\s+(\S+)", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    return float(found.group(1)) if found else 27.0


# FIGURES

def resistor_check(folder, temperature):
    """Thermal density of each kit resistor over 4kT/R, from its own noise1 plot."""
    values = read_printed(folder / "noise.log", ["op_rhigh", "op_rppd"])
    result = {}
    for kind in ("rhigh", "rppd"):
        names, columns = raw_columns(folder / f"{kind}.raw")
        thermal = sum(columns[0, i] ** 2 for i, name in enumerate(names) if "thermal" in name)
        resistance = values[f"op_{kind}"]
        expected = 4 * BOLTZMANN * (temperature + 273.15) * resistance
        result[f"{kind}_thermal_ratio"] = thermal / expected
        result[f"{kind}_kohm"] = resistance / 1e3
    return result


def combine(output, divisor, loop_gain, divisor_to_output):
    """Closed-loop densities at IOUT for each device, from the open-loop ones.

    output and divisor map each device to its density at IOUT and at the divisor sense source.
    In-loop devices are scaled by 1/|1 - L|^2. The divisor copy and the floor, which feed ID, are
    taken from the divisor sense and scaled by |T|^2/|1 - L|^2. The output mirror is outside the
    loop and the bench's devices are left as they are.
    """
    in_loop = closed_loop(loop_gain)
    from_divisor = divisor_path(loop_gain, divisor_to_output)
    closed = {}
    for device, density in output.items():
        group = group_of(device)
        if group == "other":
            raise NoiseError(f"device {device} is in no group")
        if group != "divisor":
            closed[device] = density * in_loop if group in IN_LOOP else density
    for device, density in divisor.items():
        if group_of(device) == "divisor":
            closed[device] = density * from_divisor
    return closed


def group_sums(devices):
    sums = {}
    for device, density in devices.items():
        group = group_of(device)
        sums[group] = sums.get(group, 0) + density
    return sums


def own_total(devices):
    return sum(density for device, density in devices.items() if group_of(device) in OWN)


def squarer_mean(folder):
    """Phase average of the squarer's output under the sine, from the DC sweep."""
    sweep, squarer, *_ = read_table(folder / "transfer.dat", ["sq", "iout", "copy", "filt"])
    phase = PEAK_A * np.sin(2 * np.pi * (np.arange(1024) + 0.5) / 1024)
    mean = float(np.mean(np.interp(phase, sweep, squarer)))
    if not mean > 0:
        raise NoiseError(f"the squarer's mean output under the sine is {mean:.3g} A")
    return sweep, squarer, mean


def read_point(folder, frequency=None):
    op = read_printed(folder / "noise.log", ["op_sq", "op_iout", "op_copy", "op_filt"])
    f_out, output, _ = read_raw(folder / "out.raw")
    f_div, divisor, _ = read_raw(folder / "div.raw")
    f_ac, lr, li, tr, ti = read_table(folder / "loop.dat", ["lr", "li", "tr", "ti"])
    _discard(folder / "out.raw", folder / "div.raw")
    reference = f_out if frequency is None else frequency
    for other in (f_out, f_div, f_ac):
        if other.shape != reference.shape or not np.allclose(other, reference, rtol=1e-6):
            raise NoiseError(f"{folder} has a frequency sweep unlike the others")
    return {
        "frequency": f_out, "op": op, "output": output, "divisor": divisor,
        "loop_gain": lr + 1j * li, "divisor_to_output": tr + 1j * ti,
    }


def describe(netlist, device):
    """The netlist line of a device inside one of the cells, to name an extracted device."""
    cells = {"xsd.xcore": "tl_core", "xsd.xdrv": "tl_drive", "xsd.xctrl": "cm_ctrl", "xlpf": "lpf", "xbias": "bias"}
    path, _, rest = device.rpartition(".")
    path, _, instance = path.rpartition(".")
    cell = cells.get(path)
    if cell is None:
        return ""
    lines = [line.split() for line in Path(netlist).read_text().splitlines()]
    inside = False
    for words in lines:
        if words[:2] and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif inside and words and words[0].lower() == instance:
            return " ".join(word for word in words if not re.match(r"^(ad|as|pd|ps|pre_layout)=", word))
    return ""


def estimate(header, netlist, folder, corner):
    """Estimate of the RMS noise of IOUT from .noise of the blocks at their operating points.

    ngspice's devices are silent in transient, so every figure here is an estimate from .noise,
    not a transient noise run. The squarer, the lpf and the bias block are simulated open loop
    with the divisor Id = 7.07 uA from the bench, at the DC inputs of a 16-point phase grid of the
    1 MHz sine of 20 uA peak. At each point a DC source at FILT takes the squarer's excess over
    its phase average, so that the squarer sits at its instantaneous point and the filter diode,
    the output mirror and the divisor copy at their mean. The 1 MHz carrier is far above the
    loop's bandwidth, so the reading sees about the phase average of the instantaneous densities.
    This is an approximation, which leaves out the noise that the 2 MHz modulation folds down.

    The loop is then closed on the averaged spectra. An AC current into ID gives the loop gain L
    (divisor copy per unit of divisor) and T (IOUT per unit of divisor), both phase averaged.
    In-loop devices (squarer, filter branch, bias) are scaled by 1/|1 - L|^2, about 1/4 at DC with
    twice the lpf's bandwidth. The divisor copy and the floor are read at their own sense source
    and scaled by |T|^2/|1 - L|^2. The output mirror is outside the loop and left as it is. As a
    check, the loop is also closed in the netlist at a DC input of 14.14 uA in both signs, which
    has the sine's mean square, and .noise of that circuit is compared with the estimate at the
    same input. The 100 kOhm source resistor and the NMOS load are the bench's and are left out
    of the converter's figure.

    The band runs from 100 Hz to 1 MHz. Slower wander cannot be told from the converter's offset
    by readings taken within about 10 ms of each other, and the figure from 10 Hz is given too,
    because flicker noise makes the result depend on that bound. At 1 MHz the in-loop density is
    more than 20 dB below its level at the loop corner, and a reader must filter the 2 MHz ripple
    in any case, so the output mirror's white noise above it is left to the next stage.
    """
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    folder = Path(folder).resolve()
    sqdiv = Path(__file__).resolve().parents[1] / "cells" / "sqdiv.sp"
    for path in (header, netlist, sqdiv):
        if not path.exists():
            raise NoiseError(f"{path} is missing")
    low, high = BAND_HZ

    # squarer transfer and the resistor check
    transfer = _fresh(folder / "transfer")
    resistors = _fresh(folder / "resistors")
    simulate([transfer, resistors], [transfer_deck(corner, header, netlist, sqdiv), resistor_deck(corner, header)])
    sweep, squarer, mean = squarer_mean(transfer)

    # open loop at each phase point
    currents, weights = phase_points()
    folders = [_fresh(folder / f"iin_{label(current)}") for current in currents]
    simulate(folders, [point_deck(corner, header, netlist, sqdiv, current, float(np.interp(current, sweep, squarer)) - mean)
                       for current in currents])

    points = []
    for point in folders:
        points.append(read_point(point, points[0]["frequency"] if points else None))
    frequency = points[0]["frequency"]

    output = {}
    divisor = {}
    for data, weight in zip(points, weights):
        for device, density in data["output"].items():
            output[device] = output.get(device, 0) + weight * density
        for device, density in data["divisor"].items():
            divisor[device] = divisor.get(device, 0) + weight * density
    loop_gain = sum(weight * data["loop_gain"] for data, weight in zip(points, weights))
    divisor_to_output = sum(weight * data["divisor_to_output"] for data, weight in zip(points, weights))

    # closed loop
    devices = combine(output, divisor, loop_gain, divisor_to_output)
    groups = group_sums(devices)
    for group in ("output", "divisor", "squarer"):
        if not np.any(groups.get(group, 0) > 0):
            raise NoiseError(f"no device of the {group} group makes noise at IOUT")
    own = own_total(devices)
    power = integrate(frequency, own, low, high)

    def share(density):
        return 100 * integrate(frequency, density, low, high) / power

    result = {
        "noise_iout_na": math.sqrt(power) * 1e9,
        "noise_jitter_pct": 100 * math.sqrt(power) / NOMINAL_A,
        "noise_iout_from_10hz_na": math.sqrt(integrate(frequency, own, WIDE_LOW_HZ, high)) * 1e9,
        "noise_density_1khz_pa_rthz": math.sqrt(density_at(frequency, own, DENSITY_HZ)) * 1e12,
        "noise_density_100khz_pa_rthz": math.sqrt(density_at(frequency, own, 1e5)) * 1e12,
        "noise_open_loop_na": math.sqrt(integrate(frequency, own_total(output), low, high)) * 1e9,
        "noise_source_na": math.sqrt(integrate(frequency, groups.get("source", 0 * own), low, high)) * 1e9,
    }
    for group in OWN:
        result[f"share_{group}_pct"] = share(groups.get(group, 0 * own))
    for name, prefix in (("core", "xsd.xcore."), ("bias", "xbias.")):
        resistors_density = sum((d for k, d in devices.items() if k.startswith(prefix) and k.endswith(".nr1")), 0 * own)
        result[f"share_{name}_resistors_pct"] = share(resistors_density)
    result["closed_loop_dc_gain"] = float(1 / abs(1 - loop_gain[0]))
    result["loop_corner_khz"] = corner_frequency(frequency, np.abs(divisor_to_output / (1 - loop_gain))) / 1e3
    iout = np.array([data["op"]["op_iout"] for data in points])
    result["iout_dc_ua"] = float(np.dot(weights, iout) * 1e6)
    result["iout_dc_spread_pct"] = float(100 * (iout.max() - iout.min()) / iout.mean())

    # the loop closed in the netlist, against the estimate at the same DC input
    compared = {}
    for sign in (1, -1):
        k = int(np.argmin(np.abs(currents - sign * COMPARED_A)))
        if not math.isclose(currents[k], sign * COMPARED_A, rel_tol=1e-6):
            raise NoiseError(f"the phase grid has no point at {sign * COMPARED_A * 1e6:.2f} uA")
        compared[sign] = points[k]
    settle = _fresh(folder / "settle")
    simulate([settle], [settle_deck(corner, header, netlist, sqdiv)])
    closed = {sign: _fresh(folder / f"closed_{sign}") for sign in ("p", "n")}
    simulate(list(closed.values()), [closed_deck(corner, header, netlist, sqdiv, sign, settled_nodes(settle / f"settle_{sign}.dat"))
                                     for sign in closed])
    printed = {}
    for sign, where in closed.items():
        printed.update(read_printed(where / "noise.log", [f"op_{sign}_iout"]))
    direct = []
    estimated = []
    for sign, data in compared.items():
        path = closed["p" if sign > 0 else "n"] / f"closed_{'p' if sign > 0 else 'n'}.raw"
        f_closed, closed_devices, _ = read_raw(path)
        _discard(path)
        if f_closed.shape != frequency.shape or not np.allclose(f_closed, frequency, rtol=1e-6):
            raise NoiseError(f"{path} has a frequency sweep unlike the others")
        direct.append(integrate(frequency, own_total(closed_devices), low, high))
        at_point = combine(data["output"], data["divisor"], data["loop_gain"], data["divisor_to_output"])
        estimated.append(integrate(frequency, own_total(at_point), low, high))
    result["closed_direct_na"] = math.sqrt(np.mean(direct)) * 1e9
    result["closed_estimate_na"] = math.sqrt(np.mean(estimated)) * 1e9
    result["closed_check_pct"] = 100 * (math.sqrt(np.mean(direct) / np.mean(estimated)) - 1)
    result["closed_iout_ua"] = 1e6 * (printed["op_p_iout"] + printed["op_n_iout"]) / 2

    result.update(resistor_check(resistors, _temperature(header)))

    # records
    ranked = sorted(devices, key=lambda device: -integrate(frequency, devices[device], low, high))
    lines = [f"{share(devices[device]):6.2f} % {group_of(device):8} {device}  {describe(netlist, device)}"
             for device in ranked[:10]]
    (folder / "contributors.txt").write_text("\n".join(lines) + "\n")
    columns = [frequency, own] + [groups.get(group, 0 * own) for group in OWN]
    np.savetxt(folder / "spectrum.dat", np.column_stack(columns), header="frequency total " + " ".join(OWN), comments="")
    return result


# MAIN

def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise NoiseError(f"{' '.join(missing)} not set (the bench runs under signoff)")
    header, netlist, folder, corner = (os.environ[name] for name in names)
    result = estimate(header, netlist, folder, corner)
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    for line in (Path(folder) / "contributors.txt").read_text().splitlines():
        print(f"noise: {line}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NoiseError as error:
        sys.exit(f"noise: {error}")
