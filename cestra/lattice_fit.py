import argparse
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from cestra import stamp

# stage
MODES = ("fast", "slow")
CLOCK_HZ = {"fast": 100e6, "slow": 50e6}
BAND_HZ = {"fast": 20e6, "slow": 10e6}
TONE_HZ = {"fast": 19.53e6, "slow": 9.77e6}
# flash and DAC path beyond 1.5 clock periods, from the leakage bench's path transient at tt
EXCESS_DELAY = {"fast": 1.71e-9, "slow": 1.39e-9}
TONE_AMPLITUDE = 0.4456
STAGE2_FULL_SCALE = 0.5
FLASH_THRESHOLDS = (0.125, 0.375)
DAC_STEP = 0.25

PIN_RESISTANCE = 4000.0
SOURCE_RESISTANCE = 50.0

# line
# The resistance behind each of the first three sections should be 1.5 to 2 times its own arm.
# That is a soft penalty, so the fit may leave the band where the response gains by it.
LOAD_RATIO = (1.5, 2.0)
RATIO_RANGE = (0.5, 3.0)
LOAD_WEIGHT = 40.0
MIN_DELAY_SHARE = 0.10
SHARE_WEIGHT = 400.0
CAP_BOUNDS_PF = (0.02, 40.0)
# a switched array below this carries no delay and is left out
MIN_ARRAY = 20e-15
# 80 pF for the stage, less the feedback (3.9 pF), the amplifier (1.7 pF) and the bias generator (1.8 pF)
MIM_BUDGET = 72.5e-12

# Ideal trim multipliers at the ss and ff ends, from the search at the corners and crossings on
# transistors (make trim-grid, doc/trim_grid.rst), 0.7775 and 1.3615, each widened by 0.01 for the
# shift that a refit brings. They are taken as they are and not relative to typical, because
# typical itself sits off m = 1 on transistors (1.0089 in slow mode). The grid keeps code 3 at
# m = 1 and both ends at least half a step inside the outer codes.
TRIM_RANGE = (0.7675, 1.3715)

# res_high_po_2p85 and cap_mim_m3_1 at typical and 27 C, measured in ngspice
RES_DEVICE = "sky130_fd_pr__res_high_po_2p85"
RES_WIDTH = 2.85
RES_HEAD = 143.23
RES_PER_UM = 113.90
RES_MIN_LENGTH = 2.0
RES_CAP_PER_UM2 = 0.053e-15
MIM_CAP_PER_UM2 = 2.0e-15
MIM_EDGE = 0.15
MIM_MAX_SIDE = 20.0
MIM_MIN_SIDE = 1.0

# Bank switch unit: nfet_01v8_lvt 2/0.15 beside pfet_01v8_lvt 6/0.35, bodies on the capacitor
# side. On resistance at 0.9 V on typical and the worst over 0.60 to 1.20 V at ss, 1.71 V and
# -40 C (python3 tools/bank_switch.py), gate load when on and coupling when off.
SWITCH_NFET = (2.0, 0.15)
SWITCH_PFET = (6.0, 0.35)
SWITCH_RON_TT = 749.0
SWITCH_RON_WORST = 1686.0
SWITCH_CAP_ON = 19.4e-15
SWITCH_CAP_OFF = 4.5e-15
SWITCH_CAP_OFF_SHUNT = 0.6e-15
SWITCH_WRC_DESIGN = 0.04


def quantizer_gain(amplitude):
    fundamental = sum(DAC_STEP * math.sqrt(1 - (t / amplitude) ** 2)
                      for t in FLASH_THRESHOLDS if t < amplitude)
    return 4 * fundamental / (math.pi * amplitude)


def trim_grid():
    low, high = TRIM_RANGE
    steps = {code: max((1 - low) / (code - 0.5), (high - 1) / (6.5 - code)) for code in range(1, 7)}
    code = min(steps, key=steps.get)
    return 1 - code * steps[code], steps[code]


GQ = quantizer_gain(TONE_AMPLITUDE)
M0, STEP = trim_grid()
CODES = range(8)
TYPICAL_CODE = round((1 - M0) / STEP)


def multiplier(code):
    return M0 + code * STEP


def dac_path(f, mode):
    period = 1 / CLOCK_HZ[mode]
    return GQ * np.sinc(f * period) * np.exp(-2j * np.pi * f * (1.5 * period + EXCESS_DELAY[mode]))


def amplifier(f, mode):
    return 1 / (1 + 1j * f / BAND_HZ[mode])


def leakage_pct(g, f, mode):
    """f[0] must be near DC, where g is normalised."""
    error = np.abs(g / g[0] - dac_path(f, mode))
    return 100 * np.abs(amplifier(f, mode)) * 2 * TONE_AMPLITUDE * error / STAGE2_FULL_SCALE


def frequencies(mode, points=40):
    band = BAND_HZ[mode]
    return np.concatenate([[1e3], np.linspace(band / points, band, points), [TONE_HZ[mode]]])


# two-ports in differential voltage and pin current

def abcd(a, b, c, d):
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)


def series(z):
    return abcd(np.ones_like(z), z, np.zeros_like(z), np.ones_like(z))


def shunt(y):
    return abcd(np.ones_like(y), np.zeros_like(y), y, np.ones_like(y))


def node(y):
    """Equal admittances y from both wires of a pair to ground."""
    return shunt(y / 2)


def lattice(za, zb):
    d = zb - za
    return abcd((zb + za) / d, 2 * za * zb / d, 2 / d, (zb + za) / d)


# network description

@dataclass
class Branch:
    name: str
    capacitance: float
    enable: str | None
    band: float
    units: float = 1.0


@dataclass
class Section:
    resistance: float
    branches: list
    resistor_area: float = 0.0


def switch_units(capacitance, band, integer):
    units = 2 * np.pi * band * SWITCH_RON_WORST * capacitance / SWITCH_WRC_DESIGN
    return max(1, math.ceil(units)) if integer else max(1.0, units)


def arrays(c_fast, c_slow):
    """Capacitors of one cross arm at m = 1 split into the fixed, trim and slow arrays. The
    slow bank and its trim are left out where the section's slow capacitance adds too little."""
    extra = max(c_slow - c_fast, 0.0)
    rows = [("fixed", M0 * c_fast, None, 0.0)]
    rows += [(f"t{b}", 2 ** b * STEP * c_fast, f"t{b}", BAND_HZ["fast"]) for b in range(3)]
    if STEP * extra >= MIN_ARRAY:
        rows += [("slow", M0 * extra, "s", BAND_HZ["slow"])]
        rows += [(f"s{b}", 2 ** b * STEP * extra, f"s{b}", BAND_HZ["slow"]) for b in range(3)]
    return rows


def resistor_length(r):
    return (r - RES_HEAD) / RES_PER_UM


def sections_from(r, c_fast, c_slow, integer=False):
    out = []
    for i in range(4):
        branches = [Branch(name, c, enable, band, switch_units(c, band, integer) if enable else 0)
                    for name, c, enable, band in arrays(c_fast[i], c_slow[i])]
        value = r[i] / 2 if i == 3 else r[i]
        area = RES_WIDTH * (max(resistor_length(value), 0.0) + 2.08)
        out.append(Section(r[i], branches, area))
    return out


def enabled(enable, mode, code):
    if enable is None:
        return True
    if enable == "s":
        return mode == "slow"
    on = (code >> int(enable[1])) & 1
    return bool(on) and (enable[0] == "t" or mode == "slow")


def cross_arm(section, mode, code, s):
    """Admittance of one cross arm, and the switch load on the section's input wires."""
    y = np.zeros_like(s)
    y_input = np.zeros_like(s)
    for branch in section.branches:
        c = branch.capacitance
        if branch.enable is None:
            y = y + s * c
        elif enabled(branch.enable, mode, code):
            y = y + 1 / (SWITCH_RON_TT / branch.units + 1 / (s * c))
            y_input = y_input + s * SWITCH_CAP_ON * branch.units
        else:
            y = y + 1 / (1 / (s * SWITCH_CAP_OFF * branch.units) + 1 / (s * c))
            y_input = y_input + s * SWITCH_CAP_OFF_SHUNT * branch.units
    return y, y_input


def network(sections, mode, code, f):
    s = 2j * np.pi * f
    total = np.broadcast_to(np.eye(2, dtype=complex), f.shape + (2, 2))
    for i, section in enumerate(sections):
        y_arm, y_input = cross_arm(section, mode, code, s)
        r = section.resistance + 0 * s
        y_end = s * RES_CAP_PER_UM2 * section.resistor_area / 2
        if i < 3:
            stage = node(y_input + y_end) @ lattice(r, 1 / y_arm) @ node(y_end)
        else:
            # last section 1:2:1, all-pass into the virtual ground
            stage = (node(y_end) @ series(r) @ node(y_input + 2 * y_end) @ lattice(r, 1 / y_arm)
                     @ node(2 * y_end) @ series(r) @ node(y_end))
        total = total @ stage
    return total


def response(sections, mode, code, f):
    """Current into the summing nodes per volt at the pins, G = 1/B.

    The DAC is a current source on the same summing nodes, so the line's short-circuit current
    and the DAC current see the same node impedance, whatever the amplifier does. The residue
    therefore depends on G alone. The flash sees the same pin voltage, and the leakage bench sets
    the level at the pins, so the 50 ohm driver drops out of G and only sets the source level.
    """
    return 1 / network(sections, mode, code, f)[..., 0, 1]


def input_impedance(sections, mode, code, f):
    """Differential impedance at the pins with the summing nodes taken as a virtual ground."""
    total = network(sections, mode, code, f)
    return total[..., 0, 1] / total[..., 1, 1]


# fit

def resistances(ratios):
    """Arm resistances with the line behind each of the first three sections at the given
    multiple of its own arm, 4 kohm from pin to summing node."""
    dc = [1.0]
    for ratio in ratios[::-1]:
        dc.insert(0, sum(dc) / ratio)
    dc = np.array(dc) * PIN_RESISTANCE / sum(dc)
    dc[3] /= 2
    return dc


def ratios_of(x):
    x = np.clip(x[:3], -40, 40)
    return RATIO_RANGE[0] + (RATIO_RANGE[1] - RATIO_RANGE[0]) / (1 + np.exp(-x))


def unpack(x):
    """Capacitances are fitted as logarithms within fixed bounds, so a section whose capacitance
    shrinks stops at the lower bound with its gradient intact and can grow again."""
    return resistances(ratios_of(x)), np.exp(x[3:7]) * 1e-12, np.exp(x[7:11]) * 1e-12


def installed_mim(sections):
    return 2 * sum(b.capacitance for section in sections for b in section.branches)


def scaled(sections, factor):
    return [replace(section, branches=[replace(b, capacitance=b.capacitance * factor)
                                       for b in section.branches])
            for section in sections]


def delay_shares(r, c_fast):
    tau = 2 * r * c_fast
    return tau / tau.sum()


def objective(sections):
    total = 0.0
    for mode in MODES:
        f = frequencies(mode)
        leak = leakage_pct(response(sections, mode, TYPICAL_CODE, f), f, mode)
        total += leak[-1] ** 2 + np.mean(leak[1:-1] ** 2)
    if not np.isfinite(total):
        return 1e9
    excess = max(0.0, installed_mim(sections) - MIM_BUDGET) / 1e-12
    return total + 100 * excess ** 2


def rule_penalty(x):
    """Soft load rule and a floor on each section's share of the delay."""
    ratios = ratios_of(x)
    outside = np.maximum(LOAD_RATIO[0] - ratios, 0) + np.maximum(ratios - LOAD_RATIO[1], 0)
    r, c_fast, _ = unpack(x)
    short = np.maximum(MIN_DELAY_SHARE - delay_shares(r, c_fast), 0)
    return LOAD_WEIGHT * np.sum(outside ** 2) + SHARE_WEIGHT * np.sum((short / MIN_DELAY_SHARE) ** 2)


def cost(x):
    return objective(sections_from(*unpack(x))) + rule_penalty(x)


def layout_cost(x):
    return objective(lay_out(*unpack(x)).sections) + rule_penalty(x)


def start(ratio, delays, slow_factor=2.0):
    r = resistances(np.full(3, ratio))
    c_fast = np.asarray(delays) / (2 * r) * 1e12
    position = -np.log((RATIO_RANGE[1] - RATIO_RANGE[0]) / (ratio - RATIO_RANGE[0]) - 1)
    return np.concatenate([np.full(3, position), np.log(c_fast), np.log(slow_factor * c_fast)])


# equal delays, delay at both ends, and delay falling along the line, each at two load ratios
STARTS = [(ratio, delays) for ratio in (1.0, 1.75)
          for delays in ([3.5e-9, 3.5e-9, 3.5e-9, 3.5e-9], [6e-9, 1.5e-9, 1.5e-9, 5e-9],
                         [7e-9, 4e-9, 2e-9, 1e-9])]


def fit():
    low, high = np.log(CAP_BOUNDS_PF)
    bounds = [(-40, 40)] * 3 + [(low, high)] * 8
    results = [optimize.minimize(cost, start(*point), method="L-BFGS-B", bounds=bounds) for point in STARTS]
    best = min(results, key=lambda result: result.fun)

    # Polish on the rounded layout with a derivative-free search. The minimum capacitors and
    # whole switch units of the small sections move the leakage by about 2 %, and the
    # rounding defeats finite-difference gradients.
    result = optimize.minimize(layout_cost, best.x, method="Powell", bounds=bounds,
                               options={"maxfev": 3000, "xtol": 1e-3, "ftol": 1e-6})
    return unpack(result.x)


# layout of the fitted values

@dataclass
class Resistor:
    strips: int
    length: float

    @property
    def value(self):
        return (RES_HEAD + RES_PER_UM * self.length) / self.strips

    @property
    def area(self):
        return self.strips * RES_WIDTH * (self.length + 2.08)


def resistor(r):
    strips = 1
    while resistor_length(r * strips) < RES_MIN_LENGTH:
        strips += 1
    return Resistor(strips, round(resistor_length(r * strips), 2))


@dataclass
class Capacitor:
    count: int
    side: float

    @property
    def value(self):
        return self.count * MIM_CAP_PER_UM2 * (self.side + MIM_EDGE) ** 2


def square(c, count=1):
    largest = MIM_CAP_PER_UM2 * (MIM_MAX_SIDE + MIM_EDGE) ** 2
    while c / count > largest:
        count += 1
    side = math.sqrt(c / count / MIM_CAP_PER_UM2) - MIM_EDGE
    return Capacitor(count, round(max(side, MIM_MIN_SIDE), 2))


@dataclass
class Layout:
    resistors: list
    capacitors: list = field(default_factory=list)
    sections: list = field(default_factory=list)


def lay_out(r, c_fast, c_slow):
    """Rounded device sizes; trim bits are copies of one unit capacitor."""
    resistors, capacitors, sections = [], [], []
    for i in range(4):
        halves = i == 3
        res = resistor(r[i] / 2 if halves else r[i])
        arm = res.value * (2 if halves else 1)
        caps = {}
        extra = max(c_slow[i] - c_fast[i], 0.0)
        unit_fast = square(STEP * c_fast[i])
        unit_slow = square(STEP * extra)
        caps["fixed"] = square(M0 * c_fast[i])
        caps["slow"] = square(M0 * extra)
        for b in range(3):
            caps[f"t{b}"] = Capacitor(2 ** b * unit_fast.count, unit_fast.side)
            caps[f"s{b}"] = Capacitor(2 ** b * unit_slow.count, unit_slow.side)
        branches = []
        for name, _, enable, band in arrays(c_fast[i], c_slow[i]):
            c = caps[name].value
            branches.append(Branch(name, c, enable, band, switch_units(c, band, True) if enable else 0))
        resistors.append(res)
        capacitors.append(caps)
        sections.append(Section(arm, branches, res.area))
    return Layout(resistors, capacitors, sections)


# report

def delay_ns(g, f):
    return -np.angle(g[1] / g[0]) / (2 * np.pi * (f[1] - f[0])) * 1e9


def report(r, c_fast, c_slow, layout):
    sections = layout.sections
    print(f"quantizer gain at -1 dBFS: {GQ:.4f}")
    print()
    print("section  arm (ohm)  resistor (um)       C fast (pF)  C slow (pF)")
    for i, res in enumerate(layout.resistors):
        strips = f"{res.strips} x " if res.strips > 1 else ""
        where = "half arm" if i == 3 else "arm"
        print(f"{i + 1:7d}  {sections[i].resistance:9.1f}  {where} {strips}l={res.length:<8g}"
              f"{c_fast[i] * 1e12:11.3f}  {c_slow[i] * 1e12:11.3f}")
    shares = delay_shares(np.array([section.resistance for section in sections]), c_fast)
    print("delay share by section: " + ", ".join(f"{100 * x:.1f} %" for x in shares))
    dc = [section.resistance for section in sections[:3]] + [2 * sections[3].resistance]
    behind = [sum(dc[i + 1:]) / dc[i] for i in range(3)]
    print("load ratio behind sections 1 to 3: " + ", ".join(f"{x:.2f}" for x in behind))
    print()
    print(f"trim grid: m0 = {M0:.4f}, step = {STEP:.4f}, typical code {TYPICAL_CODE}")
    for code in CODES:
        m = multiplier(code)
        print(f"  code {code}: m = {m:.4f}, RC {1 / (m + STEP / 2):.3f} to {1 / (m - STEP / 2):.3f}")
    print()
    for mode in MODES:
        f = frequencies(mode)
        g = response(sections, mode, TYPICAL_CODE, f)
        leak = leakage_pct(g, f, mode)
        worst = 1 + int(np.argmax(leak[1:-1]))
        z_in = input_impedance(sections, mode, TYPICAL_CODE, f[-1:])[0]
        print(f"{mode}: leakage {leak[-1]:.2f} % at {TONE_HZ[mode] / 1e6:.2f} MHz, "
              f"worst in band {leak[worst]:.2f} % at {f[worst] / 1e6:.2f} MHz, "
              f"low-frequency delay {delay_ns(g, f):.2f} ns")
        for code in CODES:
            value = leakage_pct(response(sections, mode, code, f), f, mode)[-1]
            print(f"  code {code}: {value:.2f} % at the tone")
        print(f"  input impedance at the tone {abs(z_in):.0f} ohm differential into a virtual ground, "
              f"pin level {20 * np.log10(abs(z_in / (z_in + 2 * SOURCE_RESISTANCE))):.2f} dB "
              f"of the source")
    print()
    print(f"installed MIM: {installed_mim(sections) * 1e12:.2f} pF "
          f"(budget {MIM_BUDGET * 1e12:.1f} pF)")


# netlist

PORTS = "inp inn outp outn t0 t0b t1 t1b t2 t2b s sb s0 s0b s1 s1b s2 s2b vdd vss"
COMMAND = "python3 -m cestra.lattice_fit --netlist spice/cestra_lattice.spice"


def mos(name, drain, gate, source, body, device, size, units):
    w, length = size
    diffusion = round(w * 0.29, 4)
    perimeter = round(2 * (w + 0.29), 4)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{device} w={w:g} l={length:g} "
            f"ad={diffusion:g} as={diffusion:g} pd={perimeter:g} ps={perimeter:g} m={units}")


def fitted_line(r, c_fast, c_slow):
    values = [*r, *(c_fast * 1e12), *(c_slow * 1e12)]
    return "* fitted arms (ohm), fast and slow cross capacitors (pF): " + " ".join(f"{v:.7g}" for v in values)


def read_fitted(path):
    """Fitted values from a netlist written by this module."""
    for line in Path(path).read_text().splitlines():
        if line.startswith("* fitted arms"):
            values = np.array([float(v) for v in line.split(":", 1)[1].split()])
            return values[:4], values[4:8] * 1e-12, values[8:] * 1e-12
    raise ValueError(f"{path} holds no fitted values")


def netlist(layout, fitted):
    enables = {f"t{b}": (f"t{b}", f"t{b}b") for b in range(3)}
    enables.update({f"s{b}": (f"s{b}", f"s{b}b") for b in range(3)})
    enables["slow"] = ("s", "sb")
    wires = [("inp", "inn"), ("a1p", "a1n"), ("a2p", "a2n"), ("a3p", "a3n"), ("outp", "outn")]
    lines = [f"* generated by {COMMAND} on commit {stamp.commit()}", "* edit the fit, not this file", fitted,
             f"* trim grid: m0 = {M0:.6g}, step = {STEP:.6g}", "",
             f".subckt cestra_lattice {PORTS}"]

    for i, section in enumerate(layout.sections):
        k = i + 1
        res = layout.resistors[i]
        (xp, xn), (yp, yn) = wires[i], wires[i + 1]
        lines.append("")
        if i < 3:
            lines.append(f"* section {k} arms, {section.resistance:.0f} ohm fitted")
            arms = [(f"xr{k}p", xp, yp), (f"xr{k}n", xn, yn)]
        else:
            lines.append(f"* section {k} split 1:2:1, {section.resistance / 2:.0f} ohm on each side "
                         f"of a {section.resistance:.0f} ohm lattice arm")
            arms = [(f"xr{k}ap", xp, "b4p"), (f"xr{k}an", xn, "b4n"),
                    (f"xr{k}bp", "b4p", "m4p"), (f"xr{k}bn", "b4n", "m4n"),
                    (f"xr{k}cp", "m4p", "c4p"), (f"xr{k}cn", "m4n", "c4n"),
                    (f"xr{k}dp", "c4p", yp), (f"xr{k}dn", "c4n", yn)]
            (xp, xn), (yp, yn) = ("b4p", "b4n"), ("c4p", "c4n")
        for name, a, b in arms:
            strips = res.strips
            for j in range(strips):
                suffix = f"_{j}" if strips > 1 else ""
                lines.append(f"{name}{suffix} {a} {b} vss {RES_DEVICE} l={res.length:g}")

        caps = layout.capacitors[i]
        for branch in section.branches:
            cap = caps[branch.name]
            if branch.enable is None:
                lines.append(f"* section {k} fixed cross capacitors, {M0:.3f} of the fitted "
                             f"{branch.capacitance / M0 * 1e12:.3f} pF at the bottom of the trim grid")
            elif branch.name == "slow":
                lines.append(f"* section {k} slow bank, {branch.units} switch units for wRonC "
                             f"{SWITCH_WRC_DESIGN} at {branch.band / 1e6:.0f} MHz")
            else:
                array = "trim" if branch.name[0] == "t" else "slow trim"
                lines.append(f"* section {k} {array} bit {branch.name[1]}, {cap.count} x unit "
                             f"capacitor, {branch.units} switch units for wRonC "
                             f"{SWITCH_WRC_DESIGN} at {branch.band / 1e6:.0f} MHz")
            for side, source, target in (("p", xp, yn), ("n", xn, yp)):
                plate = source
                if branch.enable is not None:
                    plate = f"k{k}{side}_{branch.name}"
                    gate, gate_bar = enables[branch.name]
                    stem = f"xs{k}{side}_{branch.name}"
                    lines.append(mos(stem + "n", plate, gate, source, plate,
                                     "nfet_01v8_lvt", SWITCH_NFET, branch.units))
                    lines.append(mos(stem + "p", plate, gate_bar, source, plate,
                                     "pfet_01v8_lvt", SWITCH_PFET, branch.units))
                for j in range(cap.count):
                    suffix = f"_{j}" if cap.count > 1 else ""
                    lines.append(f"xc{k}{side}_{branch.name}{suffix} {plate} {target} "
                                 f"sky130_fd_pr__cap_mim_m3_1 w={cap.side:g} l={cap.side:g}")

    lines += ["", ".ends cestra_lattice", ""]
    return "\n".join(lines)


def plot(layout, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 1, figsize=(6, 5), sharex=False)
    for mode in MODES:
        f = np.linspace(1e3, BAND_HZ[mode], 200)
        g = response(layout.sections, mode, TYPICAL_CODE, f)
        leak = leakage_pct(g, f, mode)
        axes[0].plot(f / 1e6, np.abs(g / g[0]), label=f"{mode}, network")
        axes[0].plot(f / 1e6, np.abs(dac_path(f, mode)), "--", label=f"{mode}, DAC path")
        axes[1].plot(f / 1e6, leak, label=mode)
    axes[0].set_ylabel("|G/G(0)|")
    axes[1].set_ylabel("leakage, % of full scale")
    axes[1].set_xlabel("frequency, MHz")
    for axis in axes:
        axis.grid(True)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    parser = argparse.ArgumentParser(description="Fit the delay line to the DAC path.")
    parser.add_argument("--netlist", help="write the subcircuit here")
    parser.add_argument("--plot", help="write a PNG of the fitted response here")
    args = parser.parse_args()

    r, c_fast, c_slow = fit()
    layout = lay_out(r, c_fast, c_slow)
    report(r, c_fast, c_slow, layout)
    if args.netlist:
        with open(args.netlist, "w") as out:
            out.write(netlist(layout, fitted_line(r, c_fast, c_slow)))
    if args.plot:
        plot(layout, args.plot)


if __name__ == "__main__":
    main()
