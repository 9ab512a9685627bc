import math

import numpy as np
import pytest

from measure import spectrum
from measure.errors import MeasureError

NS = 1e-9
POINTS = 64
SKIP = 2


def tone(bins, amplitude=1.0, harmonics=None, phase=0.3):
    k = np.arange(POINTS)
    values = amplitude * np.sin(2 * np.pi * bins * k / POINTS + phase)
    for order, dbc in (harmonics or {}).items():
        values += amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * order * bins * k / POINTS + 0.7 * order)
    return values


# spectrum of known sequences

@pytest.mark.parametrize("bins", [7, 31])
def test_pure_sine_is_clean(bins):
    found = spectrum.analyse(1.65 + tone(bins, 1.55), bins)

    assert found.sfdr_db > 100
    assert found.sndr_db > 100
    assert found.thd_db < -100


@pytest.mark.parametrize("bins", [7, 31])
def test_third_harmonic_reads_its_level(bins):
    found = spectrum.analyse(tone(bins, 1.2, {3: -60}), bins)

    assert found.sfdr_db == pytest.approx(60, abs=0.5)
    assert found.thd_db == pytest.approx(-60, abs=0.5)
    assert found.sndr_db == pytest.approx(60, abs=0.5)
    assert found.enob_bits == pytest.approx((60 - 1.76) / 6.02, abs=0.1)
    assert found.spur_order == 3


@pytest.mark.parametrize("second, third, order", [(-50, -70, 2), (-70, -50, 3)])
def test_largest_spur_is_named(second, third, order):
    found = spectrum.analyse(tone(31, 1.0, {2: second, 3: third}), 31)

    assert found.spur_order == order
    assert found.sfdr_db == pytest.approx(50, abs=0.05)
    expected_thd = 10 * math.log10(10 ** (second / 10) + 10 ** (third / 10))
    assert found.thd_db == pytest.approx(expected_thd, abs=0.05)


def test_half_the_harmonic_gains_six_db():
    full = spectrum.analyse(tone(7, 1.0, {5: -40}), 7)
    half = spectrum.analyse(tone(7, 1.0, {5: -40 - 20 * math.log10(2)}), 7)

    assert full.spur_order == half.spur_order == 5
    assert half.sfdr_db - full.sfdr_db == pytest.approx(20 * math.log10(2), abs=0.01)


def test_high_order_spur_counts_in_sndr_and_not_in_thd():
    found = spectrum.analyse(tone(31, 1.0, {3: -50, 11: -50}), 31)

    assert found.thd_db == pytest.approx(-50, abs=0.01)
    assert found.sfdr_db == pytest.approx(50, abs=0.01)
    assert found.sndr_db == pytest.approx(50 - 10 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("cycles, bins", [(31.0, 31), (6.996, 7), (7.004, 7)])
def test_coherent_cycles_round(cycles, bins):
    assert spectrum.coherent_bins(cycles, POINTS) == bins


@pytest.mark.parametrize("cycles, words", [
    (7.3, "not coherent"), (8.0, "repeat"), (32.0, "repeat"), (0.0, "repeat"), (float("nan"), "not coherent"),
])
def test_incoherent_or_repeating_record_fails(cycles, words):
    with pytest.raises(MeasureError, match=words):
        spectrum.coherent_bins(cycles, POINTS)


def test_short_or_garbled_sequence_fails():
    with pytest.raises(MeasureError):
        spectrum.analyse(tone(7)[:10], 7)
    garbled = tone(7)
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        spectrum.analyse(garbled, 7)


# the sampling bench's file

def window(time, starts, ends, values, elsewhere):
    """values[k] from starts[k] to ends[k], elsewhere outside, with 1 ps steps."""
    points, levels = [0.0], [elsewhere]
    for start, end, value in zip(starts, ends, values):
        points += [start - 1e-12, start, end, end + 1e-12]
        levels += [elsewhere, value, value, elsewhere]
    points.append(time[-1] + 1.0)
    levels.append(elsewhere)
    return np.interp(time, points, levels)


def sampling_columns(waves, held, converted, bins=31.0, periods=POINTS + SKIP + 2, reset_start=0.25,
                     reset_end=0.45):
    clock = waves.ClockPhases(periods=periods, step=50e-12)
    columns = clock.columns()
    time = columns["time"]
    vdda = clock.vdda
    rises = np.array(clock.clock_rises())
    falls = np.array(clock.clock_falls())
    period = clock.period

    # held values in the gap after phase 1 opens, converter values before each reset
    first = SKIP
    count = len(held)
    # the gaps run from 0.3 ns to 1.5 ns after each clock edge, so both nodes are read 0.9 ns after it
    columns["vsamp"] = window(
        time, falls[first:first + count] + 0.8 * NS, falls[first:first + count] + 1.0 * NS, held, 9.0
    )
    columns["vout"] = window(
        time, rises[first + 1:first + 1 + count] + 0.8 * NS, rises[first + 1:first + 1 + count] + 1.0 * NS,
        converted, -9.0,
    )
    reset_points, reset_levels = [0.0], [0.0]
    for rise in rises[:-1]:
        reset_points += [rise + reset_start * period - 0.1 * NS, rise + reset_start * period + 0.1 * NS,
                         rise + reset_end * period - 0.1 * NS, rise + reset_end * period + 0.1 * NS]
        reset_levels += [0.0, vdda, vdda, 0.0]
    reset_points.append(time[-1] + 1.0)
    reset_levels.append(0.0)
    columns["reset"] = np.interp(time, reset_points, reset_levels)

    frequency = bins / (POINTS * period)
    columns["generator"] = 1.65 + 1.55 * np.sin(2 * np.pi * frequency * (time - rises[0]) + 0.4)
    return columns


def write_sampling(waves, directory, columns):
    waves.write(directory / "sampling.txt", columns)


def test_sampling_reads_both_nodes(waves, tmp_path, measure):
    held = 1.65 + tone(31, 1.5, {3: -60})
    converted = 1.65 + tone(31, 0.7, {2: -45, 3: -70})
    write_sampling(waves, tmp_path, sampling_columns(waves, held, converted))

    result = measure("sampling", tmp_path, "--skip", str(SKIP))

    assert result.code == 0, result.stderr
    figures = result.figures
    assert figures["held_sfdr_db"] == pytest.approx(60, abs=0.05)
    assert figures["held_spur_order"] == 3
    assert figures["sfdr_db"] == pytest.approx(45, abs=0.05)
    assert figures["spur_order"] == 2
    assert figures["input_bins"] == 31
    assert figures["nonoverlap_min_ns"] == pytest.approx(1.2, abs=1e-3)


def test_sampling_at_low_frequency(waves, tmp_path, measure):
    held = 1.65 + tone(7, 1.5, {5: -55})
    converted = 1.65 + tone(7, 0.7, {3: -65})
    write_sampling(waves, tmp_path, sampling_columns(waves, held, converted, bins=7.0))

    result = measure("sampling", tmp_path, "--skip", str(SKIP))

    assert result.code == 0, result.stderr
    assert result.figures["input_bins"] == 7
    assert result.figures["held_sfdr_db"] == pytest.approx(55, abs=0.05)
    assert result.figures["held_spur_order"] == 5
    assert result.figures["sfdr_db"] == pytest.approx(65, abs=0.05)


def assert_refused(result, *words):
    assert result.code == 1
    assert result.stdout == ""
    for word in words:
        assert word in result.stderr


@pytest.mark.parametrize("count, options, words", [
    (POINTS, {"bins": 30.6}, ["not coherent"]),
    (40, {"periods": 44}, ["65 needed"]),
    (POINTS, {"reset_end": 0.58}, ["reset is on", "as phase 2 closes"]),
    (POINTS, {"reset_start": 0.02}, ["as the converter's node is read"]),
])
def test_broken_sampling_file_fails(waves, tmp_path, measure, count, options, words):
    held = (1.65 + tone(31, 1.5))[:count]
    write_sampling(waves, tmp_path, sampling_columns(waves, held, held, **options))

    assert_refused(measure("sampling", tmp_path, "--skip", str(SKIP)), *words)


def test_closing_gate_on_the_move_fails(waves, tmp_path, measure):
    held = 1.65 + tone(31, 1.5)
    columns = sampling_columns(waves, held, held)
    # g2n creeps up from its off rail from the first edge, as a gate that couples in before it crosses
    columns["g2n"] = np.where(columns["g2n"] < 0.5 * 3.3, np.maximum(columns["g2n"], 0.05), columns["g2n"])
    write_sampling(waves, tmp_path, columns)

    assert_refused(measure("sampling", tmp_path, "--skip", str(SKIP)), "before phase 2 closes")


def test_garbled_sampling_file_fails(waves, tmp_path, command):
    held = 1.65 + tone(31, 1.5)
    write_sampling(waves, tmp_path, sampling_columns(waves, held, held))
    path = tmp_path / "sampling.txt"
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    fields[9] = "1.2.3"
    lines[500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")

    assert_refused(command("sampling", tmp_path, "--skip", str(SKIP)), "non-numeric")


def test_missing_reset_column_fails(waves, tmp_path, measure):
    held = 1.65 + tone(31, 1.5)
    columns = sampling_columns(waves, held, held)
    del columns["reset"]
    write_sampling(waves, tmp_path, columns)

    assert_refused(measure("sampling", tmp_path, "--skip", str(SKIP)), "reset")


# the DC deck's file

LEVELS = 17
VDDA = 3.3


def dc_columns(waves, held_of, step=(1.15, 2.15), moved=0.026, pd_rises=True):
    periods = SKIP + 2 * LEVELS + 5
    clock = waves.ClockPhases(periods=periods, step=50e-12)
    columns = clock.columns()
    time = columns["time"]
    rises = np.array(clock.clock_rises())
    falls = np.array(clock.clock_falls())

    # each level from the rise of its first period, read in the gap of its second
    sources = np.linspace(0, VDDA, LEVELS)
    points, values = [0.0], [sources[0]]
    for level in range(1, LEVELS):
        at = rises[SKIP + 2 * level]
        points += [at, at + 1 * NS]
        values += [sources[level - 1], sources[level]]
    powerdown = rises[SKIP + 2 * LEVELS] + 0.75 * clock.period
    end = float(time[-1])
    points += [powerdown + 1 * NS, powerdown + 2 * NS, end - 8 * NS, end - 7 * NS, end + 1.0]
    values += [sources[-1], step[0], step[0], step[1], step[1]]
    generator = np.interp(time, points, values)

    held_points, held_values = [0.0], [0.0]
    for level in range(LEVELS):
        for repeat in range(2):
            fall = falls[SKIP + 2 * level + repeat]
            held_points += [fall + 0.8 * NS, fall + 1.0 * NS]
            held_values += [held_of(sources[level]) + (2e-4 if repeat == 0 else 0.0)] * 2
    vsamp = np.interp(time, held_points, held_values)
    after = time > powerdown
    vsamp[after] = 1.0 + moved * (generator[after] - step[0])

    pd = np.where((time > 1 * NS) & (time < powerdown), 0.0, 1.8) if pd_rises else np.where(time > 1 * NS, 0.0, 1.8)
    columns.update(pd=pd, generator=generator, vin=generator, vsamp=vsamp)
    return columns


def test_dc_line_and_feedthrough(waves, tmp_path, measure):
    def held_of(source):
        return -0.08 + 1.06 * source + 0.004 * (source - 1.65) ** 2

    waves.write(tmp_path / "sampling_dc.txt", dc_columns(waves, held_of))

    result = measure("sampling_dc", tmp_path, "--skip", str(SKIP))

    assert result.code == 0, result.stderr
    figures = result.figures
    sources = np.linspace(0, VDDA, LEVELS)
    gain, offset = np.polyfit(sources, held_of(sources), 1)
    residual = held_of(sources) - (gain * sources + offset)
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, abs=0.01)
    assert figures["gain_error_pct"] == pytest.approx((gain - 1) * 100, abs=0.001)
    assert figures["residual_max_mv"] == pytest.approx(np.abs(residual).max() * 1e3, abs=0.01)
    assert figures["error_low_mv"] == pytest.approx((held_of(0.0)) * 1e3, abs=0.01)
    assert figures["error_high_mv"] == pytest.approx((held_of(VDDA) - VDDA) * 1e3, abs=0.01)
    assert figures["error_max_mv"] == pytest.approx(abs(held_of(VDDA) - VDDA) * 1e3, abs=0.01)
    assert figures["settling_max_mv"] == pytest.approx(0.2, abs=0.001)
    assert figures["feedthrough_pct"] == pytest.approx(2.6, abs=0.001)


def test_dc_largest_error_at_either_end(waves, tmp_path, measure):
    waves.write(tmp_path / "sampling_dc.txt", dc_columns(waves, lambda source: 1.02 * source - 0.12))

    result = measure("sampling_dc", tmp_path, "--skip", str(SKIP))

    assert result.code == 0, result.stderr
    assert result.figures["error_max_mv"] == pytest.approx(120, abs=0.01)
    assert result.figures["error_high_mv"] == pytest.approx((0.02 * VDDA - 0.12) * 1e3, abs=0.01)
    assert result.figures["gain_error_pct"] == pytest.approx(2, abs=0.001)
    assert result.figures["residual_max_mv"] == pytest.approx(0, abs=0.01)


def test_dc_without_powerdown_fails(waves, tmp_path, measure):
    waves.write(tmp_path / "sampling_dc.txt", dc_columns(waves, lambda source: source, pd_rises=False))

    assert_refused(measure("sampling_dc", tmp_path, "--skip", str(SKIP)), "pd never rises")


def test_dc_without_step_fails(waves, tmp_path, measure):
    waves.write(tmp_path / "sampling_dc.txt", dc_columns(waves, lambda source: source, step=(1.5, 1.7)))

    assert_refused(measure("sampling_dc", tmp_path, "--skip", str(SKIP)), "no single step")
