import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import RecordError

FOLDER = Path("tests/cases/crest")
STATED = re.compile(r"#\s*crest factor\s+(\S+),\s*rms\s+(\S+)\s*$")
TOLERANCE = 1e-4            # relative, between the stated and the computed figures
EDGE = 20e-9                # rise and fall of every jump, as a real source has


@dataclass
class Crest:
    name: str
    phase: np.ndarray
    current: np.ndarray     # normalised, peak 1
    crest: float
    rms: float

    def waveform(self, rms):
        """Iin(phase) in A, scaled to the given RMS, for any phase (one period is 1)."""
        scale = rms / self.rms
        phase, current = self.phase, self.current

        def current_at(where):
            return scale * np.interp(np.mod(where, 1.0), phase, current)

        return current_at

    def edged(self, edge):
        """The same period with every vertical jump, the one across the period's end too, made a ramp
        of edge (a share of the period) centred on the jump, as a real source gives."""
        return shape(self.name, *edged_points(self.phase, self.current, edge))


def shape(name, phase, current):
    """A Crest from (phase, current) points of one period, normalised to peak 1."""
    phase, current = np.asarray(phase, float), np.asarray(current, float)
    peak = float(np.max(np.abs(current)))
    rms = straight_rms(phase, current)
    return Crest(name, phase, current / peak, peak / rms, rms / peak)


def unipolar(duty):
    """Square wave from 0 to 1, high for duty of the period from phase 0."""
    if not 0 < duty < 1:
        raise RecordError(f"a duty of {duty:g} is not inside one period")
    return shape(f"unipolar_{round(100 * duty)}", [0, duty, duty, 1], [1, 1, 0, 0])


def edged_points(phase, current, edge):
    """(phase, current) of one period whose jumps are ramps of edge, centred on each jump."""
    if not 0 < edge < 0.5:
        raise RecordError(f"an edge of {edge:g} of the period cannot be drawn")
    half = edge / 2

    # Three periods in a row, so that a jump at either end has a neighbour on both sides.
    tiled_phase = np.concatenate([phase + shift for shift in (-1, 0, 1)])
    tiled_current = np.concatenate([current] * 3)
    points = []
    for where, value in zip(tiled_phase, tiled_current):
        if points and points[-1] == (where, value):
            continue
        points.append((where, value))

    # JUMPS TO RAMPS
    smooth = []
    k = 0
    while k < len(points):
        where, value = points[k]
        if k + 1 < len(points) and points[k + 1][0] == where:
            if k + 2 < len(points) and points[k + 2][0] == where:
                raise RecordError(f"three points at phase {where:g}")
            before, after = points[k - 1], points[k + 2]
            if where - before[0] < half or after[0] - where < half:
                raise RecordError(f"the jump at phase {where % 1:g} has a neighbour closer than half an edge")
            left = value + (before[1] - value) * half / (where - before[0])
            after_value = points[k + 1][1]
            right = after_value + (after[1] - after_value) * half / (after[0] - where)
            smooth += [(where - half, left), (where + half, right)]
            k += 2
            continue
        smooth.append((where, value))
        k += 1
    smooth_phase, smooth_current = np.array(smooth).T
    if np.any(np.diff(smooth_phase) <= 0):
        raise RecordError("the ramps overlap")

    # ONE PERIOD
    inside = (smooth_phase > 0) & (smooth_phase < 1)
    ends = np.interp([0.0, 1.0], smooth_phase, smooth_current)
    return (np.concatenate(([0.0], smooth_phase[inside], [1.0])),
            np.concatenate(([ends[0]], smooth_current[inside], [ends[1]])))


def straight_rms(phase, current):
    """Exact RMS of a waveform made of straight segments between the points."""
    first, second = current[:-1], current[1:]
    return math.sqrt(float(np.sum(np.diff(phase) * (first**2 + first * second + second**2) / 3)))


def read(path):
    """One period of (phase, current) points, joined by straight lines, with its stated crest factor and RMS."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror or error})") from None

    stated = None
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.lstrip().startswith("#"):
            match = STATED.match(line.strip())
            if match:
                try:
                    stated = float(match.group(1)), float(match.group(2))
                except ValueError:
                    raise RecordError(f"{path}: line {number} states no number") from None
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            points.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise RecordError(f"{path}: line {number} is not a pair of numbers ({line.strip()[:40]})") from None

    # PERIOD
    if stated is None:
        raise RecordError(f"{path}: no line '# crest factor X, rms Y'")
    if len(points) < 2:
        raise RecordError(f"{path}: fewer than two points")
    phase, current = np.array(points).T
    if not np.all(np.isfinite(current)):
        raise RecordError(f"{path}: a current is not finite")
    if np.any(np.diff(phase) < 0):
        raise RecordError(f"{path}: the phase goes back")
    if phase[0] != 0 or phase[-1] != 1:
        raise RecordError(f"{path}: the points span phase {phase[0]:g} to {phase[-1]:g}, not one whole period (truncated?)")

    # STATED FIGURES
    rms = straight_rms(phase, current)
    if rms <= 0:
        raise RecordError(f"{path}: the waveform is zero")
    peak = float(np.max(np.abs(current)))
    if abs(peak - 1) > TOLERANCE:
        raise RecordError(f"{path}: the peak is {peak:g}, not normalised to 1")
    crest = peak / rms
    for name, given, found in (("crest factor", stated[0], crest), ("rms", stated[1], rms)):
        if abs(given - found) > TOLERANCE * found:
            raise RecordError(f"{path}: states {name} {given:g}, but the points give {found:.6g}")
    return Crest(path.stem, phase, current, crest, rms)


def files(folder=FOLDER):
    paths = sorted(Path(folder).glob("*.txt"))
    if not paths:
        raise RecordError(f"{folder}: no waveform files")
    return paths
