"""Tone measurement of the leakage bench: a least-squares sine fit at a known frequency."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

FULL_SCALE_PEAK = 0.5
PIN_LEVEL_DBFS = -1.0
PIN_TOLERANCE_DB = 0.05
MIN_PERIODS = 10


class MeasurementError(Exception):
    pass


@dataclass
class Tone:
    amplitude: float
    phase: float
    offset: float


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    lines = [line for line in lines if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path} holds no data")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def trapezoid_weights(time):
    """Each point's share of the integral over the window, for fits on uneven time points."""
    time = np.asarray(time, dtype=float)
    steps = np.diff(time)
    if time.size < 2 or np.any(steps < 0) or time[-1] <= time[0]:
        raise MeasurementError("time points must rise")
    weights = np.zeros(time.size)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def fit_tone(time, signal, frequency, weights=None):
    """Fit a cosine, a sine and a DC term at the known frequency; phase is that of a sine.

    Without weights every point counts the same, which suits a uniform grid. On the simulator's
    own points, pass trapezoid_weights(time) so that the fit minimizes the error's integral.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 4:
        raise MeasurementError("time and signal must be equal and hold at least four points")

    periods = (time[-1] - time[0]) * frequency
    if periods < MIN_PERIODS:
        raise MeasurementError(f"window holds {periods:.2f} tone periods, at least {MIN_PERIODS} needed")

    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.sin(omega * time), np.cos(omega * time), np.ones_like(time)])
    if weights is not None:
        root = np.sqrt(np.asarray(weights, dtype=float))
        if root.size != time.size or not np.all(np.isfinite(root)):
            raise MeasurementError("one finite weight is needed for each point")
        basis, signal = basis * root[:, None], signal * root
    (in_phase, quadrature, offset), *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return Tone(math.hypot(in_phase, quadrature), math.atan2(quadrature, in_phase), offset)


def fit_tone_points(time, signal, frequency):
    """fit_tone over the simulator's own points, each weighted by its trapezoid share."""
    return fit_tone(time, signal, frequency, trapezoid_weights(time))


def window(table, start):
    keep = table["time"] >= start
    if np.count_nonzero(keep) < 4:
        raise MeasurementError(f"no samples after {start:g} s")
    return {name: values[keep] for name, values in table.items()}


def resample(table, step):
    """Interpolate the simulator's uneven time points onto a uniform grid."""
    time = table["time"]
    grid = np.arange(time[0], time[-1], step)
    return {name: (grid if name == "time" else np.interp(grid, time, values))
            for name, values in table.items()}


def wrapped(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


def pin_error_db(amplitude):
    return 20 * math.log10(amplitude / FULL_SCALE_PEAK) - PIN_LEVEL_DBFS


def leakage(table, frequency, start, step=None):
    """Leakage of the input tone into the residue, in percent of stage-2 full scale."""
    for name in ("time", "vinp", "vinn", "voutp", "voutn"):
        if name not in table:
            raise MeasurementError(f"column {name} is missing")

    table = window(table, start)
    weights = None
    if step:
        table = resample(table, step)
    else:
        weights = trapezoid_weights(table["time"])
    time = table["time"]
    pins = fit_tone(time, table["vinp"] - table["vinn"], frequency, weights)
    error = pin_error_db(pins.amplitude)
    if abs(error) > PIN_TOLERANCE_DB:
        raise MeasurementError(
            f"pin level {pins.amplitude:.4f} V peak is {error:+.3f} dB from {PIN_LEVEL_DBFS} dBFS")

    residue_signal = table["voutp"] - table["voutn"]
    residue = fit_tone(time, residue_signal, frequency, weights)
    return {
        "leakage_pct": 100 * residue.amplitude / FULL_SCALE_PEAK,
        "leakage_phase_deg": math.degrees(wrapped(residue.phase - pins.phase)),
        # the offset counts, since stage 2 sees it too
        "residue_peak_pct": 100 * np.max(np.abs(residue_signal)) / FULL_SCALE_PEAK,
        "pin_error_db": error,
    }


def worst(values):
    """The largest value and its key, from a mapping of key to value."""
    if not values:
        raise MeasurementError("nothing to take the worst of")
    key = max(values, key=lambda item: values[item])
    return key, values[key]


def main(argv=None):
    parser = argparse.ArgumentParser(description="leakage of a tone in the residue")
    parser.add_argument("table", help="wrdata file with time, vinp, vinn, voutp and voutn")
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--start", type=float, default=0.0, help="start of the window in s")
    parser.add_argument("--step", type=float, help="uniform resampling step in s; without it the fit weighs the file's own points")
    args = parser.parse_args(argv)
    try:
        figures = leakage(read_table(args.table), args.frequency, args.start, args.step)
    except MeasurementError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
