"""Writes doc/datasheet.rst from a sign-off run's figures and the configurations' rows."""

import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from cestra import measure, stamp  # noqa: E402
from cestra.leakage_bench import MEASURED_CYCLES, TONE_BINS, Mode  # noqa: E402
CONFIGS = ("signoff/cestra.toml", "signoff/ota.toml")
CORNER_ORDER = ("tt", "ss_cold", "ss_hot", "ff_cold")

# benches whose circuit holds the drawn amplifier, simulated from its extraction
EXTRACTED = {"leakage", "loop", "hd3", "powerup", "powerup_stage", "residue_offset", "cm_recovery", "dac_noise"}
SOURCES = {"model": "model", "logic": "RTL in Icarus", "flow": "routed logic, OpenROAD"}

# the leakage bench's own tone
LEAKAGE_TONE = (f"the {measure.PIN_LEVEL_DBFS:g} dBFS tone at {TONE_BINS}/{MEASURED_CYCLES} of the clock "
                f"({Mode(1).tone / 1e6:.2f} MHz fast, {Mode(0).tone / 1e6:.2f} MHz slow)")

# the typical fast-mode figure moves with the kit cells' parasitics and with one decision
TYPICAL_FAST_ROWS = {"leakage_fast", "leakage_fast_tt", "leakage_fast_stretch"}
TYPICAL_FAST_NOTE = "holds for the kit cells' plain netlists only, within the step of one decision near a threshold"

PORTS = [
    ("vinp, vinn", "input", "Analog input, 1 Vppd full scale, common mode 0.90 V ± 50 mV from the driver"),
    ("voutp, voutn", "output", "Amplified residue, 1 Vppd full scale for stage 2, common mode vdd/2"),
    ("clk", "input", "Clock, 100 MHz in fast mode and 50 MHz in slow mode, rail to rail"),
    ("fast", "input", "Mode, high for fast mode (20 MHz band), low for slow mode (10 MHz band)"),
    ("trim[2:0]", "input", "Delay-line capacitor trim code, one code per process corner"),
    ("d[3:0]", "output", "Retimed thermometer code of the flash, for the digital recombination"),
    ("vdd, vss", "supply", "1.71 to 1.89 V"),
]

CONDITIONS = [
    ("Supply", "1.71 to 1.89 V"),
    ("Temperature", "-40 to 105 °C"),
    ("Input common mode", "0.85 to 0.95 V (0.90 V nominal)"),
    ("Input full scale", "1 V peak-to-peak differential, through 50 Ω a side"),
    ("Interstage gain", "2, into stage 2 at 1 Vppd full scale with 1 pF a side"),
    ("Clock and band", "100 MHz and 20 MHz (fast mode), 50 MHz and 10 MHz (slow mode)"),
]


class DatasheetError(Exception):
    pass


def read_rows():
    """Every [[spec]] and [[goal]] of the configurations, included files first, with their corners."""
    rows, goals, corners = [], [], []

    def load(path, config):
        data = tomllib.loads(path.read_text())
        if "include" in data:
            load(ROOT / data["include"], config)
        rows.extend(dict(spec, config=config) for spec in data.get("spec", []))
        goals.extend(data.get("goal", []))
        for corner in data.get("corner", []):
            if corner["name"] not in [item["name"] for item in corners]:
                corners.append(corner)

    for config in CONFIGS:
        load(ROOT / config, Path(config).stem)
    return rows, goals, corners


def read_values(path):
    """Figures of a run's values.csv, keyed by row name: a list of (where, value, unit)."""
    if not path.is_file():
        raise DatasheetError(f"no figures in {path}")
    values = defaultdict(list)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where, value and unit columns")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"unreadable figure {record['value']!r} of {record['row']} in {path}") from None
            values[record["row"]].append((record["where"], value, record["unit"]))
    return values


def read_pending():
    rows = []
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}{unit}")
    text = ", ".join(parts) or "no limit"
    return text + (" (stretch)" if row.get("stretch") else "")


def source(row):
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if row["config"] == "ota" or bench in EXTRACTED:
        return "transistors, amplifier extracted"
    return "transistors, schematic"


def split_where(where):
    """The corner and the rest of a values.csv place, such as 'ss_cold cm=0.85 fast=0'."""
    head, _, statistic = where.partition(",")
    words = head.split()
    corner = words[0] if words else ""
    labels = []
    for word in words[1:]:
        name, _, value = word.partition("=")
        if name == "fast":
            labels.insert(0, "fast" if float(value) else "slow")
        elif name == "cm":
            labels.append(f"{value} V")
        else:
            labels.append(word)
    if statistic.strip():
        labels.append(statistic.strip())
    return corner, " ".join(labels)


def figure_text(value):
    return f"{value:.4g}"


def corner_cells(figures, corners):
    """Each corner's figures, one label (mode, common mode, statistic) with all its values."""
    cells = {}
    for corner in corners:
        labels = {}
        for where, value, _ in figures:
            place, label = split_where(where)
            if place == corner:
                labels.setdefault(label, []).append(figure_text(value))
        cells[corner] = "; ".join(f"{label}: {' and '.join(found)}" if label else " and ".join(found)
                                  for label, found in labels.items())
    return cells


def table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out.append("")
    for line in [header] + lines:
        out.append(f"   * - {line[0] or ' '}")
        out += [f"     - {cell or ' '}" for cell in line[1:]]
    return out + [""]


def residue_plot(run, output):
    """Residue and pin waveforms of the run's leakage transient at tt in fast mode."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = run / "cestra/spec/leakage/tt_fast_1/stage.txt"
    table_ = measure.read_table(path)
    time = table_["time"]
    # two tone periods
    keep = time < time[0] + 2 / Mode(1).tone
    pins = table_["v(vinp)"] - table_["v(vinn)"]
    residue = table_["v(voutp)"] - table_["v(voutn)"]
    figure, axes = plt.subplots(figsize=(6, 2.6), dpi=100)
    axes.plot(1e9 * (time[keep] - time[0]), pins[keep], label="pins (vinp - vinn)")
    axes.plot(1e9 * (time[keep] - time[0]), residue[keep], label="residue (voutp - voutn)")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def loop_plot(run, output):
    """Loop gains that the loop bench wrote at tt in fast mode."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = run / "cestra/spec/loop/tt_fast_1/loopgain.txt"
    if not path.is_file():
        raise DatasheetError(f"no loop gains in {path}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 5:
        raise DatasheetError(f"{path} does not hold frequency and four gains")
    frequency = data[:, 0]
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    magnitude.semilogx(frequency, data[:, 1], label="differential")
    magnitude.semilogx(frequency, data[:, 3], label="common mode")
    phase.semilogx(frequency, data[:, 2])
    phase.semilogx(frequency, data[:, 4])
    magnitude.axhline(0, color="grey", linewidth=0.6)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=8)
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def render(values, ota_values, run_name, rows, goals, corners, pending, plots, commit):
    lines = [
        f".. generated by python3 tools/datasheet.py (make datasheet) on commit {commit}, do not edit",
        "",
        "Cestra stage 1 datasheet",
        "========================",
        "",
        "Cestra is the first stage of a continuous-time pipeline ADC in SKY130. A four-section RC",
        "lattice all-pass delay line carries the resistive input to the summing nodes of a",
        "transimpedance residue amplifier, while a 5-level flash and a current-steering NRZ DAC",
        "subtract its coarse estimate one and a half clock periods later. The amplifier delivers the",
        "residue to stage 2 with a gain of 2.",
        "",
        f"This page is written by tools/datasheet.py from the figures of {run_name}. Edit the script,",
        "not the page. A figure's source says whether it comes from transistors with every block as a",
        "schematic, from transistors with the residue amplifier extracted from its drawn layout and",
        "the other blocks as schematics, from the error model, or from the logic. In every bench the",
        "kit's standard cells (the flash's clock buffer, the retiming flip-flops, the DAC drivers and",
        "the dither register) ran from the kit's SPICE netlists, which carry no junction areas and no",
        "layout parasitics.",
        "",
        "Ports",
        "-----",
        "",
    ]
    lines += table(("Port", "Direction", "Description"), PORTS, (15, 10, 75))
    lines += ["Operating conditions", "--------------------", ""]
    lines += table(("Condition", "Range"), CONDITIONS, (30, 70))
    lines += ["Corners", "-------", ""]
    lines += table(("Corner", "Process", "Supply", "Temperature", "Resistors and capacitors"),
                   [(corner["name"], corner["process"], f"{corner['vdd']} V", f"{corner['temp']} °C",
                     corner.get("res", "typical")) for corner in corners], (16, 12, 12, 16, 44))

    corner_names = [corner["name"] for corner in corners]
    lines += ["Specification", "-------------", "",
              "Each cell lists the figures at that corner, by mode and input common mode where the row",
              "has them. An empty cell was not run there. Rows of the project's own are marked (own).",
              f"Every leakage row takes {LEAKAGE_TONE}.", ""]
    header = ("Row", "Limit") + tuple(corner_names) + ("Source",)
    body = []
    for row in rows:
        figures = (ota_values if row["config"] == "ota" else values).get(row["name"], [])
        own = "" if row["name"] in LOCKED else " (own)"
        cells = corner_cells(figures, corner_names)
        if row["name"] in TYPICAL_FAST_ROWS and cells.get("tt"):
            cells["tt"] += f" ({TYPICAL_FAST_NOTE})"
        label = f"{row.get('about', row['name'])} [{row['name']}]{own}"
        if not figures:
            label += ", not measured"
        body.append((label, limit_text(row)) + tuple(cells[name] for name in corner_names) + (source(row),))
    lines += table(header, body, (34, 10) + (12,) * len(corner_names) + (10,))

    if goals:
        lines += ["Goals", "-----", ""]
        lines += table(("Goal", "Formula", "Bounds"),
                       [(goal["figure"], goal["value"].replace("*", "\\*"),
                         f"{goal.get('min', '')} to {goal.get('max', '')}") for goal in goals], (25, 50, 25))

    lines += ["Pending", "-------", "",
              "Items not built or not met, as signoff/pending lists them when the page is written.", ""]
    lines += table(("Item", "Reason"), pending, (30, 70))

    lines += ["Plots", "-----", ""]
    for image, caption in plots:
        lines += [f".. figure:: {image}", "", f"   {caption}", ""]
    return "\n".join(lines).rstrip() + "\n"


LOCKED = set()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, required=True, help="the run's build/signoff folder")
    parser.add_argument("--name", required=True, help="the run, as the page names it")
    parser.add_argument("--output", type=Path, default=ROOT / "doc/datasheet.rst")
    args = parser.parse_args(argv)
    if not args.name.strip():
        print("datasheet: name the run (--name)", file=sys.stderr)
        return 1
    try:
        # taken before the plots are rewritten, which would mark the tree as changed
        commit = stamp.commit()
        rows, goals, corners = read_rows()
        locked = tomllib.loads((ROOT / "signoff/cestra.limits.toml").read_text())
        LOCKED.update(spec["name"] for spec in locked.get("spec", []))
        locked_ota = tomllib.loads((ROOT / "signoff/ota.limits.toml").read_text())
        LOCKED.update(spec["name"] for spec in locked_ota.get("spec", []))
        values = read_values(args.run / "cestra/spec/values.csv")
        ota_values = read_values(args.run / "ota/spec/values.csv")
        order = {name: index for index, name in enumerate(CORNER_ORDER)}
        corners.sort(key=lambda corner: order.get(corner["name"], len(order)))

        plots = []
        residue_plot(args.run, args.output.parent / "datasheet_residue.png")
        plots.append(("datasheet_residue.png", f"Pins and residue at tt in fast mode over two tone periods, leakage run of {args.name}, amplifier extracted."))
        loop_plot(args.run, args.output.parent / "datasheet_loops.png")
        plots.append(("datasheet_loops.png", f"Differential and common-mode loop gains by Tian probes at tt in fast mode, trim code 0, loop run of {args.name}, amplifier extracted."))
        for image, caption in (("model_sndr_level.png", "SNDR against input level, from the error model (make model-sweeps)."),
                               ("model_leakage_tone.png", "Leakage against tone frequency, from the error model (make model-sweeps)."),
                               ("ota_layout.png", "Layout of the residue amplifier (make layout-picture).")):
            if (args.output.parent / image).is_file():
                plots.append((image, caption))
        text = render(values, ota_values, args.name, rows, goals, corners, read_pending(), plots, commit)
    except (OSError, DatasheetError, KeyError, RuntimeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    print(f"datasheet: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
