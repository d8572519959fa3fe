"""Whole-stage power-up at ss_cold with the input driver rising after the supply."""

import sys

from sweep import run_bench, write_table

NAMES = ("powerup_cm_v", "reference", "summingp", "summingn", "powerup_ok")


def main():
    rows = []
    for fast in (1, 0):
        figures = run_bench("powerup_stage", "ss_cold", f"fast={fast}")
        if "failed" in figures:
            verdict = "failed: " + figures["failed"]
        else:
            verdict = "recovered" if float(figures["powerup_ok"]) == 1 else "stuck"
        rows.append(["fast" if fast else "slow"] + [figures.get(name, "") for name in NAMES] + [verdict])
        print(rows[-1])

    write_table(
        "doc/powerup.rst", "Whole-stage power-up",
        "Written by ``make powerup`` (tools/powerup.py), which runs benches/powerup_stage.sp on the\n"
        "schematic at ss, 1.71 V and -40 C. The supply ramps in 1 us with the clock running while\n"
        "the input driver stays at 0 V, and the driver rises to 0.9 V from 2 to 2.5 us. The figures\n"
        "are averages over the last 0.5 us of a 4 us run. The stage has recovered when the output\n"
        "common mode is within 50 mV of vcm and both summing nodes sit within 0.85 to 0.95 V.",
        ["Mode", *NAMES, "Result"], rows)
    return 0 if all(row[-1] == "recovered" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
