"""Flash, flip-flop and DAC path: a short transient for its parameters, and its tone gain."""

import cmath
import math
import os
from dataclasses import dataclass

import numpy as np

from cestra import measure
from cestra.leakage_bench import PATH_CIRCUIT

VDD = 1.8
TEMP = 27
COMMON_MODE = 0.9
SOURCE_OHMS = 50
PATTERN_CYCLES = 128
IDEAL_THRESHOLDS = (-0.375, -0.125, 0.125, 0.375)

# pin voltage difference held between probes, one level for each code
LEVELS = (-0.5, -0.25, 0.0, 0.25, 0.5)
FIRST_PROBE_EDGE = 3
PROBE_EDGES = 2
PASSES = 2
# the crossing of every probe ramp is searched by halving, from this guess before the source's edge
FIRST_GUESS = -0.75e-9
FIRST_STEP = 0.32e-9
# the estimate of each direction is changed in this part of the period after the retiming edge
UPDATE_WINDOW = (0.15, 0.35)
ESTIMATE_FARADS = 1e-12

TAPS = (
    ("p_plus188", "n_minus188"),
    ("p_plus63_delayed", "n_minus63_delayed"),
    ("p_minus63_delayed", "n_plus63_delayed"),
    ("p_minus188", "n_plus188"),
)


@dataclass(frozen=True)
class PathParameters:
    """The path at one corner, at 1.8 V and 27 C.

    Times are from the clock pin's rising edge. The unit currents are signed, as the change of
    (i(vsp) - i(vsn))/2 when an element turns on, and element k follows the comparator whose
    threshold is the k-th from the lowest. Each update pair is for the element turning on and off:
    the delays are where the current makes half of its step, the centroids where an ideal step of
    the same area would be. Each sampling instant pair is for a rising and a falling input, and
    already holds that comparator's tap delay at the tone. A sampling window is the width of the
    interval that the probes leave for the instant, negative where they contradict each other.
    The thresholds are the static ones at the comparators' taps, referred to the pins.
    """
    unit_currents: tuple
    zero_code_current: float
    update_delays: tuple
    update_centroids: tuple
    sampling_instants: tuple
    tap_gains: tuple
    thresholds: tuple
    clock_edge: float
    pin_delay: float
    sampling_windows: tuple = (0.0, 0.0)

    @property
    def update_delay(self):
        return float(np.mean(self.update_delays))

    @property
    def sampling_instant(self):
        return float(np.mean(self.sampling_instants))


def pin_peak():
    return measure.FULL_SCALE_PEAK * 10 ** (measure.PIN_LEVEL_DBFS / 20)


def tone_slope(threshold, mode):
    """Slope of the -1 dBFS pin tone where it crosses a threshold."""
    peak = pin_peak()
    return 2 * math.pi * mode.tone * peak * math.sqrt(1 - (threshold / peak) ** 2)


@dataclass(frozen=True)
class Probe:
    comparator: int
    rising: bool
    edge: int
    before: float
    after: float
    step: float


def probes():
    """Code 0 up to 4 and back, each pass, every comparator crossed once each way.

    A direction's steps halve from one of its probes to the next, over both passes.
    """
    plan = []
    order = [(k, True) for k in range(4)] + [(k, False) for k in reversed(range(4))]
    for number in range(PASSES * len(order)):
        comparator, rising = order[number % len(order)]
        before = LEVELS[comparator] if rising else LEVELS[comparator + 1]
        after = LEVELS[comparator + 1] if rising else LEVELS[comparator]
        index = number // len(order) * 4 + (comparator if rising else 3 - comparator)
        plan.append(Probe(comparator, rising, FIRST_PROBE_EDGE + PROBE_EDGES * number, before, after,
                          FIRST_STEP / 2 ** index))
    return plan


def last_edge():
    return probes()[-1].edge + 3


def source_edge(edge, mode):
    return (edge + 0.5) * mode.period


def drive_expression(mode):
    """Pin voltage difference: clipped ramps at the tone's slope through each comparator's own
    threshold, timed by the source's clock edge, the tap's skew and the direction's estimate (nodes
    in volts per nanosecond)."""
    terms = [f"{LEVELS[0]}"]
    for probe in probes():
        k = probe.comparator
        slope = tone_slope(IDEAL_THRESHOLDS[k], mode) * (1 if probe.rising else -1)
        estimate = "estrise" if probe.rising else "estfall"
        low, high = sorted((probe.before, probe.after))
        instant = f"{source_edge(probe.edge, mode):.6g}+(v({estimate})-v(skew{k}))*1e-9"
        terms.append(f"min(max(v(threshold{k}){slope:+.6g}*(time-({instant})),{low}),{high})-({probe.before})")
    # a leading + only continues the line, so every term carries its own
    return "\n+ + ".join(terms)


def update_gates(mode):
    """A gate source for each direction and comparator, whose pulses carry the step in ns."""
    lines = []
    rise_time = 0.05 * mode.period
    start, stop = (fraction * mode.period for fraction in UPDATE_WINDOW)
    for rising in (True, False):
        for comparator in range(4):
            points = [(0.0, 0.0)]
            for probe in probes():
                if probe.rising != rising or probe.comparator != comparator:
                    continue
                origin = source_edge(probe.edge + 1, mode)
                height = probe.step * 1e9
                points += [(origin + start, 0.0), (origin + start + rise_time, height),
                           (origin + stop - rise_time, height), (origin + stop, 0.0)]
            name = f"gate{'rise' if rising else 'fall'}{comparator}"
            pairs = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
            lines.append(f"v{name} {name} 0 pwl({pairs})")
    return "\n".join(lines)


def estimate_sources(mode):
    """Each direction's estimate moves later when its comparator saw the crossing already passed."""
    width = (UPDATE_WINDOW[1] - UPDATE_WINDOW[0] - 0.05) * mode.period
    # reading the flip-flops' outputs here costs about 23 Newton iterations a time point against
    # four without, and a buffer or a filter of up to 1 ns did not help
    lines = []
    for direction, sign in (("rise", 1), ("fall", -1)):
        terms = " + ".join(f"v(gate{direction}{k})*(2*v(d{k})/{VDD}-1)" for k in range(4))
        lines += [
            f"vstart{direction} start{direction} 0 {FIRST_GUESS * 1e9}",
            f"rest{direction} est{direction} start{direction} 1e9",
            f"cest{direction} est{direction} 0 {ESTIMATE_FARADS}",
            f"best{direction} 0 est{direction} i={sign * ESTIMATE_FARADS / width:.6g}*({terms})",
        ]
    return "\n".join(lines)


def threshold_sources():
    """Static threshold and tap skew of each comparator, set by the control block before the
    transient, so that every probe crosses its own comparator's threshold at the same instant."""
    return "\n".join(f"vthreshold{k} threshold{k} 0 {IDEAL_THRESHOLDS[k]}\nvskew{k} skew{k} 0 0"
                     for k in range(4))


def deck_body(mode, common_mode):
    period = mode.period
    return f"""vsupply vdd 0 {VDD}
vdriver vdrv 0 {VDD}
vclock clksrc 0 pulse(0 {VDD} {period / 2} 100p 100p {period / 2 - 100e-12} {period})
xclockdrv clksrc 0 0 vdrv vdrv clkpin sky130_fd_sc_hd__clkbuf_4
bdrive drive 0 v={drive_expression(mode)}
bsourcep drivep 0 v={common_mode}+v(drive)/2
bsourcen driven 0 v={common_mode}-v(drive)/2
vacp srcp drivep dc 0 ac 0.5
vacn srcn driven dc 0 ac 0.5 180
rp srcp vinp {SOURCE_OHMS}
rn srcn vinn {SOURCE_OHMS}
{update_gates(mode)}
{estimate_sources(mode)}
{threshold_sources()}
{PATH_CIRCUIT}"""


def tap_difference(k):
    positive, negative = TAPS[k]
    return f"v(xflash.{positive}) - v(xflash.{negative})"


def deck_control(mode):
    stop = (last_edge() + 1) * mode.period
    taps = " ".join(f"v(xflash.{node})" for pair in TAPS for node in pair)
    lines = [
        f"option temp={TEMP}",
        f"save v(vinp) v(vinn) v(srcp) v(srcn) v(clkpin) v(d0) v(d1) v(d2) v(d3) vsp#branch vsn#branch {taps}",
        "op",
    ]
    for k in range(4):
        lines += [f"let threshold{k} = v(vinp) - v(vinn) - ({tap_difference(k)})",
                  f"print threshold{k}", f"alter vthreshold{k} dc = $&threshold{k}"]
    lines += [
        f"ac lin 1 {mode.tone} {mode.tone}",
        "let pins = v(vinp) - v(vinn)",
        "let pingain = pins / (v(srcp) - v(srcn))",
        "print real(pingain) imag(pingain)",
    ]
    for k in range(4):
        lines += [f"let tapgain{k} = ({tap_difference(k)}) / pins", f"print real(tapgain{k}) imag(tapgain{k})",
                  f"let tapdelay{k} = -1e9 * ph(tapgain{k}) / (2 * pi * {mode.tone})"]
    lines.append("let meandelay = (tapdelay0 + tapdelay1 + tapdelay2 + tapdelay3) / 4")
    for k in range(4):
        lines += [f"let skew{k} = tapdelay{k} - meandelay", f"alter vskew{k} dc = $&skew{k}"]
    lines += [
        f"tran 20p {stop} 0 {mode.max_step}",
        "set wr_singlescale",
        "set wr_vecnames",
        "let idac = (i(vsp) - i(vsn)) / 2",
        "let vpins = v(vinp) - v(vinn)",
        "let clock = v(clkpin)",
    ]
    names = ["vpins", "idac", "clock"]
    for k in range(4):
        lines.append(f"let tap{k} = {tap_difference(k)}")
        lines.append(f"let q{k} = v(d{k})")
        names += [f"tap{k}", f"q{k}"]
    lines.append(f"wrdata short_path.txt {' '.join(names)}")
    return "\n".join(lines)


def printed_value(text, name):
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            try:
                return float(fields[1].split()[0].rstrip(","))
            except (ValueError, IndexError):
                break
    raise measure.MeasurementError(f"the short path run printed no {name}")


def printed_complex(text, name):
    values = {}
    for part in ("real", "imag"):
        for line in text.splitlines():
            fields = line.split("=")
            if len(fields) == 2 and fields[0].strip() == f"{part}({name})":
                try:
                    values[part] = float(fields[1].split()[0].rstrip(","))
                except (ValueError, IndexError):
                    pass
    if len(values) != 2:
        raise measure.MeasurementError(f"the short path run printed no {name}")
    return complex(values["real"], values["imag"])


def short_transient(simulator, mode, common_mode=None):
    """Runs the path at the corner's process, 1.8 V and 27 C, and returns its PathParameters."""
    if common_mode is None:
        common_mode = float(os.environ.get("SIGNOFF_CM", COMMON_MODE))
    text = simulator.run("short_path", deck_body(mode, common_mode), deck_control(mode))
    pin_gain = printed_complex(text, "pingain")
    tap_gains = [printed_complex(text, f"tapgain{k}") for k in range(4)]
    thresholds = [printed_value(text, f"threshold{k}") for k in range(4)]
    table = measure.read_table(simulator.directory / "short_path.txt")
    return path_parameters(table, mode, pin_gain, tap_gains, thresholds)


def rising_crossings(time, signal, level):
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_edges(table, mode):
    """The clock pin's rising edges, indexed by period."""
    edges = rising_crossings(table["time"], table["clock"], VDD / 2)
    numbers = np.round((edges - mode.period / 2) / mode.period).astype(int)
    if len(edges) <= last_edge() or np.any(np.diff(numbers) != 1) or numbers[0] != 0:
        raise measure.MeasurementError(f"the clock pin shows {len(edges)} regular edges, "
                                       f"{last_edge() + 1} expected")
    return edges


def value_at(table, name, instant):
    return float(np.interp(instant, table["time"], table[name]))


def mean_between(table, name, start, stop):
    keep = (table["time"] >= start) & (table["time"] <= stop)
    if np.count_nonzero(keep) < 2:
        raise measure.MeasurementError(f"no samples of {name} between {start:g} and {stop:g} s")
    return float(np.trapezoid(table[name][keep], table["time"][keep]) / (table["time"][keep][-1] - table["time"][keep][0]))


def code_at(table, instant):
    return tuple(int(value_at(table, f"q{k}", instant) > VDD / 2) for k in range(4))


def thermometer(level):
    return tuple(int(level > threshold) for threshold in IDEAL_THRESHOLDS)


def tap_crossing(table, k, edge, mode):
    """Where tap k crosses zero near a clock edge, extrapolated from before the edge, since the
    comparator's kickback moves the tap from the edge on."""
    time = table["time"]
    keep = (time >= edge - 0.08 * mode.period) & (time <= edge)
    if np.count_nonzero(keep) < 4:
        raise measure.MeasurementError("too few points before a clock edge to fit a tap")
    offset = time[keep] - edge
    coefficients = np.polyfit(offset, table[f"tap{k}"][keep], 2)
    roots = [root.real for root in np.roots(coefficients)
             if np.isreal(root) and -0.3 * mode.period < root.real < 0.3 * mode.period]
    if not roots:
        raise measure.MeasurementError(f"tap {k} does not cross its threshold near {edge:g} s")
    return min(roots, key=abs)


def path_parameters(table, mode, pin_gain, tap_gains, thresholds):
    """PathParameters from the short transient's table, its AC figures and the static thresholds
    of its operating point."""
    for name in ("time", "vpins", "idac", "clock", *(f"tap{k}" for k in range(4)), *(f"q{k}" for k in range(4))):
        if name not in table:
            raise measure.MeasurementError(f"column {name} is missing")
    period = mode.period
    edges = clock_edges(table, mode)

    # held levels and the code each one shows
    def held(edge):
        start, stop = edges[edge] + 0.5 * period, edges[edge + 1]
        return mean_between(table, "idac", start, stop), code_at(table, (start + stop) / 2)

    plan = probes()
    first, first_code = held(plan[0].edge - 1)
    if first_code != thermometer(plan[0].before):
        raise measure.MeasurementError(f"the flash shows code {first_code} before the first probe")
    levels = [first]
    zero = [first]
    steps = {(k, rising): [] for k in range(4) for rising in (True, False)}
    delays = {(k, rising): [] for k in range(4) for rising in (True, False)}
    centroids = {(k, rising): [] for k in range(4) for rising in (True, False)}
    bounds = {True: [-math.inf, math.inf], False: [-math.inf, math.inf]}

    for probe in plan:
        k = probe.comparator
        current, code = held(probe.edge + 2)
        if code != thermometer(probe.after):
            raise measure.MeasurementError(
                f"comparator {k} did not decide {'up' if probe.rising else 'down'} at edge {probe.edge}: "
                f"code {code}")
        before = levels[-1]
        levels.append(current)
        if code == (0, 0, 0, 0):
            zero.append(current)
        steps[k, probe.rising].append((current - before) * (1 if probe.rising else -1))

        # decision at the probe edge, retimed on the next
        decided = code_at(table, edges[probe.edge + 1] + 0.25 * period)[k]
        in_time = decided == int(probe.rising)
        crossing = tap_crossing(table, k, edges[probe.edge], mode)
        side = bounds[probe.rising]
        if in_time:
            side[0] = max(side[0], crossing)
        else:
            side[1] = min(side[1], crossing)

        # half of the step, after the edge that retimed it
        update_edge = probe.edge + (1 if in_time else 2)
        time = table["time"]
        keep = (time >= edges[update_edge]) & (time <= edges[update_edge] + period)
        middle = (before + current) / 2
        moving = (table["idac"][keep] - middle) * np.sign(current - before)
        passed = np.nonzero(moving > 0)[0]
        if len(passed) == 0 or passed[0] == 0:
            raise measure.MeasurementError(f"no DAC step after edge {update_edge}")
        index = np.nonzero(keep)[0][passed[0]]
        fraction = (middle - table["idac"][index - 1]) / (table["idac"][index] - table["idac"][index - 1])
        instant = time[index - 1] + fraction * (time[index] - time[index - 1])
        delays[k, probe.rising].append(instant - edges[update_edge])
        settled = (table["idac"][keep] - before) / (current - before)
        centroids[k, probe.rising].append(
            time[keep][-1] - np.trapezoid(settled, time[keep]) - edges[update_edge])

    apertures, windows = {}, {}
    for rising, (low, high) in bounds.items():
        if not (math.isfinite(low) and math.isfinite(high)):
            raise measure.MeasurementError(
                f"the {'rising' if rising else 'falling'} probes did not bracket the sampling instant")
        apertures[rising] = (low + high) / 2
        windows[rising] = high - low

    omega = 2 * math.pi * mode.tone
    tap_delays = [-cmath.phase(gain) / omega for gain in tap_gains]
    numbers = np.arange(len(edges))

    return PathParameters(
        unit_currents=tuple(float(np.mean(steps[k, True] + steps[k, False])) for k in range(4)),
        zero_code_current=float(np.mean(zero)),
        update_delays=tuple((float(np.mean(delays[k, True])), float(np.mean(delays[k, False]))) for k in range(4)),
        sampling_instants=tuple((apertures[True] - tap_delays[k], apertures[False] - tap_delays[k])
                                for k in range(4)),
        tap_gains=tuple(abs(gain) for gain in tap_gains),
        thresholds=tuple(thresholds),
        clock_edge=float(np.mean(edges - numbers * period)),
        pin_delay=-cmath.phase(pin_gain) / omega,
        sampling_windows=(windows[True], windows[False]),
        update_centroids=tuple((float(np.mean(centroids[k, True])), float(np.mean(centroids[k, False])))
                               for k in range(4)),
    )


def decisions(parameters, mode, thresholds=None):
    """Each comparator's decisions at the 128 edges of the pattern, for the -1 dBFS pin tone."""
    if thresholds is None:
        thresholds = IDEAL_THRESHOLDS
    omega = 2 * math.pi * mode.tone
    edges = parameters.clock_edge + np.arange(PATTERN_CYCLES) * mode.period
    result = []
    for k in range(4):
        rise, fall = parameters.sampling_instants[k]
        rising = np.cos(omega * (edges + (rise + fall) / 2 - parameters.pin_delay)) > 0
        instants = edges + np.where(rising, rise, fall)
        sampled = parameters.tap_gains[k] * pin_peak() * np.sin(omega * (instants - parameters.pin_delay))
        result.append(sampled > thresholds[k])
    return np.array(result)


def tone_gain(parameters, mode, thresholds=None):
    """DAC current into the summing nodes per volt at the pins, complex, for the bench's tone.

    Each element's current steps one period after its decision, at its update centroid, and
    holds, so the tone's coefficient over the coherent 128 periods is a sum over the steps. The
    half-step instants read 30 to 40 ps early at tt, because the steps settle with a slower tail.
    """
    omega = 2 * math.pi * mode.tone
    period = mode.period
    edges = parameters.clock_edge + np.arange(PATTERN_CYCLES) * period
    coefficient = 0j
    for k, decided in enumerate(decisions(parameters, mode, thresholds)):
        changed = decided != np.roll(decided, 1)
        on, off = parameters.update_centroids[k]
        instants = edges[changed] + period + np.where(decided[changed], on, off)
        signs = np.where(decided[changed], 1.0, -1.0)
        coefficient += parameters.unit_currents[k] * np.sum(signs * np.exp(-1j * omega * instants))
    current = 2 * coefficient / (PATTERN_CYCLES * period * 1j * omega)
    pins = -1j * pin_peak() * cmath.exp(-1j * omega * parameters.pin_delay)
    return complex(current / pins)


def path_delay(gain, mode):
    """The delay from the pins to the DAC current that a tone gain shows, as the bench prints it."""
    return (-cmath.phase(-gain) / (2 * math.pi * mode.tone)) % (1 / mode.tone)
