"""Compares the path's tone gain predicted from the short transient with the one that the leakage
bench's path transient measures, and the trim codes that each gives.

As a command bench it reads the corner from signoff's environment like cestra.leakage_bench and
runs both transients. With --folder it takes a leakage run's folder instead (its header, netlist,
path transient and search logs) and runs only the short transient, in a subfolder.
"""

import argparse
import cmath
import dataclasses
import sys
import time
from pathlib import Path

import numpy as np

from cestra import leakage_bench as bench
from cestra import measure, path


def measured_gain(directory, mode):
    """The path transient's tone gain from its table, as cestra.leakage_bench fits it, and as the
    trapezoidal rule integrates it over the simulator's own points."""
    raw = measure.read_table(directory / "path.txt")
    table = measure.resample(raw, mode.period / 64)
    pins = measure.fit_tone(table["time"], table["vpins"], mode.tone)
    current = measure.fit_tone(table["time"], table["idac"], mode.tone)
    omega = 2 * np.pi * mode.tone
    rotation = np.exp(-1j * omega * raw["time"])
    points = np.trapezoid(raw["idac"] * rotation, raw["time"]) / np.trapezoid(raw["vpins"] * rotation, raw["time"])
    return cmath.rect(current.amplitude / pins.amplitude, current.phase - pins.phase), complex(points), table


def logged_search(directory):
    """The residue search's figures, from the logs of a leakage run."""
    reference = bench.printed((directory / "residue_seed.log").read_text(), "reference")
    text = "".join((directory / f"residue_search{index}.log").read_text()
                   for index in range(len(bench.SEARCH_TEMPS)))
    lattice = [complex(a, b) for a, b in zip(bench.printed(text, "real(lattice)"), bench.printed(text, "imag(lattice)"))]
    transimpedance = [complex(a, b) for a, b in zip(bench.printed(text, "real(transimpedance)"),
                                                     bench.printed(text, "imag(transimpedance)"))]
    keys = [(temp, code) for temp in bench.SEARCH_TEMPS for code in bench.CODES]
    if len(lattice) != len(keys) or len(transimpedance) != len(keys):
        raise bench.BenchError(f"the search logs in {directory} are incomplete")
    return dict(zip(keys, zip(lattice, transimpedance))), dict(zip(bench.SEARCH_TEMPS, reference))


def differing_codes(table, mode, parameters, thresholds):
    """Periods whose DAC code in the path transient differs from the predicted one, with the pin
    voltage of the predicted sample."""
    unit = abs(np.mean(parameters.unit_currents))
    predicted = path.decisions(parameters, mode, thresholds)
    first = int(np.ceil((table["time"][0] - parameters.clock_edge) / mode.period))
    last = int((table["time"][-1] - parameters.clock_edge) / mode.period) - 1
    differing = []
    for number in range(first, last):
        instant = parameters.clock_edge + (number + 0.7) * mode.period
        code = round((parameters.zero_code_current - np.interp(instant, table["time"], table["idac"])) / unit)
        decided = predicted[:, (number - 1) % path.PATTERN_CYCLES]
        if code != int(decided.sum()):
            omega = 2 * cmath.pi * mode.tone
            sample = parameters.clock_edge + (number - 1) * mode.period + parameters.sampling_instant
            pins = path.pin_peak() * np.sin(omega * (sample - parameters.pin_delay))
            differing.append((number - 1, code, int(decided.sum()), pins))
    return differing


def report(mode, parameters, measured, points, table, search=None, reference=None):
    print(f"unit_currents_ua = {' '.join(f'{value * 1e6:.4f}' for value in parameters.unit_currents)}")
    print(f"zero_code_current_ua = {parameters.zero_code_current * 1e6:.4f}")
    print(f"update_delays_ns = {' '.join(f'{on * 1e9:.4f}/{off * 1e9:.4f}' for on, off in parameters.update_delays)}")
    print(f"sampling_instants_ns = "
          f"{' '.join(f'{rise * 1e9:.4f}/{fall * 1e9:.4f}' for rise, fall in parameters.sampling_instants)}")
    print(f"sampling_windows_ps = {' '.join(f'{value * 1e12:.2f}' for value in parameters.sampling_windows)}")
    print(f"tap_gains = {' '.join(f'{value:.5f}' for value in parameters.tap_gains)}")
    print(f"thresholds_mv = {' '.join(f'{value * 1e3:.3f}' for value in parameters.thresholds)}")
    print(f"clock_edge_ns = {parameters.clock_edge * 1e9:.4f}")
    print(f"pin_delay_ps = {parameters.pin_delay * 1e12:.3f}")
    print(f"measured_delay_ns = {path.path_delay(measured, mode) * 1e9:.4f}")
    print(f"measured_gain_us = {abs(measured) * 1e6:.5g}")
    print(f"points_delay_ns = {path.path_delay(points, mode) * 1e9:.4f}")
    print(f"points_gain_us = {abs(points) * 1e6:.5g}")
    print(f"update_centroids_ns = "
          f"{' '.join(f'{on * 1e9:.4f}/{off * 1e9:.4f}' for on, off in parameters.update_centroids)}")
    halves = dataclasses.replace(parameters, update_centroids=parameters.update_delays)
    for label, thresholds, used in (("ideal", None, parameters), ("static", parameters.thresholds, parameters),
                                    ("half_step", parameters.thresholds, halves)):
        predicted = path.tone_gain(used, mode, thresholds)
        delay_error = (path.path_delay(predicted, mode) - path.path_delay(measured, mode)) * 1e12
        print(f"{label}_delay_ns = {path.path_delay(predicted, mode) * 1e9:.4f}")
        print(f"{label}_gain_us = {abs(predicted) * 1e6:.5g}")
        print(f"{label}_delay_error_ps = {delay_error:.2f}")
        print(f"{label}_gain_error_pct = {100 * (abs(predicted) / abs(measured) - 1):.3f}")
        print(f"{label}_points_delay_error_ps = "
              f"{(path.path_delay(predicted, mode) - path.path_delay(points, mode)) * 1e12:.2f}")
        print(f"{label}_points_gain_error_pct = {100 * (abs(predicted) / abs(points) - 1):.3f}")
        for number, code, expected, pins in differing_codes(table, mode, used, thresholds):
            print(f"{label}_differing_edge = {number} code {code} predicted {expected} pins {pins * 1e3:.2f} mV")
        if search is not None:
            print(f"trim_code_{label} = {bench.choose_code(search, reference, predicted)[0]}")
    if search is not None:
        print(f"trim_code_measured = {bench.choose_code(search, reference, measured)[0]}")


def from_folder(folder, fast):
    """Runs the short transient on a leakage run's header and netlist, beside its path transient."""
    mode = bench.Mode(fast)
    scratch = folder / "short"
    scratch.mkdir(exist_ok=True)
    simulator = bench.Simulator(scratch, (folder / "header.spice").resolve(), (folder / "cells.spice").resolve())
    began = time.monotonic()
    parameters = path.short_transient(simulator, mode)
    print(f"short_seconds = {time.monotonic() - began:.1f}")
    measured, points, table = measured_gain(folder, mode)
    search, reference = logged_search(folder)
    report(mode, parameters, measured, points, table, search, reference)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", type=Path, help="a leakage run's folder")
    parser.add_argument("--fast", type=int, choices=(0, 1), help="the folder's mode")
    args = parser.parse_args()
    if args.folder:
        from_folder(args.folder, args.fast)
        return 0

    directory, header, netlist, mode, _ = bench.corner()
    simulator = bench.Simulator(directory, header, netlist)
    began = time.monotonic()
    parameters = path.short_transient(simulator, mode)
    print(f"short_seconds = {time.monotonic() - began:.1f}")
    began = time.monotonic()
    bench.path_transient(simulator, mode, bench.pin_peak())
    print(f"path_seconds = {time.monotonic() - began:.1f}")
    measured, points, table = measured_gain(simulator.directory, mode)
    search, reference = bench.residue_search(simulator, mode)
    report(mode, parameters, measured, points, table, search, reference)
    return 0


if __name__ == "__main__":
    sys.exit(main())
