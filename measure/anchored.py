from dataclasses import dataclass, field

import numpy as np

from .crossings import FALLING, RISING, crossings
from .errors import MeasureError

GATES = ("g1n", "g1p", "g2n", "g2p")
COLUMNS = ("clk", "vdd", "vdda") + GATES

# gate directions in the clock high time
HIGH_TIME_DIRECTION = {"g1n": RISING, "g1p": FALLING, "g2n": FALLING, "g2p": RISING}

RUNT_MARGIN = 0.1
WORD = {RISING: "rising", FALLING: "falling"}


@dataclass
class Period:
    rise: float
    fall: float
    end: float
    high: dict = field(default_factory=dict)
    low: dict = field(default_factory=dict)


@dataclass
class PhaseAnalysis:
    periods: list
    nonoverlaps: list
    skews: list
    turnoff_orders: list


def clock_periods(waveform, skip):
    clock = crossings(waveform.time, waveform["clk"], 0.5 * waveform["vdd"])
    rises = clock.rising()
    falls = clock.falling()
    if rises.size < skip + 2:
        raise MeasureError(
            f"{waveform.path}: clk has {rises.size} rising edges, "
            f"so no whole clock period is left after skipping {skip}"
        )

    periods = []
    for rise, end in zip(rises[skip:-1], rises[skip + 1:]):
        inside = falls[(falls >= rise) & (falls < end)]
        if inside.size != 1:
            raise MeasureError(
                f"{waveform.path}: clk has {inside.size} falling edges in the period at {rise:.6g} s"
            )
        periods.append(Period(float(rise), float(inside[0]), float(end)))
    return periods


def analyse(waveform, skip):
    periods = clock_periods(waveform, skip)
    threshold = 0.5 * waveform["vdda"]
    gates = {gate: crossings(waveform.time, waveform[gate], threshold) for gate in GATES}

    for period in periods:
        _take_crossings(waveform, gates, period, "high", period.rise, period.fall, 1)
        _take_crossings(waveform, gates, period, "low", period.fall, period.end, -1)
    _check_runts(waveform, gates, periods[0].rise, periods[-1].end)

    # handovers and skews
    nonoverlaps = []
    skews = []
    turnoff_orders = []
    for period in periods:
        high, low = period.high, period.low
        nonoverlaps.append(min(high["g1n"], high["g1p"]) - max(high["g2n"], high["g2p"]))
        nonoverlaps.append(min(low["g2n"], low["g2p"]) - max(low["g1n"], low["g1p"]))
        # the loop senses only the nmos gate, so the off-going nmos gate should cross after its pmos gate
        turnoff_orders.append(high["g2n"] - high["g2p"])
        turnoff_orders.append(low["g1n"] - low["g1p"])
        for times in (high, low):
            skews.append(abs(times["g1n"] - times["g1p"]))
            skews.append(abs(times["g2n"] - times["g2p"]))

    return PhaseAnalysis(periods, nonoverlaps, skews, turnoff_orders)


def _take_crossings(waveform, gates, period, half, start, end, sign):
    times = getattr(period, half)
    for gate in GATES:
        found = gates[gate].between(start, end)
        expected = sign * HIGH_TIME_DIRECTION[gate]
        for direction, wanted in ((expected, 1), (-expected, 0)):
            count = int(np.count_nonzero(found.directions == direction))
            if count != wanted:
                plural = "" if count == 1 else "s"
                raise MeasureError(
                    f"{waveform.path}: gate {gate}: {count} {WORD[direction]} crossing{plural} "
                    f"in the clock {half} time at {start:.6g} s"
                )
        times[gate] = float(found.times[0])


def _check_runts(waveform, gates, start, end):
    time = waveform.time
    vdda = waveform["vdda"]
    for gate in GATES:
        values = waveform[gate]
        edges = gates[gate]
        for position in np.flatnonzero((edges.times >= start) & (edges.times < end)):
            if position + 1 >= edges.times.size:
                continue
            begin, finish = edges.times[position], edges.times[position + 1]
            first = np.searchsorted(time, begin, side="right")
            last = np.searchsorted(time, finish, side="left")
            level = values[first:last]
            rail = vdda[first:last]

            if edges.directions[position] == RISING:
                side, reached = "high", np.any(level > (1 - RUNT_MARGIN) * rail)
                extreme = f"peak {level.max():.4g} V" if level.size else "no sample"
            else:
                side, reached = "low", np.any(level < RUNT_MARGIN * rail)
                extreme = f"dip {level.min():.4g} V" if level.size else "no sample"
            if not reached:
                raise MeasureError(
                    f"{waveform.path}: gate {gate}: runt {side} level from {begin:.6g} s to {finish:.6g} s "
                    f"({extreme}), not within 10 % of vdda of the rail"
                )
