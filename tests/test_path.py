import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from cestra import leakage_bench, measure, path

CASES = Path(__file__).parent / "cases"
FAST = leakage_bench.Mode(1)
SLOW = leakage_bench.Mode(0)
UNIT = -31.25e-6
UPDATE = 0.6e-9
SAMPLE = -1.1e-9
EDGE = 5.15e-9
PIN_DELAY = 20e-12


def ideal(unit_currents=(UNIT,) * 4, update=UPDATE, sample=SAMPLE):
    return path.PathParameters(
        unit_currents=tuple(unit_currents),
        zero_code_current=-2 * UNIT,
        update_delays=((update, update),) * 4,
        update_centroids=((update, update),) * 4,
        sampling_instants=((sample, sample),) * 4,
        tap_gains=(1.0,) * 4,
        thresholds=path.IDEAL_THRESHOLDS,
        clock_edge=EDGE,
        pin_delay=PIN_DELAY,
    )


def sampled(mode, sample=SAMPLE):
    """The 128 pin samples, their quantized levels and the two tone coefficients, by DFT."""
    omega = 2 * math.pi * mode.tone
    instants = EDGE + np.arange(128) * mode.period + sample
    samples = path.pin_peak() * np.sin(omega * (instants - PIN_DELAY))
    levels = np.array([[value > threshold for threshold in path.IDEAL_THRESHOLDS] for value in samples])
    bin_ = leakage_bench.TONE_BINS
    return samples, levels, np.fft.fft(samples)[bin_] * 2 / 128, np.fft.fft(levels.sum(axis=1))[bin_] * 2 / 128


def closed_form(mode, unit=UNIT, update=UPDATE, sample=SAMPLE):
    """Quantizer describing function over the 128 samples, NRZ sinc and the delay 1.5 T + update - sample."""
    omega = 2 * math.pi * mode.tone
    _, _, pins, code = sampled(mode, sample)
    describing = 0.25 * code / pins
    half = omega * mode.period / 2
    return (unit / 0.25) * describing * (math.sin(half) / half) * cmath.exp(
        -1j * omega * (1.5 * mode.period + update - sample))


@pytest.mark.parametrize("mode", [FAST, SLOW])
def test_ideal_path_gives_the_closed_form(mode):
    gain = path.tone_gain(ideal(), mode)
    expected = closed_form(mode)
    assert gain == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("mode", [FAST, SLOW])
def test_ideal_path_magnitude_and_delay(mode):
    gain = path.tone_gain(ideal(), mode)
    # -1 dBFS on the 5-level quantizer, continuous describing function, and the NRZ sinc
    assert abs(gain) == pytest.approx(125e-6 * 1.0715 * 0.9382, rel=0.02)
    delay = path.path_delay(gain, mode)
    assert delay == pytest.approx(1.5 * mode.period + UPDATE - SAMPLE, abs=0.03 * mode.period)
    _, _, pins, code = sampled(mode)
    twist = cmath.phase(code / pins) / (2 * math.pi * mode.tone)
    assert delay == pytest.approx(1.5 * mode.period + UPDATE - SAMPLE - twist, abs=1e-15)


def test_update_and_sampling_instants_move_the_delay():
    base = path.path_delay(path.tone_gain(ideal(), FAST), FAST)
    later = path.path_delay(path.tone_gain(ideal(update=UPDATE + 50e-12), FAST), FAST)
    assert later - base == pytest.approx(50e-12, abs=1e-15)
    # a later sample changes the samples too, so only the closed form over them holds
    moved = path.tone_gain(ideal(sample=SAMPLE + 20e-12), FAST)
    assert moved == pytest.approx(closed_form(FAST, sample=SAMPLE + 20e-12), rel=1e-9)


def test_unit_current_scales_the_gain():
    half = path.tone_gain(ideal(unit_currents=(UNIT / 2,) * 4), FAST)
    assert half / path.tone_gain(ideal(), FAST) == pytest.approx(0.5, rel=1e-12)


def test_swapped_sign_turns_the_gain():
    flipped = path.tone_gain(ideal(unit_currents=(-UNIT,) * 4), FAST)
    gain = path.tone_gain(ideal(), FAST)
    assert flipped == pytest.approx(-gain, rel=1e-12)
    shift = path.path_delay(flipped, FAST) - path.path_delay(gain, FAST)
    assert abs(shift) == pytest.approx(0.5 / FAST.tone, rel=1e-9)


def test_each_element_keeps_its_own_current():
    currents = (-30e-6, -31e-6, -32e-6, -33e-6)
    omega = 2 * math.pi * FAST.tone
    _, levels, pins, _ = sampled(FAST)
    elements = [np.fft.fft(levels[:, k].astype(float))[leakage_bench.TONE_BINS] * 2 / 128 for k in range(4)]
    half = omega * FAST.period / 2
    expected = sum(current * element for current, element in zip(currents, elements)) / pins * (
        math.sin(half) / half) * cmath.exp(-1j * omega * (1.5 * FAST.period + UPDATE - SAMPLE))
    gain = path.tone_gain(ideal(unit_currents=currents), FAST)
    assert gain == pytest.approx(expected, rel=1e-9)
    # the pattern is odd, so a reversed order reads the same; an outer and an inner element swapped do not
    swapped = path.tone_gain(ideal(unit_currents=(currents[1], currents[0], *currents[2:])), FAST)
    assert abs(swapped - gain) > 2e-3 * abs(gain)


def test_given_thresholds_replace_the_ideal_ones():
    parameters = ideal()
    assert path.tone_gain(parameters, FAST, path.IDEAL_THRESHOLDS) == path.tone_gain(parameters, FAST)
    wide = tuple(1.05 * value for value in path.IDEAL_THRESHOLDS)
    assert abs(path.tone_gain(parameters, FAST, wide)) < abs(path.tone_gain(parameters, FAST))


def test_decisions_form_a_thermometer_code():
    decided = path.decisions(ideal(), FAST)
    assert decided.shape == (4, 128)
    assert np.all(decided[1:] <= decided[:-1])
    assert all(0 < np.count_nonzero(row) < 128 for row in decided)


class Stub:
    """Stands in for the bench's simulator: prints the AC figures and writes the given table."""

    def __init__(self, directory, table=None, printed=True):
        self.directory = Path(directory)
        self.table = table
        self.printed = printed

    def run(self, name, body, control):
        assert "tran" in control and "ac lin" in control
        if self.table is not None:
            (self.directory / "short_path.txt").write_text(self.table)
        names = ["pingain"] + [f"tapgain{k}" for k in range(4)]
        if not self.printed:
            return ""
        lines = [f"real({name}) = 9.900000e-01\nimag({name}) = -6.000000e-02" for name in names]
        return "\n".join(lines + [f"threshold{k} = {path.IDEAL_THRESHOLDS[k]}" for k in range(4)])


def test_missing_transient_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="cannot read"):
        path.short_transient(Stub(tmp_path), FAST)


def test_garbled_transient_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="not a number"):
        path.short_transient(Stub(tmp_path, (CASES / "garbled.txt").read_text()), FAST)


def test_missing_column_fails(tmp_path):
    table = "time vpins idac clock\n0 0 0 0\n1e-9 0 0 0\n"
    with pytest.raises(measure.MeasurementError, match="tap0"):
        path.short_transient(Stub(tmp_path, table), FAST)


def test_missing_ac_figures_fail(tmp_path):
    with pytest.raises(measure.MeasurementError, match="pingain"):
        path.short_transient(Stub(tmp_path, printed=False), FAST)


def test_a_stopped_clock_fails(tmp_path):
    names = ["time", "vpins", "idac", "clock"] + [f"{name}{k}" for k in range(4) for name in ("tap", "q")]
    rows = [" ".join(["0"] * len(names)), " ".join(["1e-8"] + ["0"] * (len(names) - 1))]
    with pytest.raises(measure.MeasurementError, match="edges"):
        path.short_transient(Stub(tmp_path, "\n".join([" ".join(names)] + rows) + "\n"), FAST)


def behavioural_table(mode, aperture, tap_delay, update, currents, offsets, clock_delay=0.12e-9):
    """The short transient of an ideal path: pins follow the drive, each tap is the pins delayed,
    each comparator samples its tap at the aperture and the DAC steps at the update instant."""
    period = mode.period
    stop = (path.last_edge() + 1) * period
    time = np.arange(0, stop, period / 500)
    edges = (np.arange(path.last_edge() + 1) + 0.5) * period + clock_delay
    estimates = {True: path.FIRST_GUESS, False: path.FIRST_GUESS}
    thresholds = np.array(path.IDEAL_THRESHOLDS) + np.array(offsets)

    def drive(instant, crossings):
        value = np.full_like(instant, path.LEVELS[0])
        for probe, crossing in zip(path.probes(), crossings):
            slope = path.tone_slope(path.IDEAL_THRESHOLDS[probe.comparator], mode) * (1 if probe.rising else -1)
            low, high = sorted((probe.before, probe.after))
            ramp = thresholds[probe.comparator] + slope * (instant - crossing)
            value += np.clip(ramp, low, high) - probe.before
        return value

    # the estimates move after each probe, as the deck's gates move them
    crossings = []
    for probe in path.probes():
        crossings.append(path.source_edge(probe.edge, mode) + estimates[probe.rising])
        sampled = drive(np.array([edges[probe.edge] + aperture - tap_delay]), crossings + [math.inf] * 16)[0]
        decided = sampled > thresholds[probe.comparator]
        later = decided if probe.rising else not decided
        estimates[probe.rising] += probe.step if later else -probe.step
    pins = drive(time, crossings)

    at_edges = drive(edges + aperture - tap_delay, crossings)
    decisions = at_edges[:, None] > thresholds[None, :]
    table = {"time": time, "vpins": pins}
    table["clock"] = np.zeros_like(time)
    for edge in edges:
        table["clock"] += path.VDD * np.clip((time - edge) / 50e-12 + 0.5, 0, 1)
        table["clock"] -= path.VDD * np.clip((time - edge - period / 2) / 50e-12 + 0.5, 0, 1)
    current = np.full_like(time, -2 * currents[0])
    for k in range(4):
        table[f"tap{k}"] = drive(time - tap_delay, crossings) - thresholds[k]
        state = np.zeros_like(time)
        retimed = np.zeros_like(time)
        for number in range(1, len(edges)):
            change = float(decisions[number - 1, k]) - (float(decisions[number - 2, k]) if number > 1 else 0.0)
            retimed += change * (time >= edges[number] + 0.3e-9)
            state += change * np.clip((time - edges[number] - update) / 100e-12 + 0.5, 0, 1)
        table[f"q{k}"] = path.VDD * retimed
        current += currents[k] * state
    table["idac"] = current
    return table


@pytest.mark.parametrize("mode", [FAST, SLOW])
def test_parameters_of_a_behavioural_path(mode):
    aperture, tap_delay, update = 0.21e-9, 1.08e-9, 0.63e-9
    currents = (-31.0e-6, -31.2e-6, -31.4e-6, -31.6e-6)
    offsets = (1.5e-3, -0.5e-3, 0.4e-3, -1.2e-3)
    table = behavioural_table(mode, aperture, tap_delay, update, currents, offsets)
    omega = 2 * math.pi * mode.tone
    thresholds = tuple(np.array(path.IDEAL_THRESHOLDS) + offsets)
    parameters = path.path_parameters(table, mode, 1.0, [cmath.exp(-1j * omega * tap_delay)] * 4, thresholds)
    assert parameters.unit_currents == pytest.approx(currents, rel=1e-3)
    assert parameters.zero_code_current == pytest.approx(-2 * currents[0], rel=1e-6)
    assert np.array(parameters.update_delays) == pytest.approx(update, abs=2e-12)
    assert np.array(parameters.update_centroids) == pytest.approx(update, abs=3e-12)
    assert np.array(parameters.sampling_instants) == pytest.approx(aperture - tap_delay, abs=4e-12)
    assert parameters.clock_edge == pytest.approx(0.5 * mode.period + 0.12e-9, abs=1e-12)
    assert parameters.tap_gains == pytest.approx((1.0,) * 4)


def test_a_flash_that_never_decides_fails():
    table = behavioural_table(FAST, 0.21e-9, 1.08e-9, 0.63e-9, (-31e-6,) * 4, (0,) * 4)
    table["q2"] = np.zeros_like(table["q2"])
    with pytest.raises(measure.MeasurementError, match="comparator 2 did not decide"):
        path.path_parameters(table, FAST, 1.0, [1.0] * 4, path.IDEAL_THRESHOLDS)
