#!/usr/bin/env python3
"""Compares the residue path on transistors with the fitted line at typical, code by the fit."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cestra import lattice_fit  # noqa: E402

PDK = Path(os.environ["PDK_ROOT"]) / "sky130A"
MODELS = PDK / "libs.tech" / "combined"
KIT_CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
BLOCKS = ("cestra_lattice", "cestra_ota", "cestra_bias", "cestra_dac", "cestra")
BAND_POINTS = 40


def header(fast):
    continuous = MODELS / "continuous"
    lines = [f"residue path against the fitted line at tt, fast={fast}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {continuous}/parameters_fet_tt.spice",
             f".include {continuous}/parameters_res_nom.spice",
             f".include {continuous}/parameters_cap_nom.spice"]
    lines += [f".include {continuous}/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {MODELS}/corners/tt.spice", f".include {MODELS}/corners/tt/specialized_cells.spice",
              f".include {MODELS}/rescap/res_typical__cap_typical.spice",
              f".include {MODELS}/rescap/res_typical__cap_typical__lin.spice",
              ".temp 27", ".param vdd=1.8", f".param fast={fast}", f".include {KIT_CELLS}"]
    lines += [f".include {ROOT / 'spice' / block}.spice" for block in BLOCKS]
    return "\n".join(lines) + "\n"


def deck(mode, code):
    fast = 1 if mode == "fast" else 0
    band = lattice_fit.BAND_HZ[mode]
    tone = lattice_fit.TONE_HZ[mode]
    bits = [(code >> bit) & 1 for bit in range(3)]
    return header(fast) + f"""
vdd vdd 0 1.8
vss vss 0 0

* mode, trim and DAC levels through kit buffers
vfastraw fastraw 0 {1.8 * fast}
xbuffast fastraw vss vss vdd vdd fast sky130_fd_sc_hd__buf_2
vtrim0raw trim0raw 0 {1.8 * bits[0]}
vtrim1raw trim1raw 0 {1.8 * bits[1]}
vtrim2raw trim2raw 0 {1.8 * bits[2]}
xbuftrim0 trim0raw vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuftrim1 trim1raw vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuftrim2 trim2raw vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
vhighraw highraw 0 1.8
vlowraw lowraw 0 0
xbufhigh highraw vss vss vdd vdd high sky130_fd_sc_hd__buf_2
xbuflow lowraw vss vss vdd vdd low sky130_fd_sc_hd__buf_2

* pins through 50 ohm, and a current into the summing nodes for the transimpedance
vsrcp srcp 0 dc 0.9 ac 0.5
vsrcn srcn 0 dc 0.9 ac -0.5
rsrcp srcp vinp 50
rsrcn srcn vinn 50
iinp 0 sp dc 0 ac 0
iinn sn 0 dc 0 ac 0

xresidue vinp vinn sp sn voutp voutn voutp voutn cm cm high high low low low low high high
+ low low fast trim0 trim1 trim2 vcm ibota ibdac vdd vss cestra_residue
xbias vcm ibota ibflash ibdac vdd vss cestra_bias
xflashload ibflash ibflash vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cloadp voutp 0 1p
cloadn voutn 0 1p

.control
set num_threads=1
ac lin {BAND_POINTS} {band / BAND_POINTS:g} {band:g}
let h = (v(voutp) - v(voutn)) / (v(vinp) - v(vinn))
wrdata band.txt real(h) imag(h)
ac lin 1 {tone:g} {tone:g}
let h = (v(voutp) - v(voutn)) / (v(vinp) - v(vinn))
wrdata tone.txt real(h) imag(h)
alter @vsrcp[acmag]=0
alter @vsrcn[acmag]=0
alter @iinp[acmag]=1
alter @iinn[acmag]=1
ac lin {BAND_POINTS} {band / BAND_POINTS:g} {band:g}
let z = v(voutp) - v(voutn)
wrdata bandz.txt real(z) imag(z)
ac lin 1 {tone:g} {tone:g}
let z = v(voutp) - v(voutn)
wrdata tonez.txt real(z) imag(z)
.endc
.end
"""


def run(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("band.txt", "tone.txt", "bandz.txt", "tonez.txt"):
        (folder / name).unlink(missing_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode or re.search(r"^Error|could not find|singular matrix", (folder / "run.log").read_text(),
                                    re.M | re.I):
        sys.exit(f"ngspice failed, see {folder / 'run.log'}")


def read(path):
    rows = np.atleast_2d(np.loadtxt(path))
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 3]


def main():
    r, c_fast, c_slow = lattice_fit.read_fitted(ROOT / "spice" / "cestra_lattice.spice")
    sections = lattice_fit.lay_out(r, c_fast, c_slow).sections
    code = lattice_fit.TYPICAL_CODE
    print(f"tt, code {code}: transistors against the fit, pins to differential output")
    print("mode  f (MHz)  |H| sim  |H| fit  magnitude (%)  phase (deg)")
    for mode in lattice_fit.MODES:
        folder = ROOT / "build" / "lattice_check" / mode
        run(deck(mode, code), folder)
        rows = []
        for name in ("tone", "band"):
            f, h = read(folder / f"{name}.txt")
            _, z = read(folder / f"{name}z.txt")
            # the line's short-circuit current into the summing nodes' own transimpedance
            predicted = lattice_fit.response(sections, mode, code, f) * z
            ratio = h / predicted
            rows.append((f, h, predicted, 100 * (np.abs(ratio) - 1), np.degrees(np.angle(ratio))))
        f, h, predicted, magnitude, phase = rows[0]
        print(f"{mode}  {f[0] / 1e6:7.2f}  {abs(h[0]):7.4f}  {abs(predicted[0]):7.4f}  "
              f"{magnitude[0]:+13.2f}  {phase[0]:+11.2f}")
        f, h, predicted, magnitude, phase = rows[1]
        worst_magnitude = np.argmax(np.abs(magnitude))
        worst_phase = np.argmax(np.abs(phase))
        print(f"{mode}  band {f[0] / 1e6:.2f} to {f[-1] / 1e6:.0f} MHz: worst magnitude "
              f"{magnitude[worst_magnitude]:+.2f} % at {f[worst_magnitude] / 1e6:.2f} MHz, worst phase "
              f"{phase[worst_phase]:+.2f} deg at {f[worst_phase] / 1e6:.2f} MHz")


if __name__ == "__main__":
    main()
