import numpy as np

from .errors import MeasureError

COLUMNS = ("vdda", "g1n", "g1p", "g2n", "g2p", "vin", "vout", "vsamp", "i_vin", "i_vout")

ON_MARGIN = 0.05
MINIMUM_CURRENT = 20e-6
BINS = 20
MINIMUM_BINS = 18

# pin and pin current of each switch
SWITCHES = {1: ("vin", "i_vin"), 2: ("vout", "i_vout")}


def on_resistance(waveform, switch):
    pin, current_name = SWITCHES[switch]
    vdda = waveform["vdda"]
    voltage = waveform[pin]
    current = waveform[current_name]

    on = (waveform[f"g{switch}n"] > (1 - ON_MARGIN) * vdda) & (waveform[f"g{switch}p"] < ON_MARGIN * vdda)
    used = on & (vdda > 0) & (voltage >= 0) & (voltage <= vdda) & (np.abs(current) >= MINIMUM_CURRENT)
    if not used.any():
        raise MeasureError(
            f"{waveform.path}: switch {switch}: no sample is on with {pin} in 0 to vdda and at least 20 uA"
        )

    # input range coverage
    bins = np.minimum((BINS * voltage[used] / vdda[used]).astype(int), BINS - 1)
    covered = np.unique(bins).size
    if covered < MINIMUM_BINS:
        raise MeasureError(
            f"{waveform.path}: switch {switch}: samples cover {covered} of {BINS} bins "
            f"of the 0 to vdda range of {pin}, at least {MINIMUM_BINS} needed"
        )

    resistance = (voltage[used] - waveform["vsamp"][used]) / current[used]
    return float(resistance.max())
