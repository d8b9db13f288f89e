from .figures import converter, squarer
from .waveform import MeasureError, read

__all__ = ["MeasureError", "converter", "read", "squarer"]
