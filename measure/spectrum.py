import math
from dataclasses import dataclass

import numpy as np

from .errors import MeasureError

COHERENCE_TOLERANCE = 0.01
THD_ORDERS = range(2, 11)


@dataclass
class Spectrum:
    sfdr_db: float
    thd_db: float
    sndr_db: float
    enob_bits: float
    spur_order: int


def folded_bin(order, bins, points):
    position = (order * bins) % points
    return min(position, points - position)


def coherent_bins(cycles, points):
    """Whole input cycles in the record, which must share no factor with the number of samples."""
    if not np.isfinite(cycles) or not abs(cycles - round(cycles)) <= COHERENCE_TOLERANCE:
        raise MeasureError(f"input not coherent: {cycles:.4f} cycles in {points} samples")
    bins = int(round(cycles))
    if not 0 < bins < points // 2 or math.gcd(bins, points) != 1:
        raise MeasureError(f"{bins} cycles in {points} samples repeat the same sample phases")
    return bins


def analyse(samples, bins):
    samples = np.asarray(samples, dtype=float)
    points = samples.size
    if points < 16 or points % 2:
        raise MeasureError(f"{points} samples, an even number of at least 16 needed")
    if not np.isfinite(samples).all():
        raise MeasureError("a sample is not a finite number")
    coherent_bins(bins, points)

    # one-sided power of each bin; the bin at half the sample rate has no mirror
    power = np.abs(np.fft.rfft(samples)) ** 2 / points**2
    power[1:points // 2] *= 2

    fundamental = power[bins]
    others = power.copy()
    others[[0, bins]] = 0
    spur_bin = int(np.argmax(others))
    if not fundamental > 0 or not others[spur_bin] > 0:
        raise MeasureError("the record has no fundamental or no spur to compare it with")

    harmonics = sum(power[folded_bin(order, bins, points)] for order in THD_ORDERS)
    sndr = 10 * math.log10(fundamental / others.sum())
    spur_order = next(
        order for order in range(2, points // 2 + 1) if folded_bin(order, bins, points) == spur_bin
    )
    return Spectrum(
        sfdr_db=10 * math.log10(fundamental / others[spur_bin]),
        thd_db=10 * math.log10(harmonics / fundamental),
        sndr_db=sndr,
        enob_bits=(sndr - 1.76) / 6.02,
        spur_order=spur_order,
    )
