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
    assert recombination.weights / np.mean(recombination.weights) == pytest.approx(units / np.mean(units), rel=2e-3)


def test_calibration_held_from_another_pole_costs_sndr():
    stage = ideal_stage()
    moved = ideal_stage(pole=1.1 * POLE)
    held = model.sndr_db(moved, model.calibrate(stage), jitter=False, noise=False, offset=False)
    refitted = model.sndr_db(moved, model.calibrate(moved), jitter=False, noise=False, offset=False)
    assert refitted - held > 3


# parameter file

def point(stage):
    noise = (np.array([1e3, 1e9]), np.array([1e-9, 1e-9]))
    path = {"unit_currents": stage.unit_currents.tolist(), "dac_delay": stage.dac_delay,
            "sampling_instants": stage.sampling_instants.tolist(), "gain_correction": [1.0, 0.0],
            "decision_errors": 0}
    return {"vdd": 1.8, "temp": 27, "dac_reference": 15.6e-6, "thresholds": stage.thresholds.tolist(), "path": path,
            "lattice": model_bench.pack(stage.lattice.frequencies, stage.lattice.values),
            "transimpedance": model_bench.pack(stage.transimpedance.frequencies, stage.transimpedance.values),
            "noise": model_bench.pack(*noise), "pin_phase": 0.2}


def parameter_file(tmp_path, stage):
    parameters = {
        "mode": {"fast": 1, "clock": stage.clock, "tone": stage.tone}, "trim_code": 3,
        "offset_sigma": model.OFFSET_SIGMA, "jitter_rms": model.JITTER_RMS,
        "calibration": point(stage), "corner": point(stage),
    }
    path = tmp_path / model_bench.PARAMETER_FILE
    path.write_text(json.dumps(parameters))
    return path, parameters


def test_parameter_file_gives_both_figures(tmp_path, capsys):
    stage = ideal_stage(pole=None)
    path, _ = parameter_file(tmp_path, stage)
    assert model_bench.main(["--parameters", str(path)]) == 0
    printed = leakage_bench.printed(capsys.readouterr().out, "leakage_pct")
    assert printed == [pytest.approx(model.leakage_pct(stage, 0.2), rel=1e-4)]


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

def synthetic_path(tmp_path, stage, phase=0.4):
    """A path.txt whose DAC current is the model's own NRZ waveform with 100 ps edges."""
    mode = leakage_bench.Mode(1)
    first = model_bench.clock_edge(mode)
    omega = 2 * math.pi * mode.tone
    time = np.arange(8 * mode.period, leakage_bench.PATH_CYCLES * mode.period, mode.period / 200)
    pins = model.pin_peak() * np.sin(omega * (time - first) + phase)
    cycles = np.arange(-2, leakage_bench.PATH_CYCLES + 2)
    samples = model.pin_peak() * np.sin(omega * (cycles[:, None] * mode.period + stage.sampling_instants[None, :]) + phase)
    levels = model.dac_levels(stage, model.decide(stage, samples))
    starts = first + (cycles + 1) * mode.period + stage.dac_delay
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
    assert figures["unit_currents"] == pytest.approx(units.tolist(), rel=2e-3)
    assert figures["gain_correction"][0] == pytest.approx(1.0, abs=3e-3)
