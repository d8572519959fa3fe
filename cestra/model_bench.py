"""Model bench: block runs at the corner and mode, their parameter file, then the error model."""

import os

# one core a run, as for ngspice
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import argparse
import json
import math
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


class ModelBenchError(Exception):
    pass


def ac_stop(mode):
    return model.HARMONICS_PER_CLOCK * mode.clock * 1.25


def residue_body(mode, vdd, code):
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
    return "\n".join(lines) + "\n" + bench.RESIDUE_PATH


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


def output_noise(simulator, mode, vdd, temp, code, label):
    """Output noise density of the residue path with the DAC held, from .noise."""
    body = residue_body(mode, vdd, code) + bench.node_voltages(
        simulator.directory / f"model_nodes_{label}.txt")
    control = "\n".join([
        f"option temp={temp}",
        f"noise v(voutp,voutn) vp dec {NOISE_POINTS_PER_DECADE} {AC_START} {ac_stop(mode)}",
        "setplot noise1", "let hz = real(frequency)", "let density = real(onoise_spectrum)",
        f"wrdata model_noise_{label}.txt hz density"])
    simulator.run(f"model_noise_{label}", body, control, klu=False)
    data = read_columns(simulator.directory / f"model_noise_{label}.txt", 4)
    return data[:, 0], data[:, 3]


def flash_thresholds(simulator, points):
    """Static thresholds of the four comparators from the strings' taps, pins at the common mode."""
    body = f"""vsupply vdd 0 {CALIBRATION_VDD}
vclock clk 0 0
vp vinp 0 {bench.DRIVER_COMMON_MODE}
vn vinn 0 {bench.DRIVER_COMMON_MODE}
xbias vcm ibota ibflash ibdac vdd 0 cestra_bias
xotaload ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdacload ibdac ibdac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xflash vinp vinn clk 0 ibflash q0 q1 q2 q3 dither dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 ddp ddn vdd 0
+ cestra_flash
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
    """The DAC path's unit currents, its delay and each comparator's sampling instant, from a
    transient of the flash, flip-flop and DAC path (the trim search's path.txt or the bench's own).

    The codes are read from the DAC current just before each edge. Each comparator's instant is
    the middle of the range that gives its bits from the fitted pin sine. The DAC's gain and
    delay are then set so that the model's tone gain over the transient's own pattern equals the
    measured one.
    """
    try:
        table = measure.read_table(path)
        time_points, pins, current = table["time"], table["vpins"], table["idac"]
        # fits on the simulator's uneven points weigh the edges, so they take a uniform grid
        uniform = measure.resample(table, mode.period / 64)
        pin_tone = measure.fit_tone(uniform["time"], uniform["vpins"], mode.tone)
        current_tone = measure.fit_tone(uniform["time"], uniform["idac"], mode.tone)
    except (measure.MeasurementError, KeyError) as error:
        raise ModelBenchError(f"{path}: {error}") from None
    path_gain = (current_tone.amplitude / pin_tone.amplitude) * np.exp(1j * (current_tone.phase - pin_tone.phase))
    first = clock_edge(mode)
    omega = 2 * math.pi * mode.tone
    # the model's edges sit on the source clock's edges
    phase = pin_tone.phase + omega * first

    edges = first + mode.period * np.arange(math.ceil((time_points[0] - first) / mode.period) + 1,
                                            int((time_points[-1] - first) / mode.period))
    settled = np.interp(edges - 0.02 * mode.period, time_points, current)
    counts = np.clip(np.rint(2 - settled / model.UNIT_CURRENT), 0, 4).astype(int)
    if set(counts) != set(range(5)):
        raise ModelBenchError("the path transient does not show all five DAC levels")
    means = np.array([np.mean(settled[counts == count]) for count in range(5)])
    units = means[:-1] - means[1:]

    delays = []
    for index in range(1, len(edges)):
        if counts[index] == counts[index - 1]:
            continue
        middle = (settled[index] + settled[index - 1]) / 2
        window = (time_points > edges[index - 1]) & (time_points < edges[index - 1] + 0.6 * mode.period)
        times, values = time_points[window], current[window] - middle
        crossing = np.nonzero(np.sign(values[1:]) != np.sign(values[:-1]))[0]
        if crossing.size:
            i = crossing[0]
            delays.append(times[i] - values[i] * (times[i + 1] - times[i]) / (values[i + 1] - values[i])
                          - edges[index - 1])
    if not delays:
        raise ModelBenchError("no DAC transition found in the path transient")
    dac_delay = float(np.median(delays))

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
    correction = path_gain / model.tone_gain(stage, pin_tone.amplitude, phase)
    return {
        "unit_currents": (units * abs(correction)).tolist(),
        "dac_delay": dac_delay - math.atan2(correction.imag, correction.real) / omega,
        "dac_delay_from_edges": dac_delay,
        "sampling_instants": instants,
        "decision_errors": int(np.sum(mismatches)),
        "gain_correction": [abs(correction), math.degrees(math.atan2(correction.imag, correction.real))],
        "pin_peak": pin_tone.amplitude,
        "pin_phase": pin_tone.phase,
    }


def phased_path(simulator, mode, vdd, temp, source_peak, phase):
    """The trim search's flash, flip-flop and DAC path transient at a supply and temperature, with
    the source at the given peak and sine phase (radians), written to model_path.txt."""
    stop = bench.PATH_CYCLES * mode.period
    start = (bench.PATH_CYCLES - bench.MEASURED_CYCLES) * mode.period
    lines = bench.stimulus(mode, vdd, 0, source_peak).splitlines()
    degrees = math.degrees(phase)
    lines = [line.replace(" 0 0 0)", f" 0 0 {degrees:.6f})") if line.startswith(("vp ", "vn ")) else line
             for line in lines]
    body = "\n".join(lines) + f"""
{bench.PATH_CIRCUIT}"""
    control = f"""option temp={temp}
tran 20p {stop} {start} {mode.max_step}
set wr_singlescale
set wr_vecnames
let idac = (i(vsp) - i(vsn)) / 2
let vpins = v(vinp) - v(vinn)
wrdata model_path.txt vpins idac
"""
    simulator.run("model_path", body, control)
    return simulator.directory / "model_path.txt"


def simulate(directory, header, netlist, mode, vdd, temp):
    """Every block run the model needs; returns the parameter file's contents."""
    simulator = bench.Simulator(directory, header, netlist)
    started = time.time()
    code, _, path_gain, _ = bench.search_code(simulator, mode)
    points = {"calibration": (CALIBRATION_VDD, CALIBRATION_TEMP), "corner": (vdd, temp)}
    thresholds = flash_thresholds(simulator, points)
    calibration_path = path_figures(simulator.directory / "path.txt", mode, thresholds["calibration"])

    # the corner's own transient drives the pins at the stage's amplitude and phase, because the
    # flash's decisions near a threshold move with the pins' phase against the clock
    pins = pin_phasor(simulator, mode, vdd, temp, code)
    search_peak = bench.pin_peak()
    source_peak = search_peak * search_peak / calibration_path["pin_peak"]
    source_phase = math.atan2(pins.imag, pins.real) - calibration_path["pin_phase"]
    corner_path = path_figures(phased_path(simulator, mode, vdd, temp, source_peak, source_phase), mode,
                               thresholds["corner"])

    parameters = {"mode": {"fast": mode.fast, "clock": mode.clock, "tone": mode.tone},
                  "trim_code": code, "search_path_gain": [path_gain.real, path_gain.imag],
                  "offset_sigma": OFFSET_SIGMA, "jitter_rms": model.JITTER_RMS}
    for label, (point_vdd, point_temp) in points.items():
        if label == "corner" and (point_vdd, point_temp) == points["calibration"]:
            parameters["corner"] = dict(parameters["calibration"])
            break
        responses, reference = residue_responses(simulator, mode, point_vdd, point_temp, code, label)
        frequencies, density = output_noise(simulator, mode, point_vdd, point_temp, code, label)
        parameters[label] = {
            "vdd": point_vdd, "temp": point_temp, "dac_reference": reference,
            "thresholds": thresholds[label].tolist(),
            "lattice": pack(*responses["lattice"]),
            "transimpedance": pack(*responses["transimpedance"]),
            "noise": pack(frequencies, density),
        }
    # at 1.8 V and 27 C both stages are one circuit, so they share the transient at the stage's phase
    same_point = points["corner"] == points["calibration"]
    parameters["calibration"]["path"] = corner_path if same_point else calibration_path
    parameters["corner"]["path"] = corner_path
    parameters["corner"]["pin_phase"] = math.atan2(pins.imag, pins.real) + 2 * math.pi * mode.tone * clock_edge(mode)
    parameters["simulation_seconds"] = time.time() - started
    return parameters


def pack(frequencies, values):
    values = np.asarray(values, dtype=complex)
    return {"frequencies": list(map(float, frequencies)), "real": values.real.tolist(),
            "imag": values.imag.tolist()}


def unpack(entry):
    return model.Response(np.array(entry["frequencies"]), np.array(entry["real"]) + 1j * np.array(entry["imag"]))


def stage_from(parameters, label):
    """The model's stage at one point of the parameter file."""
    point, mode = parameters[label], parameters["mode"]
    path = point["path"]
    return model.Stage(
        clock=float(mode["clock"]),
        thresholds=np.array(point["thresholds"], dtype=float),
        unit_currents=np.array(path["unit_currents"], dtype=float),
        sampling_instants=np.array(path["sampling_instants"], dtype=float),
        dac_delay=float(path["dac_delay"]),
        lattice=unpack(point["lattice"]),
        transimpedance=unpack(point["transimpedance"]),
        noise=model.Response(np.array(point["noise"]["frequencies"]), np.array(point["noise"]["real"])),
        offset_sigma=float(parameters["offset_sigma"]),
        jitter_rms=float(parameters["jitter_rms"]))


def load(path):
    try:
        parameters = json.loads(Path(path).read_text())
        stages = {label: stage_from(parameters, label) for label in ("calibration", "corner")}
        phase = float(parameters["corner"]["pin_phase"])
    except OSError as error:
        raise ModelBenchError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError, model.ModelError) as error:
        raise ModelBenchError(f"{path} is not a whole parameter file: {error!r}") from None
    for stage in stages.values():
        for values in (stage.thresholds, stage.unit_currents, stage.sampling_instants):
            if values.shape != (4,) or not np.all(np.isfinite(values)):
                raise ModelBenchError(f"{path} does not hold four finite values for each comparator and element")
    return parameters, stages, phase


def figures(path):
    """The model's figures from a parameter file."""
    parameters, stages, phase = load(path)
    corner, calibration = stages["corner"], stages["calibration"]
    recombination = model.calibrate(calibration)
    results = {
        "sndr_db": model.sndr_db(corner, recombination),
        "leakage_pct": model.leakage_pct(corner, phase),
        "sndr_without_jitter_db": model.sndr_db(corner, recombination, jitter=False),
        "sndr_without_noise_db": model.sndr_db(corner, recombination, noise=False),
        "sndr_calibrated_here_db": model.sndr_db(corner, model.calibrate(corner)),
        "trim_code": parameters["trim_code"],
        "dac_delay_ns": corner.dac_delay * 1e9,
        "path_delay_ns": corner.path_delay() * 1e9,
        "gain_correction": parameters["corner"]["path"]["gain_correction"][0],
        "decision_errors": parameters["corner"]["path"]["decision_errors"],
    }
    if not all(math.isfinite(float(value)) for value in results.values()):
        raise ModelBenchError("the model gave a figure that is not finite")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="the stage's error model at a signoff corner")
    parser.add_argument("--parameters", help="run the model on this parameter file alone")
    args = parser.parse_args(argv)
    try:
        if args.parameters:
            path = Path(args.parameters)
        else:
            directory, header, netlist, mode, vdd = bench.corner()
            temp = float(os.environ["SIGNOFF_TEMP"])
            path = Path(directory) / PARAMETER_FILE
            path.write_text(json.dumps(simulate(directory, header, netlist, mode, vdd, temp), indent=1))
        results = figures(path)
    except (ModelBenchError, bench.BenchError, measure.MeasurementError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    except KeyError as missing:
        print(f"model bench: {missing} is not set", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
