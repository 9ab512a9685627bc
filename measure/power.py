from .anchored import clock_periods
from .crossings import integral

COLUMNS = ("clk", "vdd", "vdda", "idd", "idda")


def mean_power(waveform, skip):
    periods = clock_periods(waveform, skip)
    start, end = periods[0].rise, periods[-1].end
    delivered = waveform["vdd"] * waveform["idd"] + waveform["vdda"] * waveform["idda"]
    return integral(waveform.time, delivered, start, end) / (end - start)
