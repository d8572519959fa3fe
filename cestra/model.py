"""Error model of the stage: flash, NRZ DAC, delay line, residue amplifier, stage 2 and recombination."""

import cmath
import math
from dataclasses import dataclass, field

import numpy as np
import scipy.linalg

from cestra import dither as dither_sequence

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
# the foreground calibration sees stage 2's quantization and the noise, so its record is long
CALIBRATION_CYCLES = 16384
SNDR_CYCLES = 1024
DITHER_FRACTION = 1 / 8
# the background estimator's record, 0.67 s in fast mode and 1.34 s in slow mode, and its taps.
# The amplifier's response to a DAC pulse is below 1e-3 of its peak after 16 periods, and every
# tap adds its own error, so 33 taps with 2^26 samples cost 1 dB at tt in slow mode and 16 taps
# 0.2 dB
ESTIMATOR_SAMPLES = 2 ** 26
ESTIMATOR_LAGS = 16
# a record short enough to simulate, whose estimate's error is scaled to ESTIMATOR_SAMPLES
ESTIMATOR_SIMULATED = 2 ** 16
ESTIMATOR_SEED = 7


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
    its dynamic error together), its flip-flop retimes at edge n+1, and the DAC switches after that
    edge and holds for one period. An element whose bit rises switches dac_delay_rise after the
    edge, one whose bit falls dac_delay_fall. unit_currents are the currents each element steers
    from one summing node to the other, and the DAC pulls the pins' sign out of the summing node sp.

    dac_delay and tone_correction serve the leakage alone: the correction is the ratio of a path
    transient's tone gain to the model's, and the leakage takes the DAC's tone with both edges at
    dac_delay times that ratio. noise is the output density with the DAC at its middle code, and
    noise_code the density added at either end code, which scales with the net code.
    """
    clock: float
    thresholds: np.ndarray = field(default_factory=lambda: THRESHOLDS.copy())
    unit_currents: np.ndarray = field(default_factory=lambda: np.full(4, UNIT_CURRENT))
    sampling_instants: np.ndarray = field(default_factory=lambda: np.zeros(4))
    dac_delay: float = 0.0
    dac_delay_rise: float = None
    dac_delay_fall: float = None
    tone_correction: complex = 1.0
    lattice: Response = None
    transimpedance: Response = None
    noise: Response = None
    noise_code: Response = None
    dither_current: float = None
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

    def edge_delays(self):
        rise = self.dac_delay if self.dac_delay_rise is None else self.dac_delay_rise
        fall = self.dac_delay if self.dac_delay_fall is None else self.dac_delay_fall
        return rise, fall

    def element_currents(self, dither=False):
        if not dither:
            return np.asarray(self.unit_currents, dtype=float)
        extra = DITHER_FRACTION * np.mean(self.unit_currents) if self.dither_current is None else self.dither_current
        return np.append(self.unit_currents, extra)


def pin_peak():
    return FULL_SCALE_PEAK * 10 ** (LEVEL_DBFS / 20)


# flash

def offsets(stage, seed=SEED):
    """The comparators' offsets of one part, the same in every record of it."""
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


def element_steps(stage, bits, dither=False):
    """Each element's current steps into sp at each edge, split into rising and falling bits.

    Column k of bits is element k; with dither a last column is the dither cell. Edge n carries
    the step into code n. The record is periodic.
    """
    bits = np.asarray(bits, dtype=float)
    levels = -(bits - 0.5) * stage.element_currents(dither)[None, :]
    steps = levels - np.roll(levels, 1, axis=0)
    rising = bits > np.roll(bits, 1, axis=0)
    return np.sum(np.where(rising, steps, 0.0), axis=1), np.sum(np.where(rising, 0.0, steps), axis=1)


def dac_tone(stage, bits, frequency, corrected=True):
    """Phasor of the DAC's NRZ current at the frequency, over a whole number of its periods.

    Code n is held from edge n+1 plus the DAC delay for one period. Every step at time t adds
    step exp(-j w t) / (j w) to the period's integral. The leakage takes both edges at dac_delay
    and the transient's tone correction.
    """
    cycles = len(bits)
    omega = 2 * math.pi * frequency
    edges = (np.arange(cycles) + 1) * stage.period + stage.dac_delay
    total = 0j
    for steps in element_steps(stage, bits, np.shape(bits)[1] == 5):
        total += np.sum(steps * np.exp(-1j * omega * edges))
    phasor = 2 / (cycles * stage.period) * total / (1j * omega)
    return phasor * (stage.tone_correction if corrected else 1.0)


def tone_gain(stage, amplitude, phase, cycles=PATTERN_CYCLES, bins=TONE_BINS, corrected=True):
    """DAC current over pin voltage at the tone, both as phasors, over the pattern."""
    samples, frequency = tone_samples(stage, amplitude, phase, cycles, bins)
    current = dac_tone(stage, decide(stage, samples), frequency, corrected)
    return current / (amplitude * cmath.exp(1j * (phase - math.pi / 2)))


def pattern_bits(stage, amplitude, phase, cycles=PATTERN_CYCLES, bins=TONE_BINS):
    """The model's own flash decisions over the pattern, one row an edge."""
    samples, _ = tone_samples(stage, amplitude, phase, cycles, bins)
    return decide(stage, samples)


def residue_tone(stage, amplitude, phase, cycles=PATTERN_CYCLES, bins=TONE_BINS, bits=None):
    """Phasor of the tone in the differential residue: delay line plus DAC through the amplifier.

    bits, when given, are the flash's decisions at edges 0 to cycles-1 and stand in for the
    model's own flash; a fifth column is the dither bit.
    """
    frequency = stage.clock * bins / cycles
    if bits is None:
        bits = pattern_bits(stage, amplitude, phase, cycles, bins)
    elif np.shape(bits) not in ((cycles, 4), (cycles, 5)):
        raise ModelError(f"the decisions must be {cycles} rows of 4 bits, or 5 with the dither")
    pins = amplitude * cmath.exp(1j * (phase - math.pi / 2))
    current = dac_tone(stage, bits, frequency)
    return complex(stage.lattice(frequency) * pins + stage.transimpedance(frequency) * current)


def leakage_pct(stage, phase, amplitude=None, cycles=PATTERN_CYCLES, bins=TONE_BINS, bits=None):
    """Tone amplitude in the residue in percent of stage-2 full scale, as the leakage bench reads it."""
    amplitude = pin_peak() if amplitude is None else amplitude
    return 100 * abs(residue_tone(stage, amplitude, phase, cycles, bins, bits)) / FULL_SCALE_PEAK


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


def dac_samples(stage, bits, jitter, sample_times_offset, dither=False):
    """The amplifier's output from the DAC's current, at each clock edge plus the offset.

    The record is one period of a periodic waveform. Element steps at edge n+1 plus the rising or
    falling DAC delay and the edge's jitter. The Fourier coefficients are taken exactly for the
    steps of each direction and as a power series in the jitter, each term an FFT.
    """
    cycles = len(bits)
    period = stage.period
    harmonics = np.arange(1, HARMONICS_PER_CLOCK * cycles + 1)
    omega = 2 * math.pi * harmonics / (cycles * period)
    next_edge = np.exp(-2j * math.pi * np.arange(cycles) / cycles)
    levels = -(np.asarray(bits, dtype=float) - 0.5) @ stage.element_currents(dither)
    mean = np.mean(levels)
    coefficients = np.zeros(harmonics.size, dtype=complex)
    for steps, delay in zip(element_steps(stage, bits, dither), stage.edge_delays()):
        series = np.zeros(harmonics.size, dtype=complex)
        for order in range(JITTER_TERMS if np.any(jitter) else 1):
            spectrum = np.fft.fft(steps * jitter ** order) * next_edge
            series += (-1j * omega) ** order / math.factorial(order) * spectrum[harmonics % cycles]
        coefficients += series * np.exp(-1j * omega * delay)
        # a step that comes later leaves the level before it on for longer
        mean -= np.sum(steps * (delay + jitter)) / (cycles * period)
    coefficients /= 1j * omega * cycles * period

    weighted = stage.transimpedance(harmonics / (cycles * period)) * coefficients
    weighted *= np.exp(1j * omega * sample_times_offset)
    folded = np.zeros(cycles, dtype=complex)
    np.add.at(folded, harmonics % cycles, weighted)
    return np.real(stage.transimpedance(0.0)) * mean + 2 * np.real(np.fft.ifft(folded) * cycles)


def noise_samples(stage, cycles, rng, density=None):
    """Output noise at the stage-2 samples, folded from a .noise density (stage.noise by default)."""
    density = stage.noise if density is None else density
    if density is None:
        return np.zeros(cycles)
    rate = stage.clock
    bins = np.arange(1, cycles // 2)
    step = rate / cycles
    top = density.frequencies[-1]
    folded = np.zeros(bins.size)
    for alias in range(int(math.ceil(top / rate)) + 1):
        for frequency in (alias * rate + bins * step, (alias + 1) * rate - bins * step):
            inside = (frequency >= density.frequencies[0]) & (frequency <= top)
            folded += np.where(inside, np.abs(density(frequency)) ** 2, 0.0)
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
    dither: np.ndarray = None

    def elements(self):
        """The bits the back end weighs: the flash's, then the dither's when it runs."""
        return self.bits if self.dither is None else np.column_stack([self.bits, self.dither])


def run(stage, tones, cycles, seed=SEED, jitter=True, noise=True, offset=True, ideal_stage2=False, dither=True,
        dither_start=0):
    """One periodic record: flash bits, dither bits, stage-2 codes and the input at the flash's
    sampling instants. The offsets belong to the part and are the same in every record."""
    rng = np.random.default_rng(seed)
    instants = flash_times(stage, cycles)
    bits = decide(stage, tones.at(instants), offsets(stage) if offset else None)
    dither_bits = (dither_sequence.sequence(dither_start + cycles)[dither_start:].astype(float)
                   if dither else None)
    elements = bits if dither_bits is None else np.column_stack([bits, dither_bits])
    edge_jitter = rng.normal(0.0, stage.jitter_rms, cycles) if jitter and stage.jitter_rms else np.zeros(cycles)

    sample_times = np.arange(cycles) * stage.period + stage.stage2_sample
    residue = (tones.through(stage.lattice, sample_times)
               + dac_samples(stage, elements, edge_jitter, stage.stage2_sample, dither))
    if noise:
        residue = residue + noise_samples(stage, cycles, rng)
        if stage.noise_code is not None:
            # the DAC reference's noise is common to every unit, so it scales with the net code
            net = np.sum(bits - 0.5, axis=1)
            residue = residue + net / 2 * noise_samples(stage, cycles, rng, stage.noise_code)
    stage2 = residue if ideal_stage2 else quantize_stage2(stage, residue)
    return Record(bits, stage2, residue, tones.at(np.mean(instants, axis=1)), dither_bits)


# recombination

@dataclass
class Recombination:
    """Two FIR filters: one on the thermometer code, shared by the elements through their weights,
    and one on the stage-2 code. The dither, when it runs, is one more element with its own
    weight, so it is subtracted with the code. Taps are centred, since only latency is lost."""
    code_taps: np.ndarray
    weights: np.ndarray
    stage2_taps: np.ndarray
    offset: float = 0.0

    def apply(self, record):
        elements = record.elements()
        if elements.shape[1] != len(self.weights):
            raise ModelError(f"the recombination weighs {len(self.weights)} elements, the record holds "
                             f"{elements.shape[1]}")
        code = (elements - 0.5) @ self.weights
        return (circular_filter(code, self.code_taps) + circular_filter(record.stage2, self.stage2_taps)
                + self.offset)

    def with_stage2_taps(self, taps):
        return Recombination(self.code_taps, self.weights, np.asarray(taps, dtype=float), self.offset)


def circular_filter(sequence, taps):
    half = len(taps) // 2
    return sum(tap * np.roll(sequence, shift) for shift, tap in zip(range(-half, half + 1), taps))


def shifted(sequence, taps):
    half = taps // 2
    return np.column_stack([np.roll(sequence, shift) for shift in range(-half, half + 1)])


def band_weights(count, cycles):
    return np.where(np.arange(count) <= int(BAND_FRACTION * cycles), 1.0, OUT_OF_BAND_WEIGHT)


def in_band_rows(matrix, cycles, clock):
    """The regressors' DFT bins as real rows, those beyond the band weighted down.

    The error counts only in band, but a fit on the in-band bins alone leaves the filters free
    beyond it and grows taps of 1e6 that turn stage 2's quantization into in-band error.
    """
    spectrum = np.fft.rfft(matrix, axis=0)
    kept = spectrum * band_weights(spectrum.shape[0], cycles)[:, None]
    return np.vstack([kept.real, kept.imag[1:]])


def fit_recombination(record, cycles, clock, taps=RECOMBINATION_TAPS):
    """Least squares on the in-band error.

    Each element first gets a filter of its own. The weights are the first singular vector of
    those filters, and both shared filters are then fitted again with the weights held, since
    alternating between weights and taps converges too slowly on thermometer codes.
    """
    elements = record.elements()
    count = elements.shape[1]
    stage2 = shifted(record.stage2, taps)
    target = in_band_rows(record.reference[:, None], cycles, clock)[:, 0]
    constant = in_band_rows(np.ones((cycles, 1)), cycles, clock)
    own = np.hstack([shifted(elements[:, k] - 0.5, taps) for k in range(count)])
    matrix = in_band_rows(np.hstack([own, stage2]), cycles, clock)
    solution, *_ = scipy.linalg.lstsq(np.hstack([matrix, constant]), target)
    filters = solution[:count * taps].reshape(count, taps)
    # beyond the band the filters are barely held, so the weights come from their in-band responses
    half = taps // 2
    responses = np.column_stack([response_spectrum(row, -half, cycles) for row in filters])
    responses = responses[:int(BAND_FRACTION * cycles) + 1]
    left = np.linalg.svd(responses.T, full_matrices=False)[0][:, 0]
    flash = record.bits.shape[1]
    weights = np.real(left * np.exp(-1j * np.angle(np.sum(left[:flash]))))
    weights = weights / np.mean(weights[:flash])

    code = shifted((elements - 0.5) @ weights, taps)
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


def calibrate(stage, cycles=CALIBRATION_CYCLES, seed=SEED, ideal_stage2=False, jitter=True, noise=True,
              dither=True):
    """The foreground calibration: the recombination fitted on what the chip gives out (element
    bits, dither bits and stage-2 codes) while known tones drive the input. Jitter, noise and
    stage 2's quantization are in the record, which is long enough that the 199 unknowns take up
    little of them."""
    record = run(stage, calibration_tones(stage, cycles, seed), cycles, seed, jitter=jitter, noise=noise,
                 ideal_stage2=ideal_stage2, dither=dither)
    return fit_recombination(record, cycles, stage.clock)


# background estimator

def correlate_dither(record, lags=None):
    """The stage-2 codes' response to the dither, tap k at k periods after the dither's period.

    This is what the back end accumulates: each code times the dither bit of k periods before,
    as +1/2 or -1/2, over the record.
    """
    if record.dither is None:
        raise ModelError("the record holds no dither")
    lags = ESTIMATOR_LAGS if lags is None else lags
    sign = record.dither - np.mean(record.dither)
    codes = record.stage2 - np.mean(record.stage2)
    return np.array([np.mean(codes * np.roll(sign, lag)) for lag in range(lags)]) / np.mean(sign ** 2)


def exact_dither_response(stage, cycles=4096, lags=None):
    """The response that the estimator converges to, from a record with nothing but the dither."""
    lags = ESTIMATOR_LAGS if lags is None else lags
    quiet = Tones(np.array([stage.clock / cycles]), np.array([0.0]), np.array([0.0]))
    record = run(stage, quiet, cycles, jitter=False, noise=False, offset=False, ideal_stage2=True)
    sign = record.dither - 0.5
    matrix = np.column_stack([np.roll(sign, lag) for lag in range(lags)] + [np.ones(cycles)])
    solution, *_ = scipy.linalg.lstsq(matrix, record.stage2)
    return solution[:lags]


def response_spectrum(taps, first_lag, cycles):
    """The taps' DFT at the bins 0 to cycles/2, tap i at lag first_lag + i."""
    lags = first_lag + np.arange(len(taps))
    bins = np.arange(cycles // 2 + 1)
    return np.exp(-2j * math.pi * np.outer(bins, lags) / cycles) @ np.asarray(taps)


def in_band_error(estimate, exact, cycles=1024):
    """The estimate's in-band error over the exact response's in-band magnitude, both rms."""
    band = slice(0, int(BAND_FRACTION * cycles) + 1)
    error = response_spectrum(np.asarray(estimate) - exact, 0, cycles)[band]
    scale = response_spectrum(exact, 0, cycles)[band]
    return math.sqrt(np.mean(np.abs(error) ** 2) / np.mean(np.abs(scale) ** 2))


def closed_form_error(samples, fraction=DITHER_FRACTION, lags=None):
    """2.3 / (a sqrt(N)) for 33 taps, each tap adding its own share of the error."""
    lags = ESTIMATOR_LAGS if lags is None else lags
    return 2.3 * math.sqrt(lags / 33) / (fraction * math.sqrt(samples))


@dataclass
class Estimate:
    """The estimator's view of one stage: the exact response, and a simulated record's estimate."""
    exact: np.ndarray
    measured: np.ndarray
    simulated: int

    def response(self, samples=ESTIMATOR_SAMPLES):
        """The estimate after a record of the given length. The error comes from the rest of the
        stage-2 code, which the dither does not correlate with, so it falls as one over the
        square root of the record."""
        return self.exact + (self.measured - self.exact) * math.sqrt(self.simulated / samples)

    def error(self, samples=ESTIMATOR_SAMPLES):
        return in_band_error(self.response(samples), self.exact)


def estimate_response(stage, simulated=ESTIMATOR_SIMULATED, seed=ESTIMATOR_SEED):
    """The estimator on a simulated record with a -1 dBFS band-edge tone, noise, jitter and stage
    2's quantization, correlated as the back end does. Each seed takes its own tone phase and its
    own part of the dither sequence, as records taken at different times would."""
    exact = exact_dither_response(stage)
    rng = np.random.default_rng(seed)
    bins = TONE_BINS * simulated // PATTERN_CYCLES
    tone = Tones(np.array([bins * stage.clock / simulated]), np.array([pin_peak()]), rng.uniform(0, 2 * math.pi, 1))
    start = int(rng.integers(0, 2 ** dither_sequence.DEGREE - 1))
    record = run(stage, tone, simulated, seed, dither_start=start)
    return Estimate(exact, correlate_dither(record), simulated)


def solve_stage2_taps(recombination, calibrated, tracked, cycles=1024):
    """Stage-2 taps whose product with the tracked response equals the calibrated set's product
    with the response at calibration, in band, with the bins beyond it weighted down."""
    taps = len(recombination.stage2_taps)
    half = taps // 2
    target = response_spectrum(recombination.stage2_taps, -half, cycles) * response_spectrum(calibrated, 0, cycles)
    now = response_spectrum(tracked, 0, cycles)
    bins = np.arange(cycles // 2 + 1)
    basis = np.exp(-2j * math.pi * np.outer(bins, np.arange(-half, half + 1)) / cycles) * now[:, None]
    weight = band_weights(bins.size, cycles)
    rows = basis * weight[:, None]
    goal = target * weight
    solution, *_ = scipy.linalg.lstsq(np.vstack([rows.real, rows.imag]), np.concatenate([goal.real, goal.imag]))
    return solution


def product_residual(tracked, calibrated, calibration_exact, corner_exact, cycles=1024):
    """The in-band rms error of the tracked stage-2 filter's product with the corner's exact
    response against the calibrated filter's product with the calibration point's, over the
    latter's rms."""
    half = len(tracked.stage2_taps) // 2
    band = slice(0, int(BAND_FRACTION * cycles) + 1)
    wanted = (response_spectrum(calibrated.stage2_taps, -half, cycles)
              * response_spectrum(calibration_exact, 0, cycles))[band]
    got = (response_spectrum(tracked.stage2_taps, -half, cycles) * response_spectrum(corner_exact, 0, cycles))[band]
    return math.sqrt(np.mean(np.abs(got - wanted) ** 2) / np.mean(np.abs(wanted) ** 2))


@dataclass
class Tracking:
    recombination: Recombination
    calibration: Estimate
    corner: Estimate
    residual: float
    samples: int


def track(calibration_stage, corner_stage, recombination, samples=ESTIMATOR_SAMPLES, estimates=None):
    """The background estimator converged at the corner, from the set fitted at calibration. The
    response at calibration is the estimator's own, taken there with a record of the same length."""
    if estimates is None:
        estimates = (estimate_response(calibration_stage, seed=ESTIMATOR_SEED),
                     estimate_response(corner_stage, seed=ESTIMATOR_SEED + 1))
    at_calibration, at_corner = estimates
    tracked = recombination.with_stage2_taps(
        solve_stage2_taps(recombination, at_calibration.response(samples), at_corner.response(samples)))
    residual = product_residual(tracked, recombination, at_calibration.exact, at_corner.exact)
    return Tracking(tracked, at_calibration, at_corner, residual, samples)


# SNDR

def sndr_tone(stage, amplitude, bins, cycles):
    bins = TONE_BINS * cycles // PATTERN_CYCLES if bins is None else bins
    return Tones(np.array([bins * stage.clock / cycles]), np.array([amplitude]), np.array([0.3]))


def in_band_sndr(output, bins, cycles):
    power = np.abs(np.fft.rfft(output)) ** 2
    top = int(BAND_FRACTION * cycles)
    signal = power[bins]
    error = np.sum(power[1:top + 1]) - signal
    if not (signal > 0 and error > 0):
        raise ModelError("the recombined output holds no tone or no error in band")
    return 10 * math.log10(signal / error), power / signal


def sndr_db(stage, recombination, amplitude=None, bins=None, cycles=SNDR_CYCLES, seed=SEED,
            jitter=True, noise=True, offset=True, ideal_stage2=False, spectrum=False, dither=True):
    """In-band SNDR of the recombined output for one coherent tone."""
    amplitude = pin_peak() if amplitude is None else amplitude
    bins = TONE_BINS * cycles // PATTERN_CYCLES if bins is None else bins
    tone = sndr_tone(stage, amplitude, bins, cycles)
    record = run(stage, tone, cycles, seed, jitter=jitter, noise=noise, offset=offset, ideal_stage2=ideal_stage2,
                 dither=dither)
    value, power = in_band_sndr(recombination.apply(record), bins, cycles)
    if spectrum:
        return value, np.arange(power.size) * stage.clock / cycles, power
    return value


def noise_only_sndr_db(stage, recombination, cycles=SNDR_CYCLES, seed=SEED):
    """SNDR with the thermal noise as the only error: the recombined output with the noise less the
    same record without it, stage 2 unquantized."""
    bins = TONE_BINS * cycles // PATTERN_CYCLES
    tone = sndr_tone(stage, pin_peak(), bins, cycles)
    noisy = recombination.apply(run(stage, tone, cycles, seed, ideal_stage2=True))
    quiet = recombination.apply(run(stage, tone, cycles, seed, noise=False, ideal_stage2=True))
    power = np.abs(np.fft.rfft(noisy)) ** 2
    error = np.abs(np.fft.rfft(noisy - quiet)) ** 2
    top = int(BAND_FRACTION * cycles)
    noise_power = np.sum(error[1:top + 1]) - error[bins]
    if not noise_power > 0:
        raise ModelError("the record holds no thermal noise in band")
    return 10 * math.log10(power[bins] / noise_power)
