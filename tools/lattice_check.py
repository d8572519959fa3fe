#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np
from scipy import interpolate

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cestra import lattice_fit  # noqa: E402
from summing_node import BENCH, header, run  # noqa: E402

BAND_POINTS = 40


def enables(code, fast):
    slow = 1 - fast
    levels = {"s": slow, "sb": fast}
    for bit in range(3):
        on = (code >> bit) & 1
        levels[f"t{bit}"], levels[f"t{bit}b"] = on, 1 - on
        levels[f"s{bit}"], levels[f"s{bit}b"] = on * slow, 1 - on * slow
    return levels


def deck(mode, code):
    fast = 1 if mode == "fast" else 0
    band = lattice_fit.BAND_HZ[mode]
    tone = lattice_fit.TONE_HZ[mode]
    lines = [f".include {ROOT / 'spice' / 'cestra_lattice.spice'}", "",
             "* pins through 50 ohm from a differential source",
             "vsrcp srcp 0 dc 0.9 ac 0.5", "vsrcn srcn 0 dc 0.9 ac -0.5",
             "rsrcp srcp vinp 50", "rsrcn srcn vinn 50", "cwvinp vinp 0 40f", "cwvinn vinn 0 40f", "",
             "* bank enables from kit buffers"]
    for name, level in enables(code, fast).items():
        lines.append(f"v{name}raw {name}raw 0 {{{level}*vdd}}")
        lines.append(f"xbuf{name} {name}raw vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2")
    ports = "t0 t0b t1 t1b t2 t2b s sb s0 s0b s1 s1b s2 s2b"
    lines += ["", f"xlattice vinp vinn sp sn {ports} vdd vss cestra_lattice"]

    bench = BENCH.split("* The 4 kohm DC path")[0]
    control = f"""
.control
set num_threads=1
ac lin {BAND_POINTS} {band / BAND_POINTS:g} {band:g}
let h = (v(voutp) - v(voutn)) / (v(vinp) - v(vinn))
wrdata band.txt real(h) imag(h)
ac lin 1 {tone:g} {tone:g}
let h = (v(voutp) - v(voutn)) / (v(vinp) - v(vinn))
wrdata tone.txt real(h) imag(h)
.endc
.end
"""
    title = f"residue path through the lattice at tt, code {code}, fast={fast}"
    return header("tt", fast, title) + bench + "\n".join(lines) + control


def transimpedance(mode):
    table = np.genfromtxt(lattice_fit.SUMMING_NODE_DATA, delimiter=",", names=True, skip_header=1)
    zt = table[f"tt_{mode}_zt_re"] + 1j * table[f"tt_{mode}_zt_im"]
    return interpolate.CubicSpline(np.log(table["frequency_hz"]), zt)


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
        for name in ("band.txt", "tone.txt"):
            (folder / name).unlink(missing_ok=True)
        try:
            run(deck(mode, code), folder)
        except RuntimeError as error:
            sys.exit(str(error))
        spline = transimpedance(mode)
        rows = []
        for name in ("tone.txt", "band.txt"):
            f, h = read(folder / name)
            predicted = lattice_fit.response(sections, mode, code, f, load="summing") * spline(np.log(f))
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
