import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import RecordError

FOLDER = Path("tests/cases/crest")
STATED = re.compile(r"#\s*crest factor\s+(\S+),\s*rms\s+(\S+)\s*$")
TOLERANCE = 1e-4            # relative, between the stated and the computed figures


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
