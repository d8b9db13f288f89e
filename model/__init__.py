from .parameters import ModelError, Parameters, RangeWarning
from . import fit, loop, spice

__all__ = ["ModelError", "Parameters", "RangeWarning", "fit", "loop", "spice"]
