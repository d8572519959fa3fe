"""Leakage at typical, fast mode, with the driver's common mode at the ends of its range."""

import sys

from sweep import run_bench, write_table

LEVELS = (0.85, 0.95)
NAMES = ("leakage_pct", "trim_code", "power_mw", "pin_error_db")
LIMIT = 30


def main():
    rows = []
    for level in LEVELS:
        figures = run_bench("leakage", "tt", ["fast=1", f"cm={level}"])
        if "failed" in figures:
            verdict = "failed: " + figures["failed"]
        else:
            verdict = "met" if float(figures["leakage_pct"]) <= LIMIT else "missed"
        rows.append([level] + [figures.get(name, "") for name in NAMES] + [verdict])
        print(rows[-1])

    write_table(
        "doc/input_cm.rst", "Leakage against the input common mode",
        "Written by ``make input-cm`` (tools/input_cm.py), which runs the leakage bench with the\n"
        "amplifier extracted from its layout and the other blocks as schematics, at the typical\n"
        "corner in fast mode, with the driver's common mode at each end of its range. The limit is\n"
        f"the specification's {LIMIT}% of stage-2 full scale.",
        ["Common mode (V)", *NAMES, "Result"], rows)
    return 0 if all(row[-1] == "met" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
