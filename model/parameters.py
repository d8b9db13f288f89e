import dataclasses
import json
import math
from pathlib import Path


BANDS = ("1m", "100k")      # BAND low (FAST high) and BAND high (SLOW high)
LPF_TABLES = ("time_constants", "output_gain", "divisor_gain", "output_poles")


class ModelError(Exception):
    """A fit or a model run that cannot give a result."""


class RangeWarning(UserWarning):
    """The model left the range that its parameters were fitted over and held the nearest fit."""


@dataclasses.dataclass
class Parameters:
    """One corner's fit. Currents in A, times in s.

    The filter current If is counted at output scale, as 16 * I(OUT) at DC, so that the squarer's
    transfer and the lpf's gains meet in one unit.
    """

    corner: str

    # squarer/divider, one row of transfer a divisor
    divisors: list              # Id of each sqdiv run
    ratios: list                # Iin/Id grid shared by every row
    transfer: list              # F = 16 * I(OUT) at Iin = ratio * Id
    scale: list                 # s(Id) of F = s * Iin^2/(4 Id) + o over 1 <= |Iin|/Id <= 3
    offset: list                # o(Id)

    # lpf
    filter_currents: list       # If of each AC run
    time_constants: list        # tau(If) = 1/(2 pi f_3dB) of IOUT
    gain_currents: list         # If of the DC sweep
    output_gain: list           # g_o = I(IOUT)/If
    divisor_gain: list          # g_d = I(ID copy)/If

    # bias and wake
    floor: float                # Ifloor into ID
    preset_output: float = None  # IOUT as the preset switch opens, from the top run
    preset_delay: float = None   # from EN at VDD/2 to that moment

    # squarer lag, absent in a fit without sine runs of the block
    lag_time: float = None      # tau_q of dF/dt = K/tau_q (exp((F_dc - F)/K) - 1)
    lag_span: float = None      # K/Id
    lag_frequencies: list = None  # sine frequencies of the runs
    lag_excess: list = None     # measured mean of F over the DC transfer's, less one

    # bands
    output_poles: list = None   # tau_o(If) of the output mirror's own pole, absent in older fits
    band: str = "1m"            # band of the lpf tables above
    other_bands: dict = None    # band: {LPF_TABLES name: list} of the lpf runs in that band

    def __post_init__(self):
        self.check()

    def check(self):
        """Raises ModelError unless every table has its shape and holds finite numbers."""
        rows = len(self.divisors)
        if rows < 2:
            raise ModelError("the squarer needs runs at two divisors at least")
        if len(self.transfer) != rows or len(self.scale) != rows or len(self.offset) != rows:
            raise ModelError(f"transfer, scale and offset need one entry for each of the {rows} divisors")
        if any(len(row) != len(self.ratios) for row in self.transfer):
            raise ModelError(f"every row of transfer needs {len(self.ratios)} points, one a ratio")
        if len(self.time_constants) != len(self.filter_currents) or len(self.filter_currents) < 2:
            raise ModelError("tau needs two filter currents at least, and one value for each")
        if not len(self.output_gain) == len(self.divisor_gain) == len(self.gain_currents) >= 2:
            raise ModelError("the lpf gains need two currents at least, and one value of each gain for each")

        numbers = [*self.divisors, *self.ratios, *(value for row in self.transfer for value in row), *self.scale,
                   *self.offset, *self.filter_currents, *self.time_constants, *self.gain_currents, *self.output_gain,
                   *self.divisor_gain, self.floor]
        numbers += [value for value in (self.preset_output, self.preset_delay) if value is not None]
        lag = (self.lag_time, self.lag_span, self.lag_frequencies, self.lag_excess)
        if any(value is None for value in lag) and any(value is not None for value in lag):
            raise ModelError("the squarer lag needs its time, span, frequencies and excess together")
        if self.lag_time is not None:
            if not len(self.lag_frequencies) == len(self.lag_excess) >= 1:
                raise ModelError("the squarer lag needs one excess for each of its frequencies")
            numbers += [self.lag_time, self.lag_span, *self.lag_frequencies, *self.lag_excess]
        if self.output_poles is not None:
            if len(self.output_poles) != len(self.filter_currents):
                raise ModelError("the output pole needs one value for each filter current")
            numbers += self.output_poles
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
            raise ModelError("a parameter is not a finite number")
        for name in ("divisors", "ratios", "filter_currents", "gain_currents"):
            values = getattr(self, name)
            if any(later <= earlier for earlier, later in zip(values, values[1:])):
                raise ModelError(f"{name} must rise")
        if min(self.divisors) <= 0 or min(self.filter_currents) <= 0 or min(self.time_constants) <= 0:
            raise ModelError("divisors, filter currents and time constants must be positive")
        if min(self.output_gain) <= 0 or min(self.divisor_gain) <= 0 or self.floor < 0:
            raise ModelError("the lpf gains must be positive and the floor not negative")
        if self.lag_time is not None and not (self.lag_time > 0 and self.lag_span > 0 and min(self.lag_frequencies) > 0):
            raise ModelError("the squarer lag's time, span and frequencies must be positive")
        if self.output_poles is not None and min(self.output_poles) <= 0:
            raise ModelError("the output poles must be positive")

        # BANDS
        others = self.other_bands or {}
        if self.band not in BANDS or any(band not in BANDS or band == self.band for band in others):
            raise ModelError(f"the bands must be distinct and among {', '.join(BANDS)}")
        for band, given in others.items():
            if not isinstance(given, dict) or not {"time_constants", "output_gain", "divisor_gain"} <= given.keys() \
                    or given.keys() - set(LPF_TABLES):
                raise ModelError(f"the {band} band needs time_constants, output_gain and divisor_gain, "
                                 "and may have output_poles")
            self.in_band(band)

    def bands(self):
        return [self.band, *(self.other_bands or {})]

    def in_band(self, band):
        """The same fit with the lpf tables of the band in place, and no other band."""
        if band == self.band:
            return dataclasses.replace(self, other_bands=None)
        if band not in (self.other_bands or {}):
            raise ModelError(f"the fit of {self.corner} has no lpf runs in the {band} band")
        tables = {name: None for name in LPF_TABLES} | self.other_bands[band]
        return dataclasses.replace(self, **tables, band=band, other_bands=None)

    def save(self, path):
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            given = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise ModelError(f"{path}: cannot be read ({error})") from None
        names = {field.name for field in dataclasses.fields(cls)}
        if not isinstance(given, dict):
            raise ModelError(f"{path}: not a parameter file")
        if unknown := sorted(given.keys() - names):
            raise ModelError(f"{path}: unknown keys {', '.join(unknown)}")
        try:
            return cls(**given)
        except TypeError as error:
            raise ModelError(f"{path}: {error}") from None
