import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# loop: (cell, instance, net on its gate)
LOOPS = {
    "cm": ("cm_ctrl", "XB3", "D3"),
    "fa": ("tl_drive", "XSA", "YA"),
    "fb": ("tl_drive", "XSB", "YB"),
    "g1": ("tl_drive", "XB1", "D1"),
    "g2": ("tl_drive", "XB2", "D2"),
    "filt": ("lpf", "XSF", "FILT"),
    "fd": ("lpf", "XDF", "FD"),
}
GATE = 2                    # word index of the gate in "X d g s b model"

# band: (FAST and SLOW of lpf, loops, suffix of their figures)
BANDS = {
    "1m": ("ENA ENB", ["cm", "fa", "fb", "g1", "g2", "filt"], ""),
    "100k": ("ENB ENA", ["filt", "fd"], "100k"),
}
IMPEDANCE_BAND = "1m"

POINTS = {"0": 0.0, "p20": 20e-6, "n20": -20e-6}    # DC current into INP
SOURCE_OHM = 100e3
DIVISOR_A = 7.07e-6
REFERENCE_A = 10e-6

SWEEP = "dec 50 1k 1g"
# The lpf loops start at 1 Hz, because the filter loop crosses near 1/(2 pi tau), a few kHz in
# the 100 kHz band, and an idle loop's peak gain is its gain at DC.
SWEEPS = {"filt": "dec 50 1 1g", "fd": "dec 50 1 1g"}
# At zero input lpf carries only leakage (FILT near VDD), so its loops may have no gain above 1
# there. Their peak gain is printed in place of a margin.
IDLE = {("filt", "0"), ("fd", "0")}
ZIN_SWEEP = "dec 1 1k 1meg"
ZIN_POINTS = {"dc": 1e3, "1m": 1e6}
PARALLEL = 2
LOGGED = "v(inp) v(inn) v(id) v(out) v(filt) v(vnb) v(vnc) v(vpb) v(vpc)"
# A singular matrix that gmin stepping then solves is no failure, so only the outcomes count.
TROUBLE = re.compile(r"error|stepping failed|no convergence|too small|aborted|not available", re.IGNORECASE)


class BenchError(Exception):
    pass


class BelowUnity(BenchError):
    def __init__(self, message, peak):
        super().__init__(message)
        self.peak = peak


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set (the bench runs under signoff)")
    return value


# NETLIST EDITS

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def words(line):
    return re.split(r"\s[$;]", line, maxsplit=1)[0].split()


def subckt_span(lines, cell):
    start = None
    for index, line in enumerate(lines):
        first = [word.lower() for word in words(line)[:2]]
        if start is None and first == [".subckt", cell]:
            start = index
        elif start is not None and first[:1] == [".ends"]:
            return start, index
    if start is None:
        raise BenchError(f"subcircuit {cell} is not in the netlist")
    raise BenchError(f"subcircuit {cell} has no .ends")


def break_loop(lines, loop):
    """Move one gate onto a net of its own, with a Tian probe from the old net to it."""
    cell, instance, net = LOOPS[loop]
    start, end = subckt_span(lines, cell)

    found = [i for i in range(start + 1, end) if words(lines[i])[:1] and words(lines[i])[0].lower() == instance.lower()]
    if not found:
        raise BenchError(f"instance {instance} is not in subcircuit {cell}")
    if len(found) > 1:
        raise BenchError(f"instance {instance} appears {len(found)} times in subcircuit {cell}")
    index = found[0]
    pins = words(lines[index])
    if len(pins) <= GATE + 1:
        raise BenchError(f"instance {instance} in {cell} has no gate pin")

    # an RC extraction splits a net into pieces NET__n
    old = pins[GATE]
    if old.lower() != net.lower() and not old.lower().startswith(net.lower() + "__"):
        raise BenchError(f"the gate of {instance} in {cell} is on net {old}, not {net}")
    nets = {word.lower() for i in range(start, end) if i != index for word in words(lines[i])[1:]}
    if old.lower() not in nets:
        raise BenchError(f"net {old} of {cell} reaches nothing but the gate of {instance}")
    new = f"{old}_{loop}stab"
    if new.lower() in nets:
        raise BenchError(f"net {new} already exists in {cell}")

    pins[GATE] = new
    lines[index] = " ".join(pins)
    lines[end:end] = [
        f"VSTAB{loop} {new} {old} dc 0 ac 0",
        f"ISTAB{loop} 0 {old} dc 0 ac 0",
    ]
    return new


def instance_paths(sqdiv):
    """Path of each broken cell in the deck: lpf at the top, the others inside sqdiv."""
    paths = {"lpf": "xlpf"}
    for line in logical_lines(sqdiv.read_text()):
        nodes = [word for word in words(line) if "=" not in word]
        if nodes and nodes[0][0] in "xX":
            paths[nodes[-1].lower()] = f"xsd.{nodes[0].lower()}"
    for cell, _, _ in LOOPS.values():
        if cell not in paths:
            raise BenchError(f"{sqdiv} has no instance of {cell}")
    return paths


def figure_name(loop, band):
    return loop + BANDS[band][2]


# DECK

def deck(band, point, current, header, netlist, sqdiv, probes):
    switches = BANDS[band][0]
    lines = [
        f"* stab, band {band}, Iin {point}",
        f".include {header}",
        f".include {netlist}",
        f".include {sqdiv}",
        ".option method=gear reltol=1e-4",
        "",
        "VDD VDD 0 {vdd}",
        "VENA ENA 0 {vdd}",
        "VENB ENB 0 0",
        f"IREF VDD IREF {REFERENCE_A}",
        "XBIAS VDD 0 IREF ENA ENB VNB VNC VPB VPC FLR bias",
        # the floor current is sunk here, so that ID gets the divisor source alone
        "VFLR FLR 0 0.4",
        "",
        "XSD VDD 0 INP INN ID OUT VNB VNC VPB VPC ENA ENB sqdiv",
        f"IDIV VDD ID {DIVISOR_A}",
        f"RSRC INP INN {SOURCE_OHM}",
        f"ISIG INN INP dc {current} ac 0",
        "",
        f"XLPF VDD 0 OUT LID IOUT FILT VNB VNC VPB VPC ENA ENB {switches} lpf",
        "VLID LID 0 0.4",
        "VIOUT IOUT LOAD 0",
        "XLOAD LOAD LOAD 0 0 sg13_lv_nmos w=4u l=1u",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {LOGGED} " + " ".join(f"v({gate}) i({source})" for gate, source, _ in probes.values()),
        "op",
        f"print {LOGGED} " + " ".join(f"v({gate})" for gate, _, _ in probes.values()),
    ]
    if band == IMPEDANCE_BAND:
        lines += [
            "",
            "* INPUT IMPEDANCE",
            "alter @isig[acmag]=1",
            f"ac {ZIN_SWEEP}",
            "let zr = real(v(inp) - v(inn))",
            "let zi = imag(v(inp) - v(inn))",
            "wrdata zin.dat zr zi",
            "alter @isig[acmag]=0",
        ]

    # plot ac1 is the impedance where there is one, then two plots a loop
    first = 2 if band == IMPEDANCE_BAND else 1
    for number, (loop, (gate, source, sink)) in enumerate(probes.items()):
        voltage_plot = f"ac{2 * number + first}"
        sweep = SWEEPS.get(loop, SWEEP)
        lines += [
            "",
            f"* LOOP {loop.upper()}",
            f"alter @{source}[acmag]=1",
            f"ac {sweep}",
            f"alter @{source}[acmag]=0",
            f"alter @{sink}[acmag]=1",
            f"ac {sweep}",
            f"alter @{sink}[acmag]=0",
            f"let vr = real({voltage_plot}.v({gate}))",
            f"let vi = imag({voltage_plot}.v({gate}))",
            f"let ir = real(i({source}))",
            f"let ii = imag(i({source}))",
            f"wrdata {loop}.dat vr vi ir ii",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# SIMULATION

def simulate(folders):
    """Runs each folder's deck, two at a time, and returns the complaints of those that failed."""
    waiting = list(folders)
    running = []
    failures = {}
    while waiting or running:
        while waiting and len(running) < PARALLEL:
            folder = waiting.pop(0)
            log = open(folder / "ngspice.log", "w")
            try:
                process = subprocess.Popen(["ngspice", "-b", "stab.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            except OSError as error:
                raise BenchError(f"ngspice cannot be started ({error})") from None
            running.append((folder, process, log))
        folder, process, log = running.pop(0)
        process.wait()
        log.close()

        text = (folder / "ngspice.log").read_text(errors="replace")
        trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
        if process.returncode != 0 or trouble:
            failures[folder] = trouble[:3] or [f"ngspice exited with code {process.returncode}"]
    return failures


def table(path, names):
    if not path.exists():
        raise BenchError(f"{path} was not written")
    header = path.read_text().split("\n", 1)[0].split()
    if header[1:] != names:
        raise BenchError(f"{path} has columns {' '.join(header)}, not frequency {' '.join(names)}")
    values = np.loadtxt(path, skiprows=1, ndmin=2)
    if values.shape[0] < 2 or not np.all(np.isfinite(values)):
        raise BenchError(f"{path} is too short or holds values that are not finite")
    return values.T


# FIGURES

def loop_gain(path):
    frequency, vr, vi, ir, ii = table(path, ["vr", "vi", "ir", "ii"])
    gate = vr + 1j * vi         # 1 V in series, gate side
    into_gate = -(ir + 1j * ii)     # 1 A into the old net, share that reaches the gate
    voltage_ratio = (1 - gate) / gate
    current_ratio = (1 - into_gate) / into_gate

    # Middlebrook's combination of the two injections, as in Tian's method
    return frequency, (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequency, gain):
    """Unity-gain frequency at the first downward crossing, and the least phase margin of all of them."""
    level = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if crossings.size == 0:
        if level.max() < 0:
            peak = np.exp(level.max())
            raise BelowUnity(f"the loop gain stays below 1 from {frequency[0]:.3g} Hz (at most {peak:.3g})", peak)
        raise BenchError(f"the loop gain does not fall through 1 below {frequency[-1]:.3g} Hz")

    log_frequency = np.log(frequency)
    unity = []
    margins = []
    for k in crossings:
        share = level[k] / (level[k] - level[k + 1])
        unity.append(np.exp(log_frequency[k] + share * (log_frequency[k + 1] - log_frequency[k])))
        margins.append(180 + phase[k] + share * (phase[k + 1] - phase[k]))

    # A resonance of an inner loop makes the unwrapped phase of a later crossing ambiguous by whole
    # turns, so every margin is taken between -180 and 180 degrees.
    margins = (np.array(margins) + 180) % 360 - 180
    return unity[0], margins.min()


def impedance(path):
    frequency, zr, zi = table(path, ["zr", "zi"])
    pins = 1 / (1 / (zr + 1j * zi) - 1 / SOURCE_OHM)    # RSRC taken off
    result = {}
    for name, target in ZIN_POINTS.items():
        k = np.flatnonzero(np.isclose(frequency, target, rtol=1e-3))
        if k.size == 0:
            raise BenchError(f"{path} has no point at {target:g} Hz")
        result[name] = abs(pins[k[0]])
    return result


# MAIN

def main():
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    source = Path(environment("SIGNOFF_NETLIST")).resolve()
    work = Path(environment("SIGNOFF_DIR")).resolve()
    sqdiv = Path("cells/sqdiv.sp").resolve()
    if not sqdiv.exists():
        raise BenchError(f"{sqdiv} is missing (the bench runs from the project root)")

    # probes
    lines = logical_lines(source.read_text())
    paths = instance_paths(sqdiv)
    probes = {}
    for loop, (cell, _, _) in LOOPS.items():
        gate = break_loop(lines, loop)
        path = paths[cell]
        probes[loop] = (f"{path}.{gate}".lower(), f"v.{path}.vstab{loop}", f"i.{path}.istab{loop}")
    netlist = work / "cells.stab.spice"
    netlist.write_text("\n".join(lines) + "\n")

    # decks
    folders = {}
    for band, (_, loops, suffix) in BANDS.items():
        for point, current in POINTS.items():
            folder = work / "_".join(filter(None, ["iin", point, suffix]))
            folder.mkdir(exist_ok=True)
            for old in folder.glob("*.dat"):
                old.unlink()
            chosen = {loop: probes[loop] for loop in loops}
            (folder / "stab.sp").write_text(deck(band, point, current, header, netlist, sqdiv, chosen))
            folders[band, point] = folder
    failures = simulate(folders.values())

    # figures
    errors = []
    margins = []
    for (band, point), folder in folders.items():
        if folder in failures:
            errors.append(f"band {band}, Iin {point}: ngspice failed ({' / '.join(failures[folder])}), see {folder}/ngspice.log")
            continue
        for loop in BANDS[band][1]:
            name = figure_name(loop, band)
            try:
                unity, phase_margin = margin(*loop_gain(folder / f"{loop}.dat"))
            except BelowUnity as error:
                if (loop, point) in IDLE:
                    print(f"gain_{name}_{point}_db = {20 * np.log10(error.peak):.2f}")
                else:
                    errors.append(f"loop {name} at Iin {point}: {error}")
                continue
            except BenchError as error:
                errors.append(f"loop {name} at Iin {point}: {error}")
                continue
            margins.append(phase_margin)
            print(f"pm_{name}_{point}_deg = {phase_margin:.2f}")
            print(f"ugf_{name}_{point}_mhz = {unity / 1e6:.4g}")
        if band != IMPEDANCE_BAND:
            continue
        try:
            for name, value in impedance(folder / "zin.dat").items():
                print(f"zin_{point}_{name}_ohm = {value:.4g}")
        except BenchError as error:
            errors.append(f"input impedance at Iin {point}: {error}")

    if errors:
        for error in errors:
            print(f"stab: {error}", file=sys.stderr)
        print("stab: no pm_min_deg, because not every loop was measured", file=sys.stderr)
        return 1
    print(f"pm_min_deg = {min(margins):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        sys.exit(f"stab: {error}")
