"""Signed leakage budget, one line for each corner and mode; writes doc/budget.rst."""

import argparse
import cmath
import math
from pathlib import Path

from cestra import lattice_fit, stamp

PIN_PEAK = 0.5 * 10 ** (-1 / 20)
FULL_SCALE_PEAK = 0.5
TONE_BINS, CYCLES = 25, 128

# res_high_po_2p85 and cap_mim_m3_1 at each corner, relative to tt at 27 C, from
# signoff sim signoff/cestra.toml rc_corners --corner CORNER
RESISTANCE = {"tt": 1.0, "ss_cold": 1.1020, "ss_hot": 1.1865, "ff_cold": 0.8319}
CAPACITANCE = {"tt": 1.0, "ss_cold": 1.1255, "ss_hot": 1.1255, "ff_cold": 0.8816}
TEMPERATURE = {"tt": 27, "ss_cold": -40, "ss_hot": 105, "ff_cold": -40}

# res_high_po's drift from 27 C in the kit's model
DRIFT = {27: 0.0, -40: -0.029, 105: 0.047}

QUANTIZER_PER_MV = -0.0031
# worst static threshold error of the comparator bench (ss_hot)
THRESHOLD_ERROR_MV = 3.3
DAC_FULL_SCALE = 0.03
TRIM_STEP = lattice_fit.STEP
EXCESS_DELAY_SPREAD = 0.15e-9
PLAN_BUDGET = 25
LIMIT = 30


def fitted_error(mode, netlist):
    """The fitted line against the DAC path at the tone and the typical code, as the DAC path's
    relative magnitude excess and its phase lag behind the line."""
    sections = lattice_fit.lay_out(*lattice_fit.read_fitted(netlist)).sections
    f = lattice_fit.frequencies(mode)
    g = lattice_fit.response(sections, mode, lattice_fit.TYPICAL_CODE, f)
    ratio = lattice_fit.dac_path(f, mode)[-1] / (g[-1] / g[0])
    return abs(ratio) - 1, -cmath.phase(ratio)


class Mode:
    def __init__(self, fast, netlist):
        self.fast = fast
        self.clock = 100e6 if fast else 50e6
        self.tone = self.clock * TONE_BINS / CYCLES
        self.pole = 1 / (2 * math.pi * 8e3 * (1e-12 if fast else 2e-12))
        self.delay = 1.5 / self.clock + lattice_fit.EXCESS_DELAY[self.name]
        self.fit_magnitude, self.fit_phase = fitted_error(self.name, netlist)

    @property
    def name(self):
        return "fast" if self.fast else "slow"


def line(mode, corner):
    omega_delay = 2 * math.pi * mode.tone * mode.delay
    pole = mode.pole / (RESISTANCE[corner] * CAPACITANCE[corner])
    closed_loop = 1 / math.hypot(1, mode.tone / pole)

    # the trim search centres the code between the cold and hot drifts
    centre = (DRIFT[-40] + DRIFT[105]) / 2
    drift = DRIFT[TEMPERATURE[corner]] - centre
    sign = 1 if drift >= 0 else -1

    in_phase = {
        "fitted line against the DAC path": mode.fit_magnitude,
        "thresholds": -QUANTIZER_PER_MV * THRESHOLD_ERROR_MV,
        "DAC full scale": DAC_FULL_SCALE,
    }
    quadrature = {
        "trim half step": sign * omega_delay * TRIM_STEP / 2,
        "resistor drift": omega_delay * drift,
        "excess delay over temperature": sign * 2 * math.pi * mode.tone * EXCESS_DELAY_SPREAD,
    }
    error = complex(sum(in_phase.values()), sum(quadrature.values()))
    leakage = 100 * closed_loop * 2 * PIN_PEAK * abs(error) / FULL_SCALE_PEAK
    return closed_loop, in_phase, quadrature, leakage


def table(modes):
    rows = ["   * - Mode", "     - Corner", "     - abs(H)", "     - In phase (%)",
            "     - Quadrature (mrad)", "     - Leakage (%)"]
    header = ".. list-table::\n   :header-rows: 1\n\n" + "\n".join(rows)
    body = []
    for mode in modes:
        for corner in RESISTANCE:
            closed_loop, in_phase, quadrature, leakage = line(mode, corner)
            body += [
                f"   * - {mode.name}",
                f"     - {corner}",
                f"     - {closed_loop:.3f}",
                f"     - {100 * sum(in_phase.values()):+.2f}",
                f"     - {1000 * sum(quadrature.values()):+.1f}",
                f"     - {leakage:.1f}",
            ]
    return header + "\n" + "\n".join(body)


def terms(mode, corner):
    _, in_phase, quadrature, _ = line(mode, corner)
    lines = [f"   * - {name}\n     - {100 * value:+.2f} %" for name, value in in_phase.items()]
    lines += [f"   * - {name}\n     - {1000 * value:+.1f} mrad" for name, value in quadrature.items()]
    return ".. list-table::\n   :header-rows: 1\n\n   * - Term\n     - Value\n" + "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the signed leakage budget")
    parser.add_argument("--output", default="doc/budget.rst")
    parser.add_argument("--netlist", default="spice/cestra_lattice.spice")
    args = parser.parse_args(argv)

    modes = [Mode(1, args.netlist), Mode(0, args.netlist)]
    lines = {(mode, corner): line(mode, corner)[3] for mode in modes for corner in RESISTANCE}
    (worst_mode, worst_corner), worst = max(lines.items(), key=lambda item: item[1])
    over = [f"{mode.name} mode at {corner} ({value:.1f} %)" for (mode, corner), value in lines.items()
            if value > PLAN_BUDGET]
    verdict = f"Lines above the plan's {PLAN_BUDGET} %: {', '.join(over)}." if over else \
        f"Every line is within the plan's {PLAN_BUDGET} %."
    verdict += " None is above the limit." if worst <= LIMIT else f" The worst is above the limit of {LIMIT} %."
    text = f"""Leakage budget
==============

.. generated by python3 -m cestra.budget on commit {stamp.commit()}; edit cestra/budget.py, not this file

The budget adds the errors of the delay line against the flash and DAC path at the band-edge tone,
with their signs, for a -1 dBFS input. In-phase terms scale the DAC path against the delay line, and
quadrature terms are phase errors in radians. Leakage is 100 abs(H) (2 A / 0.5 V) abs(e), with
A = {PIN_PEAK:.4f} V at the pins, e the complex sum of the terms, and H the corner's own Rf Cf pole at
the tone. Where a term's sign is not known, it takes the sign that adds to the others. The figures
come from this arithmetic and the kit's resistor and capacitor factors at each corner (benches/
rc_corners.sp, run on res_high_po_2p85 and cap_mim_m3_1 at each corner), not from a simulation of
the stage. The limit is the
specification's 30%, and the plan's budget is 25% at every corner.

{table(modes)}

{verdict}

Terms of the worst line ({worst_mode.name} mode, {worst_corner}):

{terms(worst_mode, worst_corner)}

The trim search chooses one code for each process corner from AC runs at -40, 27 and 105 C and
takes the worst of the three, so the resistor drift is centred between cold and hot before the half
step of the trim grid is added. A fixed phase error at the corner, such as the fitted line's phase
or the corner's own excess delay, which the search measures, only moves the chosen code, so it is
covered by the half step and does not add to it. Only the excess delay's change over temperature
(taken as 0.15 ns) is added. The fitted line's terms come from the fitted values in
{args.netlist} at the typical code, against the DAC path with its sinc, the quantizer's gain of
1.0715 and the measured excess delay: {100 * modes[0].fit_magnitude:+.2f} % and
{1000 * modes[0].fit_phase:+.1f} mrad in fast mode, {100 * modes[1].fit_magnitude:+.2f} % and
{1000 * modes[1].fit_phase:+.1f} mrad in slow mode.
"""
    Path(args.output).write_text(text)
    print(f"worst budget line: {worst:.1f}% ({worst_mode.name} mode, {worst_corner})")


if __name__ == "__main__":
    main()
