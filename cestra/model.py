"""Error model of the stage: flash, NRZ DAC, delay line, residue amplifier, stage 2 and recombination."""

import cmath
import math
from dataclasses import dataclass, field

import numpy as np
import scipy.linalg

FULL_SCALE_PEAK = 0.5
LEVEL_DBFS = -1.0
PATTERN_CYCLES = 128
TONE_BINS = 25
BAND_FRACTION = 0.2
THRESHOLDS = np.array([-0.375, -0.125, 0.125, 0.375])
UNIT_CURRENT = 31.25e-6
LATTICE_OHMS = 8e3
STAGE2_BITS = 8
JITTER_RMS = 5e-12
OFFSET_SIGMA = 8e-3
SEED = 1

# harmonics of the DAC current kept, in clock periods. An edge's jitter error is an impulse, and
# with 16 the jitter-only SNDR read 0.5 dB low
HARMONICS_PER_CLOCK = 64
# terms of the jitter's series, enough for 6 sigma of 5 ps at the top harmonic
JITTER_TERMS = 8
RECOMBINATION_TAPS = 33
OUT_OF_BAND_WEIGHT = 1e-3
CALIBRATION_TONES = 13
CALIBRATION_CYCLES = 2048
SNDR_CYCLES = 1024


class ModelError(Exception):
    pass


@dataclass
class Response:
    """A complex frequency response from an AC run, interpolated in log frequency."""
    frequencies: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        self.frequencies = np.asarray(self.frequencies, dtype=float)
        self.values = np.asarray(self.values, dtype=complex)
        order = np.argsort(self.frequencies)
        self.frequencies, self.values = self.frequencies[order], self.values[order]
        if self.frequencies.size < 1 or self.frequencies.size != self.values.size:
            raise ModelError("a response needs equal, non-empty frequency and value lists")
        if np.any(self.frequencies <= 0) or not np.all(np.isfinite(self.values)):
            raise ModelError("a response holds a frequency at or below zero or a value that is not finite")

    @classmethod
    def flat(cls, value):
        return cls(np.array([1.0]), np.array([complex(value)]))

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if self.frequencies.size == 1:
            return np.full(frequency.shape, self.values[0])
        position = np.log(np.clip(frequency, self.frequencies[0], self.frequencies[-1]))
        grid = np.log(self.frequencies)
        return np.interp(position, grid, self.values.real) + 1j * np.interp(position, grid, self.values.imag)


@dataclass
class Stage:
    """The stage's parameters. Times count from the clock edge that samples the flash.

    Comparator k compares the pins at edge n plus its own sampling instant (the common delay and
    its dynamic error together), its flip-flop retimes at edge n+1,
    and the DAC switches dac_delay after that edge and holds for one period. unit_currents are the
    currents each element steers from one summing node to the other, and the DAC pulls the pins'
    sign out of the summing node sp.
    """
    clock: float
    thresholds: np.ndarray = field(default_factory=lambda: THRESHOLDS.copy())
    unit_currents: np.ndarray = field(default_factory=lambda: np.full(4, UNIT_CURRENT))
    sampling_instants: np.ndarray = field(default_factory=lambda: np.zeros(4))
    dac_delay: float = 0.0
    lattice: Response = None
    transimpedance: Response = None
    noise: Response = None
    dynamic_errors: np.ndarray = field(default_factory=lambda: np.zeros(4))
    offset_sigma: float = 0.0
    jitter_rms: float = 0.0
    stage2_bits: int = STAGE2_BITS
    stage2_sample: float = 0.0

    @property
    def period(self):
        return 1 / self.clock

    @property
    def band(self):
        return BAND_FRACTION * self.clock

    @property
    def tone(self):
        return self.clock * TONE_BINS / PATTERN_CYCLES

    def path_delay(self):
        """Delay from the flash's sample to the middle of the DAC's pulse."""
        return 1.5 * self.period + self.dac_delay - float(np.mean(self.sampling_instants))


def pin_peak():
    return FULL_SCALE_PEAK * 10 ** (LEVEL_DBFS / 20)


# flash

def offsets(stage, seed=SEED):
    return np.random.default_rng(seed).normal(0.0, stage.offset_sigma, 4)


def flash_times(stage, cycles):
    """Each comparator's sampling instants, one row a cycle."""
    return np.arange(cycles)[:, None] * stage.period + np.asarray(stage.sampling_instants)[None, :]


def decide(stage, samples, offset=None):
    """Thermometer bits from the pins at each comparator's instants, one column a comparator."""
    trip = stage.thresholds + stage.dynamic_errors + (0 if offset is None else offset)
    return (np.asarray(samples) > trip[None, :]).astype(float)


def dac_levels(stage, bits):
    """Current into the summing node sp for each code (half the differential current)."""
    return -(bits - 0.5) @ stage.unit_currents


# describing function and sinc in closed form

def describing_gain(amplitude, thresholds=THRESHOLDS, step=0.25):
    """Fundamental of a sine of this amplitude through the ideal 5-level quantizer, over the amplitude."""
    ratio = np.clip(np.abs(thresholds) / amplitude, 0, 1)
    return 2 * step / (math.pi * amplitude) * np.sum(np.sqrt(1 - ratio ** 2))


def nrz_sinc(frequency, period):
    return np.sinc(frequency * period)


# leakage over the coherent pattern

def tone_samples(stage, amplitude, phase, cycles=PATTERN_CYCLES, bins=TONE_BINS):
    """Pin voltage at the flash's sampling instants for the tone amplitude*sin(w t + phase)."""
    frequency = stage.clock * bins / cycles
    return amplitude * np.sin(2 * math.pi * frequency * flash_times(stage, cycles) + phase), frequency


def dac_tone(stage, bits, frequency):
    """Phasor of the DAC's NRZ current at the frequency, over a whole number of its periods.

    Code n is held from edge n+1 plus the DAC delay for one period, so each code adds its level
    rotated to the middle of its pulse, times the sinc of the hold.
    """
    levels = dac_levels(stage, bits)
    cycles = len(levels)
    omega = 2 * math.pi * frequency
    middles = (np.arange(cycles) + 1.5) * stage.period + stage.dac_delay
    return 2 / cycles * np.sum(levels * np.exp(-1j * omega * middles)) * nrz_sinc(frequency, stage.period)


def tone_gain(stage, amplitude, phase, cycles=PATTERN_CYCLES, bins=TONE_BINS):
    """DAC current over pin voltage at the tone, both as phasors, over the pattern."""
    samples, frequency = tone_samples(stage, amplitude, phase, cycles, bins)
    current = dac_tone(stage, decide(stage, samples), frequency)
    return current / (amplitude * cmath.exp(1j * (phase - math.pi / 2)))


def residue_tone(stage, amplitude, phase, cycles=PATTERN_CYCLES, bins=TONE_BINS):
    """Phasor of the tone in the differential residue: delay line plus DAC through the amplifier."""
    samples, frequency = tone_samples(stage, amplitude, phase, cycles, bins)
    pins = amplitude * cmath.exp(1j * (phase - math.pi / 2))
    current = dac_tone(stage, decide(stage, samples), frequency)
    return complex(stage.lattice(frequency) * pins + stage.transimpedance(frequency) * current)


def leakage_pct(stage, phase, amplitude=None, cycles=PATTERN_CYCLES, bins=TONE_BINS):
    """Tone amplitude in the residue in percent of stage-2 full scale, as the leakage bench reads it."""
    amplitude = pin_peak() if amplitude is None else amplitude
    return 100 * abs(residue_tone(stage, amplitude, phase, cycles, bins)) / FULL_SCALE_PEAK


# time-domain record for SNDR

@dataclass
class Tones:
    frequencies: np.ndarray
    amplitudes: np.ndarray
    phases: np.ndarray

    def at(self, times):
        times = np.asarray(times)
        flat = times.reshape(-1, 1)
        values = np.sum(self.amplitudes * np.sin(2 * math.pi * self.frequencies * flat + self.phases), axis=1)
        return values.reshape(times.shape)

    def through(self, response, times):
        gain = response(self.frequencies)
        times = np.asarray(times)[:, None]
        return np.sum(np.abs(gain) * self.amplitudes
                      * np.sin(2 * math.pi * self.frequencies * times + self.phases + np.angle(gain)), axis=1)


def dac_samples(stage, levels, jitter, sample_times_offset):
    """The amplifier's output from the DAC's current, at each clock edge plus the offset.

    The record is one period of a periodic waveform. The current steps by levels[n] - levels[n-1]
    at edge n+1 plus the DAC delay and the edge's jitter. Its Fourier coefficients are taken
    exactly for the steps and as a power series in the jitter, each term an FFT.
    """
    cycles = len(levels)
    period = stage.period
    harmonics = np.arange(1, HARMONICS_PER_CLOCK * cycles + 1)
    omega = 2 * math.pi * harmonics / (cycles * period)
    steps = levels - np.roll(levels, 1)
    # edge n carries the step into code n, at (n+1) T + dac delay
    series = np.zeros(harmonics.size, dtype=complex)
    for order in range(JITTER_TERMS if np.any(jitter) else 1):
        spectrum = np.fft.fft(steps * jitter ** order)
        spectrum = spectrum * np.exp(-2j * math.pi * np.arange(cycles) / cycles)
        series += (-1j * omega) ** order / math.factorial(order) * spectrum[harmonics % cycles]
    coefficients = series * np.exp(-1j * omega * stage.dac_delay) / (1j * omega * cycles * period)
    edges = (np.arange(cycles) + 1) * period + stage.dac_delay + jitter
    widths = np.roll(edges, -1) - edges
    widths[-1] += cycles * period
    mean = np.sum(levels * widths) / (cycles * period)

    weighted = stage.transimpedance(harmonics / (cycles * period)) * coefficients
    weighted *= np.exp(1j * omega * sample_times_offset)
    folded = np.zeros(cycles, dtype=complex)
    np.add.at(folded, harmonics % cycles, weighted)
    return np.real(stage.transimpedance(0.0)) * mean + 2 * np.real(np.fft.ifft(folded) * cycles)


def noise_samples(stage, cycles, rng):
    """Output noise of the residue path at the stage-2 samples, folded from the .noise density."""
    if stage.noise is None:
        return np.zeros(cycles)
    rate = stage.clock
    bins = np.arange(1, cycles // 2)
    step = rate / cycles
    top = stage.noise.frequencies[-1]
    folded = np.zeros(bins.size)
    for alias in range(int(math.ceil(top / rate)) + 1):
        for frequency in (alias * rate + bins * step, (alias + 1) * rate - bins * step):
            inside = (frequency >= stage.noise.frequencies[0]) & (frequency <= top)
            folded += np.where(inside, np.abs(stage.noise(frequency)) ** 2, 0.0)
    spectrum = np.zeros(cycles // 2 + 1, dtype=complex)
    scale = np.sqrt(folded * step / 2) * cycles
    spectrum[bins] = scale * (rng.normal(size=bins.size) + 1j * rng.normal(size=bins.size)) / math.sqrt(2)
    return np.fft.irfft(spectrum, cycles)


def quantize_stage2(stage, residue):
    step = 2 * FULL_SCALE_PEAK / 2 ** stage.stage2_bits
    codes = np.clip(np.floor(residue / step), -2 ** (stage.stage2_bits - 1), 2 ** (stage.stage2_bits - 1) - 1)
    return (codes + 0.5) * step


@dataclass
class Record:
    bits: np.ndarray
    stage2: np.ndarray
    residue: np.ndarray
    reference: np.ndarray


def run(stage, tones, cycles, seed=SEED, jitter=True, noise=True, offset=True, ideal_stage2=False):
    """One periodic record: flash bits, stage-2 codes and the input at the flash's sampling instants."""
    rng = np.random.default_rng(seed)
    instants = flash_times(stage, cycles)
    bits = decide(stage, tones.at(instants), offsets(stage, seed) if offset else None)
    levels = dac_levels(stage, bits)
    edge_jitter = rng.normal(0.0, stage.jitter_rms, cycles) if jitter and stage.jitter_rms else np.zeros(cycles)

    sample_times = np.arange(cycles) * stage.period + stage.stage2_sample
    residue = tones.through(stage.lattice, sample_times) + dac_samples(stage, levels, edge_jitter, stage.stage2_sample)
    if noise:
        residue = residue + noise_samples(stage, cycles, rng)
    stage2 = residue if ideal_stage2 else quantize_stage2(stage, residue)
    return Record(bits, stage2, residue, tones.at(np.mean(instants, axis=1)))


# recombination

@dataclass
class Recombination:
    """Two FIR filters: one on the thermometer code, shared by the elements through their weights,
    and one on the stage-2 code. Taps are centred, since only latency is lost."""
    code_taps: np.ndarray
    weights: np.ndarray
    stage2_taps: np.ndarray
    offset: float = 0.0

    def apply(self, record):
        code = (record.bits - 0.5) @ self.weights
        return (circular_filter(code, self.code_taps) + circular_filter(record.stage2, self.stage2_taps)
                + self.offset)


def circular_filter(sequence, taps):
    half = len(taps) // 2
    return sum(tap * np.roll(sequence, shift) for shift, tap in zip(range(-half, half + 1), taps))


def shifted(sequence, taps):
    half = taps // 2
    return np.column_stack([np.roll(sequence, shift) for shift in range(-half, half + 1)])


def in_band_rows(matrix, cycles, clock):
    """The regressors' DFT bins as real rows, those beyond the band weighted down.

    The error counts only in band, but a fit on the in-band bins alone leaves the filters free
    beyond it and grows taps of 1e6 that turn stage 2's quantization into in-band error.
    """
    spectrum = np.fft.rfft(matrix, axis=0)
    weight = np.where(np.arange(spectrum.shape[0]) <= int(BAND_FRACTION * cycles), 1.0, OUT_OF_BAND_WEIGHT)
    kept = spectrum * weight[:, None]
    return np.vstack([kept.real, kept.imag[1:]])


def fit_recombination(record, cycles, clock, taps=RECOMBINATION_TAPS):
    """Least squares on the in-band error.

    Each element first gets a filter of its own. The weights are the first singular vector of
    those filters, and both shared filters are then fitted again with the weights held, since
    alternating between weights and taps converges too slowly on thermometer codes.
    """
    elements = record.bits.shape[1]
    stage2 = shifted(record.stage2, taps)
    target = in_band_rows(record.reference[:, None], cycles, clock)[:, 0]
    constant = in_band_rows(np.ones((cycles, 1)), cycles, clock)
    own = np.hstack([shifted(record.bits[:, k] - 0.5, taps) for k in range(elements)])
    matrix = in_band_rows(np.hstack([own, stage2]), cycles, clock)
    solution, *_ = scipy.linalg.lstsq(np.hstack([matrix, constant]), target)
    filters = solution[:elements * taps].reshape(elements, taps)
    left, values, right = np.linalg.svd(filters)
    weights = left[:, 0] * values[0]
    weights = weights / np.mean(weights)

    code = shifted((record.bits - 0.5) @ weights, taps)
    matrix = in_band_rows(np.hstack([code, stage2]), cycles, clock)
    solution, *_ = scipy.linalg.lstsq(np.hstack([matrix, constant]), target)
    return Recombination(solution[:taps], weights, solution[taps:2 * taps], float(solution[-1]))


def calibration_tones(stage, cycles=CALIBRATION_CYCLES, seed=SEED):
    """In-band tones on whole bins with random phases, 0.15 V rms in all."""
    rng = np.random.default_rng(seed + 1)
    top = int(BAND_FRACTION * cycles)
    bins = np.unique(np.linspace(3, top - 2, CALIBRATION_TONES).astype(int))
    amplitudes = np.full(bins.size, 0.15 * math.sqrt(2 / bins.size))
    return Tones(bins * stage.clock / cycles, amplitudes, rng.uniform(0, 2 * math.pi, bins.size))


def calibrate(stage, cycles=CALIBRATION_CYCLES, seed=SEED, ideal_stage2=True):
    """Fit the recombination on a quiet record of the calibration stage.

    Jitter, noise and stage 2's quantization are left out, as a long calibration averages them.
    Fitted on 2048 quantized samples, the 166 unknowns take up stage 2's error and miss the
    elements' weights by up to 1 %.
    """
    record = run(stage, calibration_tones(stage, cycles, seed), cycles, seed,
                 jitter=False, noise=False, ideal_stage2=ideal_stage2)
    return fit_recombination(record, cycles, stage.clock)


# SNDR

def sndr_db(stage, recombination, amplitude=None, bins=None, cycles=SNDR_CYCLES, seed=SEED,
            jitter=True, noise=True, offset=True, ideal_stage2=False, spectrum=False):
    """In-band SNDR of the recombined output for one coherent tone."""
    amplitude = pin_peak() if amplitude is None else amplitude
    bins = TONE_BINS * cycles // PATTERN_CYCLES if bins is None else bins
    tone = Tones(np.array([bins * stage.clock / cycles]), np.array([amplitude]), np.array([0.3]))
    record = run(stage, tone, cycles, seed, jitter=jitter, noise=noise, offset=offset, ideal_stage2=ideal_stage2)
    output = recombination.apply(record)
    power = np.abs(np.fft.rfft(output)) ** 2
    top = int(BAND_FRACTION * cycles)
    signal = power[bins]
    error = np.sum(power[1:top + 1]) - signal
    if not (signal > 0 and error > 0):
        raise ModelError("the recombined output holds no tone or no error in band")
    value = 10 * math.log10(signal / error)
    if spectrum:
        return value, np.arange(power.size) * stage.clock / cycles, power / signal
    return value
