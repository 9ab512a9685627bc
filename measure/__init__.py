from .errors import MeasureError
from .waveform import Waveform, read

__all__ = ["MeasureError", "Waveform", "read"]
