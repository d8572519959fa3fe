"""Model bench: block runs at the corner and mode, their parameter file, then the error model."""

import os

# one core a run, as for ngspice
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import argparse
import json
import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

from cestra import leakage_bench as bench
from cestra import measure, model

PARAMETER_FILE = "model_parameters.json"
CALIBRATION_VDD = 1.8
CALIBRATION_TEMP = 27
AC_POINTS_PER_DECADE = 40
AC_START = 1e4
NOISE_POINTS_PER_DECADE = 20
# the edge of the source clock, where the model's clock edges stand
CLOCK_EDGE_OFFSET = 50e-12
# the offset sigma is not simulated here, so the specification's bound stands in for it
OFFSET_SIGMA = model.OFFSET_SIGMA
INSTANT_STEP = 1e-12
NOISE_REPORT_HZ = 1e6


class ModelBenchError(Exception):
    pass


def ac_stop(mode):
    return model.HARMONICS_PER_CLOCK * mode.clock * 1.25


# the residue path's DAC pins as RESIDUE_PATH holds them (dp0 to dp3, then dn0 to dn3), middle code
MIDDLE_DAC_PINS = "vdd vdd 0 0 0 0 vdd vdd"
NOISE_CODES = (0, 2, 4)


def dac_pins(dac_code):
    bits = ["vdd" if element < dac_code else "0" for element in range(4)]
    return " ".join(bits + ["0" if bit == "vdd" else "vdd" for bit in bits])


def residue_path(dac_code):
    if bench.RESIDUE_PATH.count(MIDDLE_DAC_PINS) != 1:
        raise ModelBenchError("the residue path's DAC pins are not where the bench holds them")
    return bench.RESIDUE_PATH.replace(MIDDLE_DAC_PINS, dac_pins(dac_code))


def residue_body(mode, vdd, code, dac_code=2):
    lines = [f"vsupply vdd 0 {vdd}"]
    for pin, level in bench.control_levels(code, mode.fast, vdd).items():
        lines.append(f"v{pin} {pin} 0 {level}")
    lines += [
        f"vp srcp 0 dc {bench.DRIVER_COMMON_MODE} ac 0.5",
        f"vn srcn 0 dc {bench.DRIVER_COMMON_MODE} ac 0.5 180",
        f"rp srcp inp {bench.SOURCE_OHMS}",
        f"rn srcn inn {bench.SOURCE_OHMS}",
        "iinjectp 0 sp dc 0 ac 0",
        "iinjectn 0 sn dc 0 ac 0 180",
    ]
    return "\n".join(lines) + "\n" + residue_path(dac_code)


def read_columns(path, count):
    """Numbers of a wrdata file without names, one row a point."""
    try:
        rows = [[float(field) for field in line.split()] for line in Path(path).read_text().splitlines()
                if line.strip()]
    except (OSError, ValueError) as error:
        raise ModelBenchError(f"cannot read {path}: {error}") from None
    if not rows or any(len(row) != count for row in rows):
        raise ModelBenchError(f"{path} does not hold {count} columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelBenchError(f"{path} holds a value that is not finite")
    return data


def one_value(text, name):
    values = bench.printed(text, name)
    if len(values) != 1 or not math.isfinite(values[0]):
        raise ModelBenchError(f"{name} was not printed once")
    return values[0]


def residue_responses(simulator, mode, vdd, temp, code, label):
    """The residue path at one supply and temperature: the delay line's response per volt at the
    pins, the transimpedance from the summing nodes, the DAC reference current and the output
    noise density."""
    body = residue_body(mode, vdd, code)
    seed = simulator.run(f"model_seed_{label}", body, "\n".join([
        f"option temp={temp}", "op", "let reference = i(vdacbias)", "print reference",
        "set wr_vecnames", f"wrdata model_nodes_{label}.txt all"]))
    reference = one_value(seed, "reference")
    body += bench.node_voltages(simulator.directory / f"model_nodes_{label}.txt")

    sweep = f"ac dec {AC_POINTS_PER_DECADE} {AC_START} {ac_stop(mode)}"
    tone = f"ac lin 1 {mode.tone} {mode.tone}"
    control = [f"option temp={temp}"]
    for drive, (inputs, injection) in (("lattice", (0.5, 0)), ("transimpedance", (0, 0.5))):
        control += [f"alter @vp[acmag]={inputs}", f"alter @vn[acmag]={inputs}",
                    f"alter @iinjectp[acmag]={injection}", f"alter @iinjectn[acmag]={injection}"]
        for part, analysis in (("sweep", sweep), ("tone", tone)):
            ratio = ("(v(voutp) - v(voutn)) / (v(inp) - v(inn))" if drive == "lattice"
                     else "(v(voutp) - v(voutn)) / 0.5")
            control += [analysis, f"let response = {ratio}", "let re = real(response)",
                        "let im = imag(response)", "let hz = real(frequency)",
                        f"wrdata model_{drive}_{part}_{label}.txt hz re im"]
    simulator.run(f"model_ac_{label}", body, "\n".join(control))

    responses = {}
    for drive in ("lattice", "transimpedance"):
        data = np.vstack([read_columns(simulator.directory / f"model_{drive}_{part}_{label}.txt", 6)
                          for part in ("sweep", "tone")])
        responses[drive] = (data[:, 0], data[:, 3] + 1j * data[:, 5])
    return responses, reference


def output_noise(simulator, mode, vdd, temp, code, label, dac_code):
    """Output noise density of the residue path with the DAC held at a code, from .noise."""
    name = f"model_noise_{label}_{dac_code}"
    body = residue_body(mode, vdd, code, dac_code) + bench.node_voltages(
        simulator.directory / f"model_nodes_{label}.txt")
    control = "\n".join([
        f"option temp={temp}",
        f"noise v(voutp,voutn) vp dec {NOISE_POINTS_PER_DECADE} {AC_START} {ac_stop(mode)}",
        "setplot noise1", "let hz = real(frequency)", "let density = real(onoise_spectrum)",
        f"wrdata {name}.txt hz density"])
    simulator.run(name, body, control, klu=False)
    data = read_columns(simulator.directory / f"{name}.txt", 4)
    return data[:, 0], data[:, 3]


def noise_parts(simulator, mode, vdd, temp, code, label):
    """The output noise split into the part at the middle code and the part that the end codes add.

    The DAC's reference noise is common to every unit, so its output density scales with the net
    code, which is 0 at code 2 and 2 at codes 0 and 4.
    """
    densities = {}
    for dac_code in NOISE_CODES:
        frequencies, densities[dac_code] = output_noise(simulator, mode, vdd, temp, code, label, dac_code)
    ends = (densities[0] ** 2 + densities[4] ** 2) / 2
    added = np.sqrt(np.maximum(ends - densities[2] ** 2, 0.0))
    return frequencies, densities, added


def flash_thresholds(simulator, points):
    """Static thresholds of the four comparators from the strings' taps, pins at the common mode."""
    body = f"""vsupply vdd 0 {CALIBRATION_VDD}
vclock clk 0 0
vp vinp 0 {bench.DRIVER_COMMON_MODE}
vn vinn 0 {bench.DRIVER_COMMON_MODE}
xbias vcm ibota ibflash ibdac vdd 0 cestra_bias
xotaload ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdacload ibdac ibdac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xflash vinp vinn clk ibflash q0 q1 q2 q3 dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 vdd 0 cestra_flash
"""
    taps = [("p_plus188", "n_minus188"), ("p_plus63_delayed", "n_minus63_delayed"),
            ("p_minus63_delayed", "n_plus63_delayed"), ("p_minus188", "n_plus188")]
    control = []
    for label, (vdd, temp) in points.items():
        control += [f"alter vsupply dc={vdd}", f"option temp={temp}", "op"]
        for k, (plus, minus) in enumerate(taps):
            control += [f"let tap_{label}_{k} = v(xflash.{plus}) - v(xflash.{minus})",
                        f"print tap_{label}_{k}"]
    text = simulator.run("model_thresholds", body, "\n".join(control))
    return {label: -np.array([one_value(text, f"tap_{label}_{k}") for k in range(4)]) for label in points}


def pin_phasor(simulator, mode, vdd, temp, code):
    """Pins over source at the tone for the whole stage's input network."""
    body = bench.stimulus(mode, vdd, code) + bench.STAGE
    control = "\n".join([f"option temp={temp}", f"ac lin 1 {mode.tone} {mode.tone}",
                         "let pins = v(vinp) - v(vinn)", "print real(pins) imag(pins)"])
    text = simulator.run("model_input", body, control)
    return complex(one_value(text, "real(pins)"), one_value(text, "imag(pins)"))


def clock_edge(mode):
    """Time of the source clock's first rising edge, as the leakage bench's stimulus draws it."""
    return mode.period / 2 + CLOCK_EDGE_OFFSET


def path_figures(path, mode, thresholds):
    """The DAC path's unit currents, its delays and each comparator's sampling instant, from a
    transient of the flash, flip-flop and DAC path (the trim search's path.txt or the bench's own).

    The codes are read from the DAC current just before each edge. The delays are the median times
    from the edge to each step's midpoint, apart for steps up and down the code. Each comparator's
    instant is the middle of the range that gives its bits from the fitted pin sine. The tone
    correction is the transient's tone gain over the model's, both over the transient's own pattern.
    """
    try:
        table = measure.read_table(path)
        time_points, pins, current = table["time"], table["vpins"], table["idac"]
        pin_tone = measure.fit_tone_points(time_points, pins, mode.tone)
        current_tone = measure.fit_tone_points(time_points, current, mode.tone)
    except (measure.MeasurementError, KeyError) as error:
        raise ModelBenchError(f"{path}: {error}") from None
    path_gain = (current_tone.amplitude / pin_tone.amplitude) * np.exp(1j * (current_tone.phase - pin_tone.phase))
    first = clock_edge(mode)
    omega = 2 * math.pi * mode.tone
    # the model's edges sit on the source clock's edges
    phase = pin_tone.phase + omega * first

    # every edge whose code can be read 0.02 T before it inside the window
    edges = first + mode.period * np.arange(math.ceil((time_points[0] - first) / mode.period + 0.02),
                                            math.floor((time_points[-1] - first) / mode.period + 0.02) + 1)
    settled = np.interp(edges - 0.02 * mode.period, time_points, current)
    counts = np.clip(np.rint(2 - settled / model.UNIT_CURRENT), 0, 4).astype(int)
    if set(counts) != set(range(5)):
        raise ModelBenchError("the path transient does not show all five DAC levels")
    means = np.array([np.mean(settled[counts == count]) for count in range(5)])
    units = means[:-1] - means[1:]

    delays = {"rise": [], "fall": []}
    for index in range(1, len(edges)):
        if counts[index] == counts[index - 1]:
            continue
        middle = (settled[index] + settled[index - 1]) / 2
        window = (time_points > edges[index - 1]) & (time_points < edges[index - 1] + 0.6 * mode.period)
        times, values = time_points[window], current[window] - middle
        crossing = np.nonzero(np.sign(values[1:]) != np.sign(values[:-1]))[0]
        if crossing.size:
            i = crossing[0]
            delay = times[i] - values[i] * (times[i + 1] - times[i]) / (values[i + 1] - values[i]) - edges[index - 1]
            delays["rise" if counts[index] > counts[index - 1] else "fall"].append(delay)
    if not delays["rise"] or not delays["fall"]:
        raise ModelBenchError("the path transient lacks a DAC step up or down the code")
    rise, fall = float(np.median(delays["rise"])), float(np.median(delays["fall"]))
    dac_delay = float(np.median(delays["rise"] + delays["fall"]))

    # code n is held from edge n+1, so the code read before edge m+1 came from edge m-1
    sampled = edges[:-2] - first
    codes = counts[2:]
    candidates = np.arange(-0.3 * mode.period, 0.5 * mode.period, INSTANT_STEP)
    instants = []
    for k in range(4):
        bits = codes > k
        values = pin_tone.amplitude * np.sin(omega * (sampled[None, :] + candidates[:, None]) + phase) \
            + pin_tone.offset
        errors = np.sum((values > thresholds[k]) != bits[None, :], axis=1)
        best = np.flatnonzero(errors == errors.min())
        run = best[: np.argmax(np.diff(np.append(best, best[-1] + 2)) > 1) + 1]
        instants.append(float(np.mean(candidates[run])))

    stage = model.Stage(clock=mode.clock, thresholds=thresholds, unit_currents=units,
                        sampling_instants=np.array(instants), dac_delay=dac_delay)
    samples = pin_tone.amplitude * np.sin(omega * (sampled[:, None] + stage.sampling_instants[None, :]) + phase)
    mismatches = model.decide(stage, samples + pin_tone.offset) != (codes[:, None] > np.arange(4)[None, :])

    # the correction compares the DAC's tone with the model's on the transient's own codes, so
    # that a decision no instant reproduces does not enter it
    if len(counts) < model.PATTERN_CYCLES:
        raise ModelBenchError("the path transient holds less than a whole pattern of codes")
    pattern = (counts[:model.PATTERN_CYCLES, None] > np.arange(4)[None, :]).astype(float)
    origin = edges[0] - 2 * mode.period
    pins_phasor = pin_tone.amplitude * np.exp(1j * (pin_tone.phase + omega * origin - math.pi / 2))
    correction = path_gain / (model.dac_tone(stage, pattern, mode.tone, corrected=False) / pins_phasor)
    return {
        "unit_currents": units.tolist(),
        "dac_delay": dac_delay,
        "dac_delay_rise": rise,
        "dac_delay_fall": fall,
        "tone_correction": [correction.real, correction.imag],
        "sampling_instants": instants,
        "decision_errors": int(np.sum(mismatches)),
        "gain_correction": [abs(correction), math.degrees(math.atan2(correction.imag, correction.real))],
        "pin_peak": pin_tone.amplitude,
        "pin_phase": pin_tone.phase,
    }


def phased_path(simulator, mode, vdd, temp, source_peak, phase, name="model_path"):
    """The trim search's flash, flip-flop and DAC path transient at a supply and temperature, with
    the source at the given peak and sine phase (radians) and the stage's loads on d0 to d3,
    written to NAME.txt."""
    stop = bench.PATH_CYCLES * mode.period
    start = (bench.PATH_CYCLES - bench.MEASURED_CYCLES) * mode.period
    lines = bench.stimulus(mode, vdd, 0, source_peak).splitlines()
    degrees = math.degrees(phase)
    phased = [line.replace(" 0 0 0)", f" 0 0 {degrees:.6f})") if line.startswith(("vp ", "vn ")) else line
              for line in lines]
    if sum(old != new for old, new in zip(lines, phased)) != 2:
        raise ModelBenchError("the stimulus's sources are not where the bench sets their phase")
    body = "\n".join(phased + [bench.PATH_CIRCUIT])
    control = f"""option temp={temp}
tran 20p {stop} {start} {mode.max_step}
set wr_singlescale
set wr_vecnames
let idac = (i(vsp) - i(vsn)) / 2
let vpins = v(vinp) - v(vinn)
wrdata {name}.txt vpins idac
"""
    simulator.run(name, body, control)
    return simulator.directory / f"{name}.txt"


def stage_nodes():
    """The retimed flash outputs, and the dither bit once the top cell brings it out."""
    nodes = ["d0", "d1", "d2", "d3"]
    if "dither" in bench.STAGE.split():
        nodes.append("dither")
    return nodes


def stage_decisions(simulator, mode, vdd, code):
    """The flash's decisions in a whole-stage transient run as the leakage bench runs it.

    Decision n is sampled on source edge n and retimed on edge n+1, so it is read from d0 to d3
    half a period after edge n+1. Rows run from the first edge whose decision the window holds.
    """
    source_peak = bench.pin_peak() / bench.input_gain(simulator, mode, code, vdd)
    table = bench.stage_transient(simulator, mode, vdd, code, source_peak, stage_nodes())
    start = bench.SETTLE_CYCLES * mode.period
    transistors = measure.leakage(table, mode.tone, start)
    window = measure.window(table, start)
    time_points = window["time"]
    pins = measure.fit_tone_points(time_points, window["vinp"] - window["vinn"], mode.tone)

    first_edge = clock_edge(mode)
    first = math.ceil((time_points[0] - first_edge) / mode.period - 1.5)
    indices = first + np.arange(model.PATTERN_CYCLES)
    reads = first_edge + (indices + 1.5) * mode.period
    if reads[-1] > time_points[-1]:
        raise ModelBenchError("the stage transient is too short for a whole pattern of decisions")
    levels = np.column_stack([np.interp(reads, time_points, window[node]) for node in stage_nodes()])
    if np.any(np.abs(levels - vdd / 2) < 0.4 * vdd):
        raise ModelBenchError("a retimed flash output is between levels half a period after its edge")
    return {
        "first_edge": int(first),
        "bits": (levels > vdd / 2).astype(int).tolist(),
        "pin_peak": pins.amplitude,
        "pin_phase": pins.phase + 2 * math.pi * mode.tone * (first_edge + first * mode.period),
        "transistor_leakage_pct": transistors["leakage_pct"],
    }


def simulate(directory, header, netlist, mode, vdd, temp, decisions=None):
    """Every block run the model needs; returns the parameter file's contents.

    With decisions = "stage" the bench runs the whole stage's transient for its flash decisions and
    leaves out what only SNDR needs: the noise runs and the calibration point's blocks.
    """
    simulator = bench.Simulator(directory, header, netlist)
    started = time.time()
    code, _, path_gain, _ = bench.search_code(simulator, mode)
    points = {"calibration": (CALIBRATION_VDD, CALIBRATION_TEMP), "corner": (vdd, temp)}
    same_point = points["corner"] == points["calibration"]
    thresholds = flash_thresholds(simulator, points)
    calibration_path = path_figures(simulator.directory / "path.txt", mode, thresholds["calibration"])

    # the corner's own transient drives the pins at the stage's amplitude and phase
    pins = pin_phasor(simulator, mode, vdd, temp, code)
    search_peak = bench.pin_peak()
    source_peak = search_peak * search_peak / calibration_path["pin_peak"]
    source_phase = math.atan2(pins.imag, pins.real) - calibration_path["pin_phase"]
    if same_point:
        corner_path = calibration_path
    else:
        corner_path = path_figures(phased_path(simulator, mode, vdd, temp, source_peak, source_phase), mode,
                                   thresholds["corner"])

    parameters = {"mode": {"fast": mode.fast, "clock": mode.clock, "tone": mode.tone},
                  "trim_code": code, "search_path_gain": [path_gain.real, path_gain.imag],
                  "offset_sigma": OFFSET_SIGMA, "jitter_rms": model.JITTER_RMS}
    labels = ["corner"] if decisions == "stage" else ["calibration", "corner"]
    for label in labels:
        point_vdd, point_temp = points[label]
        if label == "corner" and "calibration" in parameters and same_point:
            parameters["corner"] = dict(parameters["calibration"])
            break
        responses, reference = residue_responses(simulator, mode, point_vdd, point_temp, code, label)
        parameters[label] = {
            "vdd": point_vdd, "temp": point_temp, "dac_reference": reference,
            "thresholds": thresholds[label].tolist(),
            "lattice": pack(*responses["lattice"]),
            "transimpedance": pack(*responses["transimpedance"]),
        }
        if decisions != "stage":
            frequencies, densities, added = noise_parts(simulator, mode, point_vdd, point_temp, code, label)
            parameters[label]["noise"] = pack(frequencies, densities[2])
            parameters[label]["noise_code"] = pack(frequencies, added)
            parameters[label]["noise_codes"] = {str(dac_code): list(map(float, densities[dac_code]))
                                                for dac_code in NOISE_CODES}
    if "calibration" in parameters:
        parameters["calibration"]["path"] = calibration_path
    parameters["corner"]["path"] = corner_path
    parameters["corner"]["pin_phase"] = math.atan2(pins.imag, pins.real) + 2 * math.pi * mode.tone * clock_edge(mode)
    if decisions == "stage":
        parameters["stage_decisions"] = stage_decisions(simulator, mode, vdd, code)
    parameters["simulation_seconds"] = time.time() - started
    return parameters


def pack(frequencies, values):
    values = np.asarray(values, dtype=complex)
    return {"frequencies": list(map(float, frequencies)), "real": values.real.tolist(),
            "imag": values.imag.tolist()}


def unpack(entry):
    return model.Response(np.array(entry["frequencies"]), np.array(entry["real"]) + 1j * np.array(entry["imag"]))


def density(entry):
    return model.Response(np.array(entry["frequencies"]), np.abs(np.array(entry["real"])))


def stage_from(parameters, label, noise=True):
    """The model's stage at one point of the parameter file."""
    point, mode = parameters[label], parameters["mode"]
    path = point["path"]
    correction = path["tone_correction"]
    return model.Stage(
        clock=float(mode["clock"]),
        thresholds=np.array(point["thresholds"], dtype=float),
        unit_currents=np.array(path["unit_currents"], dtype=float),
        sampling_instants=np.array(path["sampling_instants"], dtype=float),
        dac_delay=float(path["dac_delay"]),
        dac_delay_rise=float(path["dac_delay_rise"]),
        dac_delay_fall=float(path["dac_delay_fall"]),
        tone_correction=complex(float(correction[0]), float(correction[1])),
        lattice=unpack(point["lattice"]),
        transimpedance=unpack(point["transimpedance"]),
        noise=density(point["noise"]) if noise else None,
        noise_code=density(point["noise_code"]) if noise else None,
        offset_sigma=float(parameters["offset_sigma"]),
        jitter_rms=float(parameters["jitter_rms"]))


def load(path, decisions=None):
    """The parameter file's stages, and the corner's pin phase. With decisions = "stage" only the
    corner is read, without noise, and the stage's decisions must be there."""
    labels = ("corner",) if decisions == "stage" else ("calibration", "corner")
    try:
        parameters = json.loads(Path(path).read_text())
        stages = {label: stage_from(parameters, label, noise=decisions != "stage") for label in labels}
        phase = float(parameters["corner"]["pin_phase"])
        if decisions == "stage":
            record = parameters["stage_decisions"]
            bits = np.array(record["bits"], dtype=float)
            float(record["pin_peak"]), float(record["pin_phase"]), int(record["first_edge"])
    except OSError as error:
        raise ModelBenchError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError, model.ModelError) as error:
        raise ModelBenchError(f"{path} is not a whole parameter file: {error!r}") from None
    for stage in stages.values():
        for values in (stage.thresholds, stage.unit_currents, stage.sampling_instants):
            if values.shape != (4,) or not np.all(np.isfinite(values)):
                raise ModelBenchError(f"{path} does not hold four finite values for each comparator and element")
    if decisions == "stage" and (bits.shape not in ((model.PATTERN_CYCLES, 4), (model.PATTERN_CYCLES, 5))
                                 or not np.all((bits == 0) | (bits == 1))):
        raise ModelBenchError(f"{path} does not hold {model.PATTERN_CYCLES} rows of flash decisions")
    return parameters, stages, phase


def noise_at(parameters, label, frequency, dac_code):
    point = parameters[label]
    return float(np.interp(frequency, point["noise"]["frequencies"], point["noise_codes"][str(dac_code)]))


def stage_figures(parameters, corner, phase):
    """The model's leakage on the stage's own flash decisions, and how many of its own flash's
    decisions differ from them."""
    record = parameters["stage_decisions"]
    bits = np.array(record["bits"], dtype=float)
    own = model.pattern_bits(corner, model.pin_peak(), phase)
    rows = (record["first_edge"] + np.arange(model.PATTERN_CYCLES)) % model.PATTERN_CYCLES
    leakage = model.leakage_pct(corner, float(record["pin_phase"]), float(record["pin_peak"]), bits=bits)
    return {
        "leakage_pct": leakage,
        "decision_differences": int(np.sum(own[rows] != bits[:, :4])),
        "leakage_own_flash_pct": model.leakage_pct(corner, phase),
        "stage_leakage_pct": float(record["transistor_leakage_pct"]),
        "model_over_stage": leakage / float(record["transistor_leakage_pct"]),
    }


def sndr_figures(parameters, calibration, corner, phase):
    """SNDR with the estimator converged at the corner, and the terms beside it."""
    recombination = model.calibrate(calibration)
    tracking = model.track(calibration, corner, recombination)
    converged = tracking.recombination
    return {
        "sndr_db": model.sndr_db(corner, converged),
        "sndr_frozen_db": model.sndr_db(corner, recombination),
        "sndr_noise_only_db": model.noise_only_sndr_db(corner, converged),
        "sndr_without_jitter_db": model.sndr_db(corner, converged, jitter=False),
        "sndr_without_noise_db": model.sndr_db(corner, converged, noise=False),
        "sndr_calibrated_here_db": model.sndr_db(corner, model.calibrate(corner)),
        "estimator_residual_pct": 100 * tracking.residual,
        "estimator_error_pct": 100 * tracking.corner.error(),
        "estimator_short_error_pct": 100 * tracking.corner.error(tracking.corner.simulated),
        "estimator_short_closed_form_pct": 100 * model.closed_form_error(tracking.corner.simulated),
        "estimator_closed_form_pct": 100 * model.closed_form_error(model.ESTIMATOR_SAMPLES),
        "estimator_record_samples": model.ESTIMATOR_SAMPLES,
        "leakage_pct": model.leakage_pct(corner, phase),
        "noise_code0_nv": 1e9 * noise_at(parameters, "corner", NOISE_REPORT_HZ, 0),
        "noise_code2_nv": 1e9 * noise_at(parameters, "corner", NOISE_REPORT_HZ, 2),
        "noise_code4_nv": 1e9 * noise_at(parameters, "corner", NOISE_REPORT_HZ, 4),
    }


def figures(path, decisions=None):
    """The model's figures from a parameter file."""
    parameters, stages, phase = load(path, decisions)
    corner = stages["corner"]
    if decisions == "stage":
        results = stage_figures(parameters, corner, phase)
    else:
        results = sndr_figures(parameters, stages["calibration"], corner, phase)
    rise, fall = corner.edge_delays()
    results.update({
        "trim_code": parameters["trim_code"],
        "dac_delay_ns": corner.dac_delay * 1e9,
        "dac_delay_rise_ns": rise * 1e9,
        "dac_delay_fall_ns": fall * 1e9,
        "path_delay_ns": corner.path_delay() * 1e9,
        "gain_correction": parameters["corner"]["path"]["gain_correction"][0],
        "decision_errors": parameters["corner"]["path"]["decision_errors"],
    })
    if not all(math.isfinite(float(value)) for value in results.values()):
        raise ModelBenchError("the model gave a figure that is not finite")
    return results


def decisions_setting(value, stage=None):
    """None for the model's own flash (unset, empty or "model"), "stage" for the stage's decisions.

    The project's own rows ask for the stage's decisions by the number stage = 1, because signoff
    also writes a row's word value into the header as a .param that ngspice cannot read.
    """
    if stage not in (None, ""):
        try:
            number = float(stage)
        except ValueError:
            raise ModelBenchError(f"stage = {stage!r} is not a number") from None
        if number not in (0, 1):
            raise ModelBenchError(f"stage = {stage!r} is neither 0 nor 1")
        chosen = "stage" if number else None
        if value not in (None, "") and decisions_setting(value) != chosen:
            raise ModelBenchError(f"stage = {stage} and decisions = {value!r} disagree")
        return chosen
    if value in (None, "", "model"):
        return None
    if value != "stage":
        raise ModelBenchError(f"decisions = {value!r} is not known; the bench takes \"stage\" or \"model\"")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="the stage's error model at a signoff corner")
    parser.add_argument("--parameters", help="run the model on this parameter file alone")
    parser.add_argument("--decisions", help="stage: the model's leakage on the stage's own flash decisions")
    args = parser.parse_args(argv)
    try:
        if args.parameters:
            decisions = decisions_setting(args.decisions)
            path = Path(args.parameters)
        else:
            decisions = decisions_setting(os.environ.get("SIGNOFF_DECISIONS"), os.environ.get("SIGNOFF_STAGE"))
            directory, header, netlist, mode, vdd = bench.corner()
            temp = float(os.environ["SIGNOFF_TEMP"])
            path = Path(directory) / PARAMETER_FILE
            path.write_text(json.dumps(simulate(directory, header, netlist, mode, vdd, temp, decisions), indent=1))
        results = figures(path, decisions)
    except (ModelBenchError, bench.BenchError, measure.MeasurementError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    except KeyError as missing:
        print(f"model bench: {missing} is not set", file=sys.stderr)
        return 1
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    results["cpu_seconds"] = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    for name, value in results.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
