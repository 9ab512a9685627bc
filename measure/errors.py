class MeasureError(Exception):
    """A waveform that gives no figure."""
