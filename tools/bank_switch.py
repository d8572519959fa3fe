#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cestra import stamp  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "bank_switch.sp"
NETLIST = ROOT / "spice" / "cestra_lattice.spice"
REPORT = ROOT / "doc" / "bank_switch.rst"
PDK = Path(os.environ["PDK_ROOT"]) / "sky130A"
MODELS = PDK / "libs.tech" / "combined"
CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

CORNERS = {
    "ss_cold": dict(process="ss", vdd=1.71, temp=-40, rescap="high"),
    "tt": dict(process="tt", vdd=1.8, temp=27, rescap="nom"),
}
NFET = ("2", "0.15")
PFET = ("6", "0.35")
BAND_HZ = {"t": 20e6, "s": 10e6}
LIMIT = 0.05


def header(corner):
    c = CORNERS[corner]
    rescap = "typical" if c["rescap"] == "nom" else c["rescap"]
    lines = [f"* run at {c['process']}, {c['vdd']} V, {c['temp']} C, res {rescap}, cap {rescap}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    continuous = MODELS / "continuous"
    lines += [f".include {continuous}/parameters_fet_{c['process']}.spice",
              f".include {continuous}/parameters_res_{c['rescap']}.spice",
              f".include {continuous}/parameters_cap_{c['rescap']}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [f".include {MODELS}/corners/{c['process']}.spice",
              f".include {MODELS}/corners/{c['process']}/specialized_cells.spice",
              f".include {MODELS}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {MODELS}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
              f".temp {c['temp']}", f".param vdd={c['vdd']}", f".include {CELLS}"]
    return "\n".join(lines) + "\n"


def simulate(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("ron.txt", "mim.txt"):
        (folder / name).unlink(missing_ok=True)
    bench = BENCH.read_text().split("\n", 1)[1]
    (folder / "run.sp").write_text(header(corner) + bench)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    if done.returncode or re.search(r"^Error|could not find", text, re.M | re.I):
        sys.exit(f"ngspice failed, see {folder / 'run.log'}")

    ron = [tuple(map(float, row.split()[:2])) for row in (folder / "ron.txt").read_text().splitlines() if row.strip()]
    mim = [float(x) for x in (folder / "mim.txt").read_text().split()]
    if len(ron) < 50 or len(mim) < 4:
        sys.exit("incomplete results from the bench")
    small, large = abs(mim[1]), abs(mim[3])
    density = ((math.sqrt(large) - math.sqrt(small)) / 10) ** 2
    edge = math.sqrt(small / density) - 10
    return ron, density, edge


def parse_netlist():
    switches, plates = {}, {}
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        size = dict(w.split("=") for w in words if "=" in w)
        if "cap_mim_m3_1" in line:
            for node in words[1:3]:
                plates.setdefault(node, []).append((float(size["w"]), float(size["l"])))
        elif "fet_01v8_lvt" in line:
            drain, gate, _, body = words[1:5]
            if drain != body:
                sys.exit(f"{words[0]}: body is not on the capacitor side")
            expected = NFET if "nfet" in line else PFET
            if (size["w"], size["l"]) != expected:
                sys.exit(f"{words[0]}: unit size differs from the bench")
            entry = switches.setdefault(drain, {})
            entry["nfet" if "nfet" in line else "pfet"] = int(size.get("m", 1))
            if "nfet" in line:
                entry["gate"] = gate
    rows = []
    for plate, entry in switches.items():
        if entry.get("nfet") != entry.get("pfet"):
            sys.exit(f"{plate}: nfet and pfet unit counts differ")
        rows.append((plate, entry["gate"], entry["nfet"], plates.get(plate, [])))
    if not rows:
        sys.exit("no bank switches found in the netlist")
    return rows


def main():
    parser = argparse.ArgumentParser(description="Bank switch on resistance against wRonC.")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="ss_cold")
    args = parser.parse_args()

    folder = ROOT / "build" / "bank_switch" / args.corner
    ron, density, edge = simulate(args.corner, folder)
    worst_volts, worst_ron = max(ron, key=lambda row: row[1])

    results = []
    for plate, gate, units, caps in sorted(parse_netlist()):
        c = sum(density * (w + edge) * (l + edge) for w, l in caps)
        band = BAND_HZ[gate[0]]
        wrc = 2 * math.pi * band * worst_ron / units * c
        results.append((plate, gate, c, units, band, worst_ron / units, wrc))
    failures = [row for row in results if row[-1] > LIMIT]

    c = CORNERS[args.corner]
    title = f"Bank switches at {args.corner}"
    lines = [f".. generated by python3 tools/bank_switch.py on commit {stamp.commit()}, do not edit", "",
             title, "=" * len(title), "",
             f"Unit switch (nfet_01v8_lvt 2/0.15 and pfet_01v8_lvt 6/0.35) swept over 0.60 to 1.20 V "
             f"at {c['process']}, {c['vdd']} V and {c['temp']} C. The worst unit on resistance is "
             f"{worst_ron:.0f} ohm at {worst_volts:.2f} V. "
             f"Capacitance is taken at the corner ({density * 1e15:.3f} fF/um2). "
             f"The limit on wRonC at the band edge is {LIMIT}.", "",
             f"{len(failures)} of {len(results)} switched capacitors fail.", "",
             ]
    columns = ("Plate", "Enable", "C (pF)", "Units", "Band (MHz)", "Ron (ohm)", "wRonC", "Result")
    rows = [(plate, gate, f"{cap * 1e12:.3f}", str(units), f"{band / 1e6:.0f}", f"{r:.0f}",
             f"{wrc:.4f}", "fail" if wrc > LIMIT else "pass")
            for plate, gate, cap, units, band, r, wrc in results]
    widths = [max(len(col), *(len(row[i]) for row in rows)) for i, col in enumerate(columns)]
    rule = "  ".join("=" * w for w in widths)
    lines += [rule, "  ".join(col.ljust(w) for col, w in zip(columns, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(w) for cell, w in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    text = "\n".join(lines) + "\n"

    if args.corner == "ss_cold":
        REPORT.write_text(text)
    print(text)
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
