"""Compares the path's tone gain predicted from the short transient with the one that the leakage
bench's path transient measures, and the trim codes that each gives. A command bench: it reads the
corner from signoff's environment like cestra.leakage_bench."""

import sys
import time

import numpy as np

from cestra import leakage_bench as bench
from cestra import measure, path


class Recorder(bench.Simulator):
    """Writes the retimed code and the clock of the path transient as well."""

    def run(self, name, body, control):
        if name == "path":
            control += "\nlet clock = v(clkpin)\nwrdata path_code.txt clock v(d0) v(d1) v(d2) v(d3)\n"
        return super().run(name, body, control)


def differing_decisions(directory, mode, parameters, thresholds):
    """How many of each comparator's decisions in the measured window differ from the prediction."""
    table = measure.read_table(directory / "path_code.txt")
    edges = path.rising_crossings(table["time"], table["clock"], path.VDD / 2)
    numbers = np.round((edges - mode.period / 2) / mode.period).astype(int)
    predicted = path.decisions(parameters, mode, thresholds)
    differing = np.zeros(4, dtype=int)
    for number, following in zip(numbers[:-1], edges[1:]):
        for k in range(4):
            decided = np.interp(following + 0.25 * mode.period, table["time"], table[f"v(d{k})"]) > path.VDD / 2
            differing[k] += decided != predicted[k, number % bench.MEASURED_CYCLES]
    return differing


def main():
    directory, header, netlist, mode, _ = bench.corner()
    simulator = Recorder(directory, header, netlist)

    began = time.monotonic()
    parameters = path.short_transient(simulator, mode)
    short_seconds = time.monotonic() - began
    began = time.monotonic()
    measured = bench.path_transient(simulator, mode, bench.pin_peak())
    long_seconds = time.monotonic() - began

    print(f"short_seconds = {short_seconds:.1f}")
    print(f"path_seconds = {long_seconds:.1f}")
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
    for label, thresholds in (("ideal", None), ("static", parameters.thresholds)):
        predicted = path.tone_gain(parameters, mode, thresholds)
        delay_error = (path.path_delay(predicted, mode) - path.path_delay(measured, mode)) * 1e12
        gain_error = 100 * (abs(predicted) / abs(measured) - 1)
        flips = differing_decisions(simulator.directory, mode, parameters, thresholds)
        print(f"{label}_delay_ns = {path.path_delay(predicted, mode) * 1e9:.4f}")
        print(f"{label}_gain_us = {abs(predicted) * 1e6:.5g}")
        print(f"{label}_delay_error_ps = {delay_error:.2f}")
        print(f"{label}_gain_error_pct = {gain_error:.3f}")
        print(f"{label}_decisions_differing = {' '.join(str(value) for value in flips)}")

    search, reference = bench.residue_search(simulator, mode)
    print(f"trim_code_measured = {bench.choose_code(search, reference, measured)[0]}")
    for label, thresholds in (("ideal", None), ("static", parameters.thresholds)):
        predicted = path.tone_gain(parameters, mode, thresholds)
        print(f"trim_code_{label} = {bench.choose_code(search, reference, predicted)[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
