import numpy as np

from .crossings import FALLING, crossings
from .errors import MeasureError
from .powerdown import phase_intervals

COLUMNS = ("clk", "pd", "vdd", "vdda", "g1n", "g1p", "g2n", "g2p")


def releases(waveform):
    """For each fall of pd: the rising clk edges before the first switch turns on, and that switch's phase."""
    time = waveform.time
    threshold = 0.5 * waveform["vdd"]
    pd = crossings(time, waveform["pd"], threshold)
    clock_rises = crossings(time, waveform["clk"], threshold).rising()
    phases = phase_intervals(waveform)
    starts = np.array([start for start, _, _ in phases])

    found = []
    for fall in pd.falling():
        later = np.flatnonzero(starts > fall)
        if not later.size:
            raise MeasureError(f"{waveform.path}: no switch turns on after pd falls at {fall:.6g} s")
        start, _, phase = phases[later[0]]
        next_rise = pd.first_after(fall)
        if next_rise is not None and next_rise < start:
            raise MeasureError(
                f"{waveform.path}: pd rises again at {next_rise:.6g} s before any switch turns on "
                f"after its fall at {fall:.6g} s"
            )
        edges = int(np.count_nonzero((clock_rises > fall) & (clock_rises < start)))
        found.append((edges, phase))
    if not found:
        raise MeasureError(f"{waveform.path}: pd never falls")
    return found
