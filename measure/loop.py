from dataclasses import dataclass

import numpy as np

from .crossings import FALLING, RISING, crossings
from .errors import MeasureError

CORE = ("clk", "pd", "sense1", "sense2", "d1", "d2", "drive1", "drive2")
ANALOG = ("x1n", "x1p", "x2n", "x2p", "g1n", "g1p", "g2n", "g2p")

# the deck's clock edges: steady handovers at the third falling and fourth rising edge, and a late
# own gate after the fourth falling and fifth rising edge
STEADY_FALL, STEADY_RISE = 2, 3
LATE_FALL, LATE_RISE = 3, 4


@dataclass
class Kind:
    """A phase generator's inner nodes, each a column of the block decks with the expression that
    gives it from the generator's nets; every column rises as its stage turns on."""

    name: str
    marks: tuple
    probes: dict

    @property
    def columns(self):
        return tuple(self.probes)


# the arbiter nodes are low for a granted request and the nand latch's set nodes low while they set,
# so both are written inverted
KINDS = (
    Kind("arbiter", ("arbiter1", "arbiter2", "enable1", "enable2", "clk_ib"), {
        "clock_inverted": "clkb", "clock_buffered": "clk_i", "clock_reinverted": "clk_ib",
        "enable1": "enable1", "enable2": "enable2", "request1": "-arbiter1", "request2": "-arbiter2",
    }),
    Kind("nand_latch", ("set1", "set2", "c1", "c2", "r1", "r2"), {
        "clock_inverted": "clkb", "clock_buffered": "clk_i", "set1": "-set1", "set2": "-set2",
        "request1": "r1", "request2": "r2", "cross1": "c1", "cross2": "c2",
    }),
)


def kind_of(nets):
    """The kind of phase generator whose schematic has these inner nets."""
    found = [kind for kind in KINDS if set(kind.marks) <= set(nets)]
    if len(found) != 1:
        raise MeasureError(f"a phase generator with the nets {', '.join(sorted(nets))} is of no known kind")
    return found[0]


def probe_lines(kind, path):
    """The deck's save lines and the control lines that write each column of a kind, from the nets
    under the instance path (xdut.xgenerator_ in the extracted top, xgenerator. in a subcircuit)."""
    saves = []
    lets = []
    for column, net in kind.probes.items():
        inverted = net.startswith("-")
        node = f"v({path}{net.lstrip('-')})"
        saves.append(f".save {node}")
        lets.append(f"let {column} = {'v(vdd) - ' if inverted else ''}{node}")
    return saves, lets


def columns(kind):
    return ("vdd", "vdda") + CORE + ANALOG + kind.columns


class Edges:
    def __init__(self, waveform):
        self.waveform = waveform
        core = 0.5 * float(np.median(waveform["vdd"]))
        analog = 0.5 * float(np.median(waveform["vdda"]))
        names = [name for name in waveform.names if name not in ("time", "vdd", "vdda")]
        self.levels = {name: analog if name in ANALOG else core for name in names}
        self.found = {
            name: crossings(waveform.time, waveform[name], level) for name, level in self.levels.items()
        }

    def after(self, name, direction, instant):
        found = self.found[name].first_after(instant, direction)
        if found is None:
            word = "rising" if direction == RISING else "falling"
            raise MeasureError(f"{self.waveform.path}: no {word} crossing of {name} after {instant:.6g} s")
        return found

    def nth(self, name, direction, index):
        found = self.found[name]
        times = found.rising() if direction == RISING else found.falling()
        if index < 0 or times.size <= index:
            raise MeasureError(f"{self.waveform.path}: {name} has {times.size} such edges, not {index + 1}")
        return float(times[index])

    def transition(self, name, direction, middle):
        # 10 % to 90 % of the swing about the 50 % crossing at middle
        swing = 2 * self.levels[name]
        low = crossings(self.waveform.time, self.waveform[name], 0.1 * swing)
        high = crossings(self.waveform.time, self.waveform[name], 0.9 * swing)
        first, last = (low, high) if direction == RISING else (high, low)
        before = first.times[(first.directions == direction) & (first.times <= middle)]
        end = last.first_after(middle, direction)
        if before.size == 0 or end is None:
            raise MeasureError(f"{self.waveform.path}: {name} has no whole edge at {middle:.6g} s")
        return end - float(before[-1])


def _path(edges, figures, phase, start, turn_on):
    # from a request edge through the chain, both shifters and both buffers to the sensed gate
    drive, xn, xp = f"drive{phase}", f"x{phase}n", f"x{phase}p"
    gn, gp, sensed = f"g{phase}n", f"g{phase}p", f"d{phase}"
    edge = FALLING if turn_on else RISING
    prefix = f"phase{phase}_"

    drive_time = edges.after(drive, edge, start)
    figures[prefix + ("chain_on_ps" if turn_on else "chain_off_ps")] = drive_time - start
    xn_time = edges.after(xn, edge, drive_time)
    xp_time = edges.after(xp, edge, drive_time)
    word = "fall" if turn_on else "rise"
    figures[prefix + f"shifter_n_{word}_ps"] = xn_time - drive_time
    figures[prefix + f"shifter_p_{word}_ps"] = xp_time - drive_time

    gn_edge, gp_edge = (RISING, FALLING) if turn_on else (FALLING, RISING)
    gn_time = edges.after(gn, gn_edge, xn_time)
    gp_time = edges.after(gp, gp_edge, xp_time)
    state = "on" if turn_on else "off"
    figures[prefix + f"buffer_n_{state}_ps"] = gn_time - xn_time
    figures[prefix + f"buffer_p_{state}_ps"] = gp_time - xp_time
    figures[prefix + f"gate_n_{'rise' if turn_on else 'fall'}_ps"] = edges.transition(gn, gn_edge, gn_time)
    figures[prefix + f"gate_p_{'fall' if turn_on else 'rise'}_ps"] = edges.transition(gp, gp_edge, gp_time)

    sensed_time = edges.after(sensed, -gn_edge, gn_time)
    figures[prefix + ("sense_fall_ps" if turn_on else "sense_rise_ps")] = sensed_time - gn_time


def _clocks(edges, seconds, kind, edge, direction):
    # each clock node is the inverse of the one before it, named by its own edge
    word = {RISING: "rise", FALLING: "fall"}
    inverted = edges.after("clock_inverted", -direction, edge)
    seconds[f"clock_inverted_{word[-direction]}_ps"] = inverted - edge
    buffered = edges.after("clock_buffered", direction, inverted)
    seconds[f"clock_buffered_{word[direction]}_ps"] = buffered - inverted
    if kind.name == "arbiter":
        reinverted = edges.after("clock_reinverted", -direction, buffered)
        seconds[f"clock_reinverted_{word[-direction]}_ps"] = reinverted - buffered
        return inverted, buffered, reinverted
    return inverted, buffered, None


def _set(edges, seconds, kind, phase, seen):
    """The request made after the other gate is seen low, through the set node where there is one."""
    request = f"request{phase}"
    if kind.name == "arbiter":
        made = edges.after(request, RISING, seen)
        seconds[f"phase{phase}_latch_set_ps"] = made - seen
        return made
    asserted = edges.after(f"set{phase}", RISING, seen)
    seconds[f"phase{phase}_set_sense_ps"] = asserted - seen
    made = edges.after(request, RISING, asserted)
    seconds[f"phase{phase}_latch_flip_ps"] = made - asserted
    crossed = edges.after(f"cross{phase}", FALLING, made)
    seconds[f"phase{phase}_cross_fall_ps"] = crossed - made
    return made


def _withdrawn(edges, seconds, kind, phase, clock):
    withdrawn = edges.after(f"request{phase}", FALLING, clock)
    seconds[f"phase{phase}_latch_reset_ps"] = withdrawn - clock
    if kind.name == "nand_latch":
        crossed = edges.after(f"cross{phase}", RISING, withdrawn)
        seconds[f"phase{phase}_cross_rise_ps"] = crossed - withdrawn
    return withdrawn


def delays(waveform, kind):
    """The model's loop delays in ps, from the block deck with the loop cut at the sensing inputs."""
    edges = Edges(waveform)
    seconds = {}

    # phase 1 off and phase 2 on at a falling clk edge; request 1 is reset on the inverted clock
    fall = edges.nth("clk", FALLING, STEADY_FALL)
    inverted, buffered, _ = _clocks(edges, seconds, kind, fall, FALLING)
    withdrawn = _withdrawn(edges, seconds, kind, 1, inverted)
    _path(edges, seconds, 1, withdrawn, turn_on=False)
    seen = edges.after("sense1", RISING, fall)
    made = _set(edges, seconds, kind, 2, seen)
    _path(edges, seconds, 2, made, turn_on=True)
    if kind.name == "arbiter":
        seconds["phase1_enable_close_ps"] = edges.after("enable1", FALLING, inverted) - inverted
        seconds["phase2_enable_open_ps"] = edges.after("enable2", RISING, buffered) - buffered

    # phase 2 off and phase 1 on at a rising clk edge; request 2 is reset on the buffered clock
    rise = edges.nth("clk", RISING, STEADY_RISE)
    if rise < fall:
        raise MeasureError(f"{waveform.path}: the steady rising clk edge comes before the falling one")
    inverted, buffered, reinverted = _clocks(edges, seconds, kind, rise, RISING)
    withdrawn = _withdrawn(edges, seconds, kind, 2, buffered)
    _path(edges, seconds, 2, withdrawn, turn_on=False)
    seen = edges.after("sense2", RISING, rise)
    made = _set(edges, seconds, kind, 1, seen)
    _path(edges, seconds, 1, made, turn_on=True)
    if kind.name == "arbiter":
        seconds["phase1_enable_open_ps"] = edges.after("enable1", RISING, reinverted) - reinverted
        seconds["phase2_enable_close_ps"] = edges.after("enable2", FALLING, rise) - rise

    # own gate seen high only after the clock edge
    for phase, direction, index in ((1, FALLING, LATE_FALL), (2, RISING, LATE_RISE)):
        edge = edges.nth("clk", direction, index)
        reset_clock = "clock_inverted" if phase == 1 else "clock_buffered"
        clock = edges.after(reset_clock, RISING, edge)
        seen = edges.after(f"sense{phase}", FALLING, edge)
        if seen < clock:
            raise MeasureError(f"{waveform.path}: gate {phase} was seen high before the clock edge at {edge:.6g} s")
        withdrawn = edges.after(f"request{phase}", FALLING, seen)
        seconds[f"phase{phase}_latch_release_ps"] = withdrawn - seen

    # pd clears a set request
    pd = edges.nth("pd", RISING, edges.found["pd"].rising().size - 1)
    seconds["pd_clear_ps"] = edges.after("request1", FALLING, pd) - pd

    return {name: value * 1e12 for name, value in sorted(seconds.items())}


def handovers(analysis):
    """Mean non-overlap at the rising and at the falling clk edges, in seconds."""
    nonoverlaps = np.asarray(analysis.nonoverlaps, dtype=float)
    if nonoverlaps.size < 2 or nonoverlaps.size % 2:
        raise MeasureError(f"{nonoverlaps.size} handovers, not whole periods")
    return {"rise": float(nonoverlaps[0::2].mean()), "fall": float(nonoverlaps[1::2].mean())}


def largest_difference(model, circuit):
    """Largest difference between the model's and the circuit's handover non-overlaps."""
    keys = sorted(circuit)
    if sorted(model) != keys or not keys:
        raise MeasureError(f"model points {sorted(model)} and circuit points {keys} differ")
    return max(abs(model[key] - circuit[key]) for key in keys)
