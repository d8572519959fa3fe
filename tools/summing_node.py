#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "cestra" / "summing_node.csv"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = PDK / "libs.tech" / "combined"
KIT_CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
BLOCKS = ("cestra_ota", "cestra_bias", "cestra_dac", "cestra")
COMMAND = "python3 tools/summing_node.py"

CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, rescap="nom"),
    "ss_cold": dict(process="ss", vdd=1.71, temp=-40, rescap="high"),
    "ss_hot": dict(process="ss", vdd=1.71, temp=105, rescap="high"),
    "ff_cold": dict(process="ff", vdd=1.89, temp=-40, rescap="low"),
}
MODES = {"fast": 1, "slow": 0}
SWEEP = "ac dec 50 1e3 25e6"

BENCH = """
vdd vdd 0 {vdd}
vss vss 0 0

* mode and dac levels from kit buffers
vhighraw highraw 0 {vdd}
vlowraw lowraw 0 0
vfastraw fastraw 0 {fast*vdd}
vslowraw slowraw 0 {(1-fast)*vdd}
xbufhigh highraw vss vss vdd vdd high sky130_fd_sc_hd__buf_2
xbuflow lowraw vss vss vdd vdd low sky130_fd_sc_hd__buf_2
xbuffast fastraw vss vss vdd vdd fast sky130_fd_sc_hd__buf_2
xbufslow slowraw vss vss vdd vdd fastb sky130_fd_sc_hd__buf_2

* residue amplifier with the dac held, two cells each way
xdac sp sn high high low low low low high high ibdac vdd vss cestra_dac
xbias vcm ibota ibflash ibdac vdd vss cestra_bias
xflashload ibflash ibflash vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xota sn sp voutp voutn vcm ibota fast fastb vdd vss cestra_ota
xfeedback voutp voutn sp sn fast fastb vdd vss cestra_feedback
cloadp voutp 0 1p
cloadn voutn 0 1p
cwsp sp 0 40f
cwsn sn 0 40f

* The 4 kohm DC path of the lattice goes through 1 MH, so it sets the operating point
* and is open at 1 kHz and above.
rdcp sp dcp 4k
rdcn sn dcn 4k
ldcp dcp cm 1e6
ldcn dcn cm 1e6
vcm cm 0 0.9

* one ampere in at sp and out at sn
ip 0 sp dc 0 ac 1
in sn 0 dc 0 ac 1

.control
set num_threads=1
{sweep}
let z = v(sp) - v(sn)
let zt = v(voutp) - v(voutn)
wrdata impedance.txt real(z) imag(z) real(zt) imag(zt)
.endc
.end
"""


def header(corner, fast, title=None):
    c = CORNERS[corner]
    rescap = "typical" if c["rescap"] == "nom" else c["rescap"]
    continuous = MODELS / "continuous"
    lines = [title or f"summing node impedance at {corner}, fast={fast}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {continuous}/parameters_fet_{c['process']}.spice",
             f".include {continuous}/parameters_res_{c['rescap']}.spice",
             f".include {continuous}/parameters_cap_{c['rescap']}.spice"]
    lines += [f".include {continuous}/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {MODELS}/corners/{c['process']}.spice",
              f".include {MODELS}/corners/{c['process']}/specialized_cells.spice",
              f".include {MODELS}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {MODELS}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
              f".temp {c['temp']}", f".param vdd={c['vdd']}", f".param fast={fast}",
              f".include {KIT_CELLS}"]
    lines += [f".include {ROOT / 'spice' / block}.spice" for block in BLOCKS]
    return "\n".join(lines) + "\n"


def run(deck, folder):
    """Run one ngspice deck in folder and return the path of its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    if done.returncode or re.search(r"^Error|could not find|singular matrix", text, re.M | re.I):
        raise RuntimeError(f"ngspice failed, see {folder / 'run.log'}")
    return folder / "run.log"


def simulate(corner, mode, build):
    folder = build / f"{corner}_{mode}"
    (folder / "impedance.txt").unlink(missing_ok=True)
    deck = header(corner, MODES[mode]) + BENCH.replace("{sweep}", SWEEP)
    run(deck, folder)
    rows = np.loadtxt(folder / "impedance.txt")
    if rows.ndim != 2 or len(rows) < 100 or not np.all(np.isfinite(rows)):
        raise RuntimeError(f"incomplete sweep in {folder}")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 3], rows[:, 5] + 1j * rows[:, 7]


def main():
    parser = argparse.ArgumentParser(description="Closed-loop differential impedance of the summing nodes.")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    build = ROOT / "build" / "summing_node"
    keys = [(corner, mode) for corner in CORNERS for mode in MODES]
    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda key: simulate(*key, build), keys))
    except RuntimeError as error:
        sys.exit(str(error))

    f = results[0][0]
    if any(len(r[0]) != len(f) or not np.allclose(r[0], f) for r in results):
        sys.exit("sweeps do not share one frequency grid")
    columns = ["frequency_hz"]
    table = [f]
    for (corner, mode), (_, z, zt) in zip(keys, results):
        columns += [f"{corner}_{mode}_{name}" for name in ("z_re", "z_im", "zt_re", "zt_im")]
        table += [z.real, z.imag, zt.real, zt.imag]
    with open(DATA, "w") as out:
        out.write(f"# generated by {COMMAND}, ohm, z from sp to sn, zt from sp and sn to voutp and voutn\n")
        out.write(",".join(columns) + "\n")
        for row in np.array(table).T:
            out.write(",".join(f"{x:.6e}" for x in row) + "\n")

    for (corner, mode), (_, z, _) in zip(keys, results):
        tone = 19.53e6 if mode == "fast" else 9.77e6
        value = np.interp(tone, f, z.real) + 1j * np.interp(tone, f, z.imag)
        print(f"{corner:8s} {mode}: {abs(value):6.1f} ohm, {np.degrees(np.angle(value)):5.1f} deg "
              f"at {tone / 1e6:.2f} MHz")


if __name__ == "__main__":
    main()
