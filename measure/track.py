import numpy as np

from .crossings import FALLING, RISING, crossings, value_at
from .errors import MeasureError

COLUMNS = ("vdda", "g1n", "g1p", "vin", "vsamp")

OPEN_MARGIN = 0.05


def track_errors(waveform, analysis):
    time = waveform.time
    vdda = waveform["vdda"]
    nmos = crossings(time, waveform["g1n"], (1 - OPEN_MARGIN) * vdda)
    pmos = crossings(time, waveform["g1p"], OPEN_MARGIN * vdda)

    instants = []
    for period in analysis.periods:
        candidates = []
        leaving = nmos.first_after(period.high["g1n"], FALLING)
        if leaving is not None and leaving <= period.low["g1n"]:
            candidates.append(leaving)
        leaving = pmos.first_after(period.high["g1p"], RISING)
        if leaving is not None and leaving <= period.low["g1p"]:
            candidates.append(leaving)
        if not candidates:
            raise MeasureError(
                f"{waveform.path}: phase 1 in the period at {period.rise:.6g} s: "
                "neither g1n nor g1p comes within 5 % of vdda of its on rail"
            )
        instants.append(min(candidates))

    difference = waveform["vsamp"] - waveform["vin"]
    return np.abs(value_at(time, difference, instants))
