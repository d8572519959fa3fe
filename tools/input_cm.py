"""Leakage at typical, fast mode, with the driver's common mode at the ends of its range."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = (0.85, 0.95)
NAMES = ("leakage_pct", "trim_code", "power_mw", "pin_error_db")


def run(level):
    environment = dict(os.environ, CESTRA_COMMON_MODE=str(level))
    result = subprocess.run(
        ["signoff", "sim", "signoff/cestra.toml", "leakage", "--corner", "tt", "--at", "fast=1"],
        cwd=ROOT, env=environment, capture_output=True, text=True)
    line = next((text for text in result.stdout.splitlines() if text.startswith("leakage tt")), "")
    figures = {}
    for field in line.split(":", 1)[-1].split(","):
        name, _, value = field.strip().partition("=")
        figures[name] = value
    if result.returncode != 0 or "leakage_pct" not in figures:
        figures = {"failed": (line or result.stdout.strip().splitlines()[-1:] or ["no output"])[0]}
    return figures


def main():
    rows = []
    for level in LEVELS:
        figures = run(level)
        cells = [figures.get(name, "") for name in NAMES]
        verdict = "failed: " + figures["failed"] if "failed" in figures else (
            "met" if float(figures["leakage_pct"]) <= 30 else "missed")
        rows.append((level, cells, verdict))
        print(level, cells, verdict)

    lines = [
        "Leakage against the input common mode",
        "=====================================",
        "",
        "Written by ``make input-cm`` (tools/input_cm.py), which runs the leakage bench on the",
        "schematic at the typical corner in fast mode, with the driver's common mode at each end of",
        "its range. The limit is the specification's 30% of stage-2 full scale.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Common mode (V)",
    ]
    lines += [f"     - {name}" for name in NAMES] + ["     - Result"]
    for level, cells, verdict in rows:
        lines.append(f"   * - {level}")
        lines += [f"     - {cell}" for cell in cells]
        lines.append(f"     - {verdict}")
    (ROOT / "doc/input_cm.rst").write_text("\n".join(lines) + "\n")
    return 0 if all(verdict == "met" for *_, verdict in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
