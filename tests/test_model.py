import json
import math
from dataclasses import dataclass, field

import numpy as np
import pytest

from cestra import leakage_bench, model, model_bench

FAST = 100e6
POLE = 20e6
FEEDBACK_OHMS = 16e3
LONG_CYCLES = 4096
LONG_BINS = 801


@dataclass
class PathParameters:
    unit_currents: np.ndarray = field(default_factory=lambda: np.full(4, model.UNIT_CURRENT))
    dac_delay: float = 0.6e-9
    sampling_instant: float = 0.1e-9


def ideal_stage(path=None, clock=FAST, pole=POLE, delay_error=0.0):
    """A stage whose delay line is the exact path delay and whose amplifier has one pole."""
    path = path or PathParameters()
    stage = model.Stage(clock=clock, unit_currents=np.asarray(path.unit_currents, dtype=float),
                        sampling_instants=np.full(4, path.sampling_instant), dac_delay=path.dac_delay)
    frequencies = np.logspace(3, math.log10(2 * model.HARMONICS_PER_CLOCK * clock), 4000)
    transimpedance = -FEEDBACK_OHMS / (1 + 1j * frequencies / pole) if pole else np.full(frequencies.size, -FEEDBACK_OHMS + 0j)
    delay = stage.path_delay() + delay_error
    stage.transimpedance = model.Response(frequencies, transimpedance)
    stage.lattice = model.Response(frequencies, transimpedance / model.LATTICE_OHMS * np.exp(-2j * math.pi * frequencies * delay))
    return stage


def closed_form_leakage(stage, frequency, delay_error=0.0):
    amplitude = model.pin_peak()
    loop = model.describing_gain(amplitude) * model.nrz_sinc(frequency, stage.period)
    gain = FEEDBACK_OHMS / model.LATTICE_OHMS
    residue = gain * amplitude * abs(np.exp(-2j * math.pi * frequency * delay_error) - loop)
    return 100 * residue / model.FULL_SCALE_PEAK


# leakage

def test_describing_gain_and_sinc_of_the_band_edge_tone():
    assert model.describing_gain(model.pin_peak()) == pytest.approx(1.0715, abs=1e-4)
    assert model.nrz_sinc(FAST * 25 / 128, 1 / FAST) == pytest.approx(0.9384, abs=1e-4)


@pytest.mark.parametrize("delay", [0.3e-9, 1.2e-9])
def test_exact_delay_line_leaves_the_quantizer_gain_and_sinc(delay):
    stage = ideal_stage(PathParameters(dac_delay=delay), pole=None)
    frequency = FAST * LONG_BINS / LONG_CYCLES
    expected = closed_form_leakage(stage, frequency)
    assert expected == pytest.approx(0.957, abs=0.01)
    value = model.leakage_pct(stage, 0.2, cycles=LONG_CYCLES, bins=LONG_BINS)
    assert value == pytest.approx(expected, abs=0.05)


def test_delay_error_adds_its_quadrature_leakage():
    error = 200e-12
    stage = ideal_stage(pole=None, delay_error=error)
    frequency = FAST * LONG_BINS / LONG_CYCLES
    expected = closed_form_leakage(stage, frequency, error)
    assert expected > 4
    assert model.leakage_pct(stage, 0.2, cycles=LONG_CYCLES, bins=LONG_BINS) == pytest.approx(expected, abs=0.1)


def test_tone_gain_has_the_dac_polarity_and_path_delay():
    stage = ideal_stage()
    frequency = FAST * LONG_BINS / LONG_CYCLES
    gain = model.tone_gain(stage, model.pin_peak(), 0.2, LONG_CYCLES, LONG_BINS)
    expected = (-model.describing_gain(model.pin_peak()) * model.nrz_sinc(frequency, stage.period)
                / model.LATTICE_OHMS * np.exp(-2j * math.pi * frequency * stage.path_delay()))
    assert abs(gain - expected) < 0.003 * abs(expected)


def test_pattern_leakage_moves_with_the_tone_phase():
    stage = ideal_stage(pole=None)
    values = [model.leakage_pct(stage, phase) for phase in np.linspace(0, 2 * math.pi / 128, 9)]
    assert max(values) - min(values) > 1.0


# SNDR

def test_stage2_quantization_alone_gives_the_closed_form_sndr():
    stage = ideal_stage()
    step = 2 * model.FULL_SCALE_PEAK / 2 ** model.STAGE2_BITS
    band = np.linspace(0, stage.band, 2001)
    shaping = np.trapezoid(np.abs(1 + 1j * band / POLE) ** 2 / 4, band) * 2 / stage.clock
    expected = 10 * math.log10(model.pin_peak() ** 2 / 2 / (step ** 2 / 12 * shaping))
    assert expected == pytest.approx(57.68, abs=0.01)
    # a tone on a bin prime to the record keeps stage 2's error white
    value = model.sndr_db(stage, model.calibrate(stage), bins=LONG_BINS, cycles=LONG_CYCLES,
                          jitter=False, noise=False, offset=False)
    assert value == pytest.approx(expected, abs=0.5)


def test_jitter_alone_gives_the_closed_form_snr():
    stage = ideal_stage()
    stage.jitter_rms = model.JITTER_RMS
    cycles = LONG_CYCLES
    bins = 25 * cycles // 128
    recombination = model.calibrate(stage, ideal_stage2=True)
    tone = model.Tones(np.array([bins * stage.clock / cycles]), np.array([model.pin_peak()]), np.array([0.3]))
    record = model.run(stage, tone, cycles, jitter=False, noise=False, offset=False, ideal_stage2=True)
    dac = (record.bits - 0.5).sum(axis=1) * 0.25
    steps = np.mean((dac - np.roll(dac, 1)) ** 2)

    # an edge's error is an impulse, which the residue amplifier's pole spreads over the next samples
    period, rate = stage.period, 2 * math.pi * POLE
    band = np.linspace(0, stage.band, 2001)
    omega = 2 * math.pi * band
    sampled = (rate * period * math.exp(-rate * (period - stage.dac_delay)) * np.abs(1 + 1j * band / POLE)
               / np.abs(1 - np.exp(-(rate + 1j * omega) * period)))
    error = stage.jitter_rms ** 2 * steps / period ** 2 * np.trapezoid(sampled ** 2, band) * 2 / stage.clock
    expected = 10 * math.log10(model.pin_peak() ** 2 / 2 / error)
    value = model.sndr_db(stage, recombination, cycles=cycles, noise=False, offset=False, ideal_stage2=True)
    assert value == pytest.approx(expected, abs=0.5)


def test_white_output_noise_alone_gives_its_snr():
    stage = ideal_stage()
    density = 200e-9
    stage.noise = model.Response(np.array([1e3, 0.49 * stage.clock]), np.array([density, density]))
    recombination = model.calibrate(stage, ideal_stage2=True)
    band = np.linspace(0, stage.band, 2001)
    error = density ** 2 * np.trapezoid(np.abs(1 + 1j * band / POLE) ** 2 / 4, band)
    expected = 10 * math.log10(model.pin_peak() ** 2 / 2 / error)
    value = model.sndr_db(stage, recombination, cycles=LONG_CYCLES, jitter=False, offset=False, ideal_stage2=True)
    assert value == pytest.approx(expected, abs=0.5)


def test_recombination_weights_follow_the_elements():
    units = model.UNIT_CURRENT * np.array([1.02, 0.99, 1.0, 0.99])
    stage = ideal_stage(PathParameters(unit_currents=units))
    recombination = model.calibrate(stage)
    elements = recombination.weights[:4]
    assert elements / np.mean(elements) == pytest.approx(units / np.mean(units), rel=2e-3)
    # the dither cell is an eighth of the mean unit
    assert recombination.weights[4] == pytest.approx(model.DITHER_FRACTION, rel=0.03)


def test_calibration_held_from_another_pole_costs_sndr():
    stage = ideal_stage()
    moved = ideal_stage(pole=1.1 * POLE)
    held = model.sndr_db(moved, model.calibrate(stage), jitter=False, noise=False, offset=False)
    refitted = model.sndr_db(moved, model.calibrate(moved), jitter=False, noise=False, offset=False)
    assert refitted - held > 3


def test_code_dependent_noise_scales_with_the_net_code():
    density = model.Response(np.array([1e3, 0.49 * FAST]), np.array([100e-9, 100e-9]))
    quiet = model.Tones(np.array([FAST / 1024]), np.array([0.0]), np.array([0.0]))
    spread = {}
    for net, thresholds in ((0, [-1, -1, 1, 1]), (1, [-1, -1, -1, 1]), (2, [-1, -1, -1, -1])):
        stage = ideal_stage()
        stage.thresholds = np.array(thresholds, dtype=float)
        stage.noise_code = density
        noisy = model.run(stage, quiet, 1024, offset=False, ideal_stage2=True, jitter=False)
        clean = model.run(stage, quiet, 1024, offset=False, ideal_stage2=True, jitter=False, noise=False)
        spread[net] = np.var(noisy.residue - clean.residue)
    assert spread[0] == 0
    assert spread[2] / spread[1] == pytest.approx(4.0, rel=1e-9)
    # the folded density over half the clock, times the net code over 2, squared
    assert spread[2] == pytest.approx((100e-9) ** 2 * 0.49 * FAST, rel=0.15)


# background estimator

def dither_pulse_response(pole, delay=PathParameters().dac_delay, lags=model.ESTIMATOR_LAGS):
    """Stage-2 samples after one period of dither through a one-pole amplifier, per unit of the bit."""
    period, rate = 1 / FAST, 2 * math.pi * pole
    height = FEEDBACK_OHMS * model.UNIT_CURRENT * model.DITHER_FRACTION
    response = np.zeros(lags)
    response[2] = height * (1 - math.exp(-rate * (period - delay)))
    since = np.arange(3, lags) * period - period - delay
    response[3:] = height * np.exp(-rate * since) * (math.exp(rate * period) - 1)
    return response


def test_exact_dither_response_is_the_pulse_through_the_pole():
    exact = model.exact_dither_response(ideal_stage())
    assert exact == pytest.approx(dither_pulse_response(POLE), abs=2e-3 * np.max(exact))


def noisy_stage(pole):
    stage = ideal_stage(pole=pole)
    stage.jitter_rms, stage.offset_sigma = model.JITTER_RMS, model.OFFSET_SIGMA
    stage.noise = model.Response(np.array([1e3, 0.49 * FAST]), np.array([100e-9, 100e-9]))
    return stage


def test_estimator_recovers_a_known_response_change():
    calibration, corner = noisy_stage(POLE), noisy_stage(0.85 * POLE)
    recombination = model.calibrate(calibration)
    tracking = model.track(calibration, corner, recombination)
    known = dither_pulse_response(0.85 * POLE)
    assert model.in_band_error(tracking.corner.response(), known) < 0.01
    assert tracking.residual < 0.01
    # the short record's error is what the closed form gives, within a factor of 2.5
    ratio = tracking.corner.error(model.ESTIMATOR_SIMULATED) / model.closed_form_error(model.ESTIMATOR_SIMULATED)
    assert 0.4 < ratio < 2.5
    frozen = model.sndr_db(corner, recombination)
    converged = model.sndr_db(corner, tracking.recombination)
    refitted = model.sndr_db(corner, model.calibrate(corner))
    assert converged - frozen > 3
    assert converged == pytest.approx(refitted, abs=1.0)


def test_estimator_needs_the_dither():
    stage = ideal_stage()
    record = model.run(stage, model.calibration_tones(stage, 1024), 1024, dither=False)
    with pytest.raises(model.ModelError):
        model.correlate_dither(record)


# parameter file

def point(stage):
    frequencies = np.array([1e3, 1e9])
    path = {"unit_currents": stage.unit_currents.tolist(), "dac_delay": stage.dac_delay,
            "dac_delay_rise": stage.dac_delay, "dac_delay_fall": stage.dac_delay, "tone_correction": [1.0, 0.0],
            "sampling_instants": stage.sampling_instants.tolist(), "gain_correction": [1.0, 0.0],
            "decision_errors": 0}
    return {"vdd": 1.8, "temp": 27, "dac_reference": 15.6e-6, "thresholds": stage.thresholds.tolist(), "path": path,
            "lattice": model_bench.pack(stage.lattice.frequencies, stage.lattice.values),
            "transimpedance": model_bench.pack(stage.transimpedance.frequencies, stage.transimpedance.values),
            "noise": model_bench.pack(frequencies, [10e-9, 10e-9]),
            "noise_code": model_bench.pack(frequencies, [20e-9, 20e-9]),
            "noise_codes": {"0": [22.4e-9] * 2, "2": [10e-9] * 2, "4": [22.4e-9] * 2}, "pin_phase": 0.2}


def parameter_file(tmp_path, stage, decisions=None):
    parameters = {
        "mode": {"fast": 1, "clock": stage.clock, "tone": stage.tone}, "trim_code": 3,
        "offset_sigma": model.OFFSET_SIGMA, "jitter_rms": model.JITTER_RMS,
        "calibration": point(stage), "corner": point(stage),
    }
    if decisions is not None:
        parameters["stage_decisions"] = {"first_edge": 6, "bits": np.asarray(decisions).astype(int).tolist(),
                                         "pin_peak": model.pin_peak(),
                                         "pin_phase": 0.2 + 2 * math.pi * stage.tone * 6 * stage.period,
                                         "transistor_leakage_pct": 1.0}
    path = tmp_path / model_bench.PARAMETER_FILE
    path.write_text(json.dumps(parameters))
    return path, parameters


def test_parameter_file_gives_both_figures(tmp_path, capsys):
    stage = ideal_stage(pole=None)
    path, _ = parameter_file(tmp_path, stage)
    assert model_bench.main(["--parameters", str(path)]) == 0
    text = capsys.readouterr().out
    assert leakage_bench.printed(text, "leakage_pct") == [pytest.approx(model.leakage_pct(stage, 0.2), rel=1e-4)]
    for name in ("sndr_db", "sndr_frozen_db", "sndr_noise_only_db", "estimator_residual_pct"):
        assert len(leakage_bench.printed(text, name)) == 1


def own_decisions(stage, phase=0.2):
    """The model's own flash decisions as the stage bench records them, from edge 6 on."""
    bits = model.pattern_bits(stage, model.pin_peak(), phase)
    return bits[(6 + np.arange(model.PATTERN_CYCLES)) % model.PATTERN_CYCLES]


def test_stage_decisions_give_the_leakage_and_their_differences(tmp_path, capsys):
    stage = ideal_stage(pole=None)
    bits = own_decisions(stage)
    flipped = bits.copy()
    flipped[[3, 40, 77], [0, 2, 3]] = 1 - flipped[[3, 40, 77], [0, 2, 3]]
    path, _ = parameter_file(tmp_path, stage, flipped)
    assert model_bench.main(["--parameters", str(path), "--decisions", "stage"]) == 0
    text = capsys.readouterr().out
    assert leakage_bench.printed(text, "decision_differences") == [3]
    expected = model.leakage_pct(stage, 0.2 + 2 * math.pi * stage.tone * 6 * stage.period, bits=flipped)
    assert leakage_bench.printed(text, "leakage_pct") == [pytest.approx(expected, rel=1e-4)]
    assert leakage_bench.printed(text, "sndr_db") == []


def test_stage_decisions_of_the_own_flash_give_its_leakage(tmp_path, capsys):
    stage = ideal_stage(pole=None)
    path, _ = parameter_file(tmp_path, stage, own_decisions(stage))
    assert model_bench.main(["--parameters", str(path), "--decisions", "stage"]) == 0
    text = capsys.readouterr().out
    assert leakage_bench.printed(text, "decision_differences") == [0]
    assert leakage_bench.printed(text, "leakage_pct") == [pytest.approx(model.leakage_pct(stage, 0.2), rel=1e-4)]


def test_stage_decisions_missing_or_short_fail(tmp_path):
    stage = ideal_stage(pole=None)
    path, _ = parameter_file(tmp_path, stage)
    assert model_bench.main(["--parameters", str(path), "--decisions", "stage"]) == 1
    path, _ = parameter_file(tmp_path, stage, own_decisions(stage)[:100])
    assert model_bench.main(["--parameters", str(path), "--decisions", "stage"]) == 1
    assert model_bench.main(["--parameters", str(path), "--decisions", "flash"]) == 1


def test_missing_parameter_file_fails(tmp_path):
    assert model_bench.main(["--parameters", str(tmp_path / "none.json")]) == 1


def test_garbled_parameter_file_fails(tmp_path):
    path, _ = parameter_file(tmp_path, ideal_stage())
    path.write_text(path.read_text()[:-400])
    assert model_bench.main(["--parameters", str(path)]) == 1


def test_parameter_file_without_a_comparator_fails(tmp_path):
    path, parameters = parameter_file(tmp_path, ideal_stage())
    parameters["corner"]["thresholds"] = parameters["corner"]["thresholds"][:3]
    path.write_text(json.dumps(parameters))
    assert model_bench.main(["--parameters", str(path)]) == 1


def test_path_transient_without_its_current_fails(tmp_path):
    (tmp_path / "path.txt").write_text("time vpins\n0 0\n1e-9 0.1\n")
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.path_figures(tmp_path / "path.txt", leakage_bench.Mode(1), model.THRESHOLDS)


def test_parameter_file_with_a_missing_response_fails(tmp_path):
    path, parameters = parameter_file(tmp_path, ideal_stage())
    del parameters["calibration"]["transimpedance"]
    path.write_text(json.dumps(parameters))
    assert model_bench.main(["--parameters", str(path)]) == 1


def test_bench_without_a_corner_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_FAST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1


# path transient

def synthetic_path(tmp_path, stage, phase=0.4, rise_late=0.0):
    """A path.txt whose DAC current is the model's own NRZ waveform with 100 ps edges; steps up
    the code come rise_late after the others."""
    mode = leakage_bench.Mode(1)
    first = model_bench.clock_edge(mode)
    omega = 2 * math.pi * mode.tone
    time = np.arange(8 * mode.period, leakage_bench.PATH_CYCLES * mode.period, mode.period / 200)
    pins = model.pin_peak() * np.sin(omega * (time - first) + phase)
    cycles = np.arange(-2, leakage_bench.PATH_CYCLES + 2)
    samples = model.pin_peak() * np.sin(omega * (cycles[:, None] * mode.period + stage.sampling_instants[None, :]) + phase)
    levels = model.dac_levels(stage, model.decide(stage, samples))
    starts = first + (cycles + 1) * mode.period + stage.dac_delay
    starts = starts + np.where(np.diff(levels, prepend=levels[0]) < 0, rise_late, 0.0)
    current = np.interp(time, np.repeat(starts, 2) + np.tile([-50e-12, 50e-12], starts.size),
                        np.r_[levels[0], np.repeat(levels, 2)[:-1]])
    with open(tmp_path / "path.txt", "w") as handle:
        handle.write("time vpins idac\n")
        for row in zip(time, pins, current):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return mode


def test_path_figures_recover_the_dac_and_flash_timing(tmp_path):
    units = model.UNIT_CURRENT * np.array([1.01, 0.99, 1.0, 1.005])
    stage = ideal_stage(PathParameters(unit_currents=units, dac_delay=0.8e-9, sampling_instant=0.15e-9))
    mode = synthetic_path(tmp_path, stage)
    figures = model_bench.path_figures(tmp_path / "path.txt", mode, stage.thresholds)
    assert figures["decision_errors"] == 0
    assert figures["dac_delay"] == pytest.approx(0.8e-9, abs=10e-12)
    assert figures["dac_delay_rise"] == pytest.approx(0.8e-9, abs=10e-12)
    assert figures["dac_delay_fall"] == pytest.approx(0.8e-9, abs=10e-12)
    assert figures["unit_currents"] == pytest.approx(units.tolist(), rel=2e-3)
    assert figures["gain_correction"][0] == pytest.approx(1.0, abs=3e-3)


def test_path_figures_tell_rising_from_falling_steps(tmp_path):
    stage = ideal_stage(PathParameters(dac_delay=0.8e-9, sampling_instant=0.15e-9))
    mode = synthetic_path(tmp_path, stage, rise_late=150e-12)
    figures = model_bench.path_figures(tmp_path / "path.txt", mode, stage.thresholds)
    assert figures["dac_delay_rise"] == pytest.approx(0.95e-9, abs=10e-12)
    assert figures["dac_delay_fall"] == pytest.approx(0.8e-9, abs=10e-12)


@pytest.mark.parametrize("value, stage, expected", [(None, None, None), ("model", None, None), ("stage", None, "stage"),
                                                    (None, "1", "stage"), (None, "1.0", "stage"), (None, "0", None),
                                                    ("stage", "1", "stage"), ("model", "0", None)])
def test_decisions_setting_reads_the_word_and_the_number(value, stage, expected):
    assert model_bench.decisions_setting(value, stage) == expected


@pytest.mark.parametrize("value, stage", [("flash", None), (None, "2"), (None, "yes"), ("model", "1"),
                                          ("stage", "0")])
def test_unknown_decisions_setting_fails(value, stage):
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.decisions_setting(value, stage)
