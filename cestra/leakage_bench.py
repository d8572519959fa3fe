"""Leakage bench: trim search, source level, whole-stage transient and the tone fit."""

import cmath
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cestra import measure

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

COMMON_MODE = 0.9
# the rows at the ends of the input common-mode range set it
DRIVER_COMMON_MODE = float(os.environ.get("SIGNOFF_CM", COMMON_MODE))
SOURCE_OHMS = 50
LOAD_FARADS = 1e-12
# at ss_cold in slow mode, a fit from cycle 8 reads within 0.007 % of stage-2 full scale of one
# from cycle 16
SETTLE_CYCLES = 8
MEASURED_CYCLES = 128
TONE_BINS = 25
SEARCH_VDD = 1.8
SEARCH_TEMPS = (-40, 27, 105)
STEPS_PER_PERIOD = 100
PATH_CYCLES = 8 + MEASURED_CYCLES
CODES = range(8)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


@dataclass
class Mode:
    fast: int

    @property
    def clock(self):
        return 100e6 if self.fast else 50e6

    @property
    def period(self):
        return 1 / self.clock

    @property
    def max_step(self):
        return self.period / STEPS_PER_PERIOD

    @property
    def tone(self):
        return self.clock * TONE_BINS / MEASURED_CYCLES


def pin_peak():
    return measure.FULL_SCALE_PEAK * 10 ** (measure.PIN_LEVEL_DBFS / 20)


def control_levels(code, fast, vdd):
    """DC levels of the stage's fast and trim pins."""
    levels = {"fast": vdd * fast}
    for bit in range(3):
        levels[f"trim{bit}"] = vdd * ((code >> bit) & 1)
    return levels


def kit_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root) / KIT_CELLS
    if not path.is_file():
        raise BenchError(f"no kit cells at {path}")
    return path


class Simulator:
    def __init__(self, directory, header, netlist):
        self.directory = Path(directory)
        self.header = header
        self.netlist = netlist
        self.kit_cells = kit_cells()
        (self.directory / ".spiceinit").write_text(SPICEINIT)

    def run(self, name, body, control, klu=True):
        """Writes and runs one deck; klu=False for .noise, which KLU breaks."""
        deck = self.directory / f"{name}.sp"
        solver = "option klu\n" if klu else ""
        deck.write_text(
            f"cestra leakage bench, {name}\n"
            f".include {self.header}\n"
            f".include {self.netlist}\n"
            f".include {self.kit_cells}\n"
            f".include {ROOT / 'spice/cestra_flash.spice'}\n"
            f".include {ROOT / 'spice/cestra.spice'}\n"
            f"{body}\n.control\nset num_threads=1\n{solver}{control}\n.endc\n.end\n")
        log = self.directory / f"{name}.log"
        errors = self.directory / f"{name}.err"
        with open(log, "w") as output, open(errors, "w") as messages:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.directory,
                                    stdout=output, stderr=messages)
        text = log.read_text(errors="replace")
        if result.returncode != 0 or "simulation(s) aborted" in text:
            raise BenchError(f"ngspice failed on {deck}, see {log} and {errors}")
        return text


def printed(text, name):
    """Values of 'name = number' lines, in order."""
    values = []
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            values.append(float(parts[1].split()[0].rstrip(",")))
    return values


RESIDUE_PATH = f"""
xresidue inp inn sp sn voutp voutn voutp voutn cm cm vdd vdd 0 0 0 0 vdd vdd
+ 0 0 fast trim0 trim1 trim2 vcm ibota ibdacin vdd 0 cestra_residue
xbias vcm ibota ibflash ibdac vdd 0 cestra_bias
vdacbias ibdac ibdacin 0
xflashload ibflash ibflash 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cloadp voutp 0 {LOAD_FARADS}
cloadn voutn 0 {LOAD_FARADS}
"""


def node_voltages(path):
    """The node voltages of an operating point written by wrdata, as .nodeset lines.

    The residue path's operating point needs gmin stepping from the default start, several
    seconds each time, and each AC run solves it again. Started from the operating point at the
    same temperature, Newton converges directly at every code.
    """
    try:
        names, values = path.read_text().split("\n")[:2]
    except (OSError, ValueError):
        raise BenchError(f"no operating point in {path}") from None
    pairs = [(name, float(value)) for name, value in zip(names.split(), values.split()) if "#" not in name]
    if not pairs:
        raise BenchError(f"no node voltages in {path}")
    return ".nodeset\n" + "\n".join(f"+ v({name})={value:.6g}" for name, value in pairs) + "\n"


def residue_search(simulator, mode):
    """Residue path AC at the tone for every code and search temperature.

    Returns, for each (temperature, code), the output per volt at the pins through the delay line
    and the output per ampere of DAC current into the summing nodes, and for each temperature the
    DAC's reference current.
    """
    body = f"""
vsupply vdd 0 {SEARCH_VDD}
vfast fast 0 {SEARCH_VDD * mode.fast}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vp srcp 0 dc {COMMON_MODE} ac 0.5
vn srcn 0 dc {COMMON_MODE} ac 0.5 180
rp srcp inp {SOURCE_OHMS}
rn srcn inn {SOURCE_OHMS}
iinjectp 0 sp dc 0 ac 0
iinjectn 0 sn dc 0 ac 0 180
{RESIDUE_PATH}
"""
    seed = []
    for index, temp in enumerate(SEARCH_TEMPS):
        seed += [f"option temp={temp}", "op", "let reference = i(vdacbias)", "print reference",
                 "set wr_vecnames", f"wrdata nodes{index}.txt all"]
    reference = printed(simulator.run("residue_seed", body, "\n".join(seed)), "reference")

    text = ""
    for index, temp in enumerate(SEARCH_TEMPS):
        lines = [f"option temp={temp}"]
        for code in CODES:
            for pin, level in control_levels(code, mode.fast, SEARCH_VDD).items():
                if pin != "fast":
                    lines.append(f"alter @v{pin}[dc]={level}")
            lines += [
                "alter @vp[acmag]=0.5", "alter @vn[acmag]=0.5",
                "alter @iinjectp[acmag]=0", "alter @iinjectn[acmag]=0",
                f"ac lin 1 {mode.tone} {mode.tone}",
                "let lattice = (v(voutp) - v(voutn)) / (v(inp) - v(inn))",
                "print real(lattice) imag(lattice)",
                "alter @vp[acmag]=0", "alter @vn[acmag]=0",
                "alter @iinjectp[acmag]=0.5", "alter @iinjectn[acmag]=0.5",
                f"ac lin 1 {mode.tone} {mode.tone}",
                "let transimpedance = (v(voutp) - v(voutn)) / 0.5",
                "print real(transimpedance) imag(transimpedance)",
            ]
        nodeset = node_voltages(simulator.directory / f"nodes{index}.txt")
        text += simulator.run(f"residue_search{index}", body + nodeset, "\n".join(lines))
    lattice = [complex(a, b) for a, b in zip(printed(text, "real(lattice)"), printed(text, "imag(lattice)"))]
    transimpedance = [complex(a, b) for a, b in zip(printed(text, "real(transimpedance)"),
                                                     printed(text, "imag(transimpedance)"))]
    count = len(SEARCH_TEMPS) * len(CODES)
    if len(lattice) != count or len(transimpedance) != count or len(reference) != len(SEARCH_TEMPS):
        raise BenchError("the residue search did not print every code")
    keys = [(temp, code) for temp in SEARCH_TEMPS for code in CODES]
    return dict(zip(keys, zip(lattice, transimpedance))), dict(zip(SEARCH_TEMPS, reference))


def stimulus(mode, vdd, code, source_peak=None):
    """Supplies, clock, input sources and pin drivers shared by the decks; no source_peak gives
    AC sources at the pins."""
    period = mode.period
    level = DRIVER_COMMON_MODE
    if source_peak is None:
        tone_p, tone_n = f"dc {level} ac 0.5", f"dc {level} ac -0.5"
    else:
        tone_p = f"sin({level} {source_peak / 2} {mode.tone} 0 0 0)"
        tone_n = f"sin({level} {-source_peak / 2} {mode.tone} 0 0 0)"
    lines = [
        f"vsupply vdd 0 {vdd}",
        f"vdriver vdrv 0 {vdd}",
        f"vclock clksrc 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100e-12} {period})",
        "xclockdrv clksrc 0 0 vdrv vdrv clkpin sky130_fd_sc_hd__clkbuf_4",
        f"vp srcp 0 {tone_p}",
        f"vn srcn 0 {tone_n}",
        f"rp srcp vinp {SOURCE_OHMS}",
        f"rn srcn vinn {SOURCE_OHMS}",
    ]
    for pin, level in control_levels(code, mode.fast, vdd).items():
        lines.append(f"v{pin}src {pin}src 0 {level}")
        lines.append(f"x{pin}drv {pin}src 0 0 vdrv vdrv {pin} sky130_fd_sc_hd__buf_2")
    # the dither register's reset, released a quarter period before the first rising clock edge
    release = period / 4
    lines.append(f"vrstbsrc rstbsrc 0 pwl(0 0 {release} 0 {release + 100e-12} {vdd})")
    lines.append("xrstbdrv rstbsrc 0 0 vdrv vdrv rstb sky130_fd_sc_hd__buf_2")
    return "\n".join(lines) + "\n"


# the back end's input on each retimed output, in the stage and in the path deck alike
OUTPUT_LOADS = """cdigital0 d0 0 10f
cdigital1 d1 0 10f
cdigital2 d2 0 10f
cdigital3 d3 0 10f
"""

STAGE = f"""xstage vinp vinn voutp voutn clkpin rstb fast trim0 trim1 trim2 d0 d1 d2 d3 dither vdd 0 cestra
cloadp voutp 0 {LOAD_FARADS}
cloadn voutn 0 {LOAD_FARADS}
{OUTPUT_LOADS}cdigitaldither dither 0 10f
"""


# the flash, flip-flop and DAC path into held summing nodes, clocked and loaded as in the top cell.
# The dither register is left out and its cell's gates are held with both switches on, as in the
# residue path, so the cell adds only a DC term. Its clock buffer stays, for its load on the pin
PATH_CIRCUIT = f"""vsp sp 0 {COMMON_MODE}
vsn sn 0 {COMMON_MODE}
xbias vcm ibota ibflash ibdac vdd 0 cestra_bias
xotaload ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock clkpin 0 0 vdd vdd clkf sky130_fd_sc_hd__clkbuf_4
xditherclock clkpin 0 0 vdd vdd clkd sky130_fd_sc_hd__clkbuf_2
cw_clkf clkf 0 30f
xflash vinp vinn clkf ibflash d0 d1 d2 d3 dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 vdd 0 cestra_flash
xdac sp sn dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 0 0 ibdac vdd 0 cestra_dac
{OUTPUT_LOADS}"""


def path_transient(simulator, mode, source_peak):
    """Tone gain of the flash, flip-flop and DAC path into a held virtual ground, at 1.8 V and 27 C.

    The clock buffer and its wire load copy the top cell's, so that the path keeps its excess delay.
    """
    stop = PATH_CYCLES * mode.period
    body = stimulus(mode, SEARCH_VDD, 0, source_peak) + f"""
{PATH_CIRCUIT}"""
    start = (PATH_CYCLES - MEASURED_CYCLES) * mode.period
    control = f"""option temp=27
tran 20p {stop} {start} {mode.max_step}
set wr_singlescale
set wr_vecnames
let idac = (i(vsp) - i(vsn)) / 2
let vpins = v(vinp) - v(vinn)
wrdata path.txt vpins idac
"""
    simulator.run("path", body, control)
    return path_gain(measure.read_table(simulator.directory / "path.txt"), mode)


def path_gain(table, mode):
    """DAC current over pin voltage at the tone, fitted over the simulator's own points.

    A fit on a uniform grid interpolated from those points weighs the current's ringing after each
    step wrongly and moved the slow-mode delay by -244 ps at tt.
    """
    try:
        pins = measure.fit_tone_points(table["time"], table["vpins"], mode.tone)
        current = measure.fit_tone_points(table["time"], table["idac"], mode.tone)
    except KeyError as missing:
        raise BenchError(f"the path transient has no column {missing}") from None
    return cmath.rect(current.amplitude / pins.amplitude, current.phase - pins.phase)


def predicted_leakage(search, path_gain):
    """Leakage in percent of stage-2 full scale from the two paths' outputs at the tone."""
    lattice, transimpedance = search
    return 100 * pin_peak() * abs(lattice + transimpedance * path_gain) / measure.FULL_SCALE_PEAK


def choose_code(search, reference, path_gain):
    """The code whose worst predicted leakage over the search temperatures is least.

    The path's gain was measured at 27 C, and the DAC's current follows its reference over
    temperature.
    """
    scores = {}
    for code in CODES:
        per_temp = {temp: predicted_leakage(search[(temp, code)], path_gain * reference[temp] / reference[27])
                    for temp in SEARCH_TEMPS}
        scores[code] = measure.worst(per_temp)[1]
    code = min(scores, key=lambda item: (scores[item], item))
    return code, scores


def ideal_code(search, reference, path_gain):
    """The continuous code whose worst predicted leakage over the search temperatures is least.

    Each temperature's complex residue is interpolated linearly between codes and extended past
    both ends, so a corner that needs more than the grid holds shows a code below 0 or above 7.
    """
    codes = np.linspace(-2, 9, 1101)
    worst = np.zeros_like(codes)
    for temp in SEARCH_TEMPS:
        gain = path_gain * reference[temp] / reference[27]
        residues = np.array([search[(temp, code)][0] + search[(temp, code)][1] * gain for code in CODES])
        index = np.clip(np.floor(codes).astype(int), 0, len(residues) - 2)
        fraction = codes - index
        residue = residues[index] + fraction * (residues[index + 1] - residues[index])
        worst = np.maximum(worst, np.abs(residue))
    return float(codes[np.argmin(worst)])


def input_gain(simulator, mode, code, vdd):
    """Pin amplitude over source amplitude at the tone, for the whole input network at the corner."""
    body = stimulus(mode, vdd, code) + STAGE
    control = f"ac lin 1 {mode.tone} {mode.tone}\nlet pingain = mag(v(vinp) - v(vinn))\nprint pingain"
    values = printed(simulator.run("input", body, control), "pingain")
    if not values:
        raise BenchError("no pin gain printed by the input network's AC run")
    return values[0]


def stage_transient(simulator, mode, vdd, code, source_peak, nodes=()):
    """The whole stage's transient; nodes adds the voltages of more nets as columns of those names."""
    stop = (SETTLE_CYCLES + MEASURED_CYCLES) * mode.period
    start = SETTLE_CYCLES * mode.period
    body = stimulus(mode, vdd, code, source_peak) + STAGE
    extra = "".join(f" v({node})" for node in nodes)
    control = f"""tran 20p {stop} {start} {mode.max_step}
set wr_singlescale
set wr_vecnames
let supply = -i(vsupply)
wrdata stage.txt v(vinp) v(vinn) v(voutp) v(voutn) supply{extra}
rusage totaltime
"""
    simulator.run("stage", body, control)
    table = measure.read_table(simulator.directory / "stage.txt")
    return {name.replace("v(", "").replace(")", ""): values for name, values in table.items()}


def average_power_mw(table, vdd):
    time, current = table["time"], table["supply"]
    return 1e3 * vdd * np.trapezoid(current, time) / (time[-1] - time[0])


def corner():
    """Run folder, header, netlist, mode and supply of the corner that signoff set."""
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Mode(int(float(os.environ["SIGNOFF_FAST"]))), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set") from None


def search_code(simulator, mode):
    """The trim search: the chosen code, the scores of every code, the DAC path's tone gain and
    the continuous code that the grid would ideally hold."""
    search, reference = residue_search(simulator, mode)
    path = path_transient(simulator, mode, pin_peak())
    code, scores = choose_code(search, reference, path)
    return code, scores, path, ideal_code(search, reference, path)


def path_delay(path, mode):
    return (-cmath.phase(-path) / (2 * math.pi * mode.tone)) % (1 / mode.tone)


def search_only():
    """Prints the search's figures alone, for placing the trim grid."""
    try:
        directory, header, netlist, mode, _ = corner()
        code, scores, path, ideal = search_code(Simulator(directory, header, netlist), mode)
    except (BenchError, measure.MeasurementError) as error:
        print(f"trim search: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    print(f"ideal_code = {ideal:.3f}")
    print(f"path_delay_ns = {path_delay(path, mode) * 1e9:.4g}")
    print(f"path_gain_us = {abs(path) * 1e6:.4g}")
    for code in CODES:
        print(f"predicted_leakage_code{code}_pct = {scores[code]:.4g}")
    return 0


def main():
    if sys.argv[1:] == ["--search"]:
        return search_only()
    try:
        directory, header, netlist, mode, vdd = corner()
        simulator = Simulator(directory, header, netlist)
        code, scores, path, ideal = search_code(simulator, mode)
        source_peak = pin_peak() / input_gain(simulator, mode, code, vdd)
        table = stage_transient(simulator, mode, vdd, code, source_peak)
        figures = measure.leakage(table, mode.tone, SETTLE_CYCLES * mode.period, mode.period / 64)
    except (BenchError, measure.MeasurementError) as error:
        print(f"leakage bench: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    print(f"ideal_code = {ideal:.3f}")
    print(f"predicted_leakage_pct = {scores[code]:.4g}")
    print(f"path_delay_ns = {path_delay(path, mode) * 1e9:.4g}")
    print(f"path_gain_us = {abs(path) * 1e6:.4g}")
    print(f"source_peak_v = {source_peak:.5g}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(f"power_mw = {average_power_mw(table, vdd):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
