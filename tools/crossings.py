"""Runs each block's shortest bench at the crossed corners and records the rows in doc/crossings.rst."""

import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tools/crossings.toml"
# each block's shortest bench; the delay line's is the trim search, run by make trim-grid
BENCHES = {"bias": [], "comparator": ["fast=1"], "dac_headroom": [], "loop": ["fast=1"],
           "powerup": ["fast=0,1"]}
JOBS = "4"


def crossing_corners():
    return [corner["name"] for corner in tomllib.loads((ROOT / CONFIG).read_text())["corner"]]


def run(bench, corners):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", JOBS]
    for setting in BENCHES[bench]:
        command += ["--at", setting]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith(("row ", f"{bench} "))]
    if result.returncode != 0 or not any(line.startswith("row ") for line in lines):
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        lines.append(f"{bench}: signoff sim failed (exit {result.returncode}): " + " / ".join(tail))
    return lines


def main():
    corners = crossing_corners()
    sections = []
    failed = False
    for bench in BENCHES:
        lines = run(bench, corners)
        print("\n".join(lines), flush=True)
        rows = [line for line in lines if line.startswith("row ")]
        failed |= any(" missed" in line or "not measured" in line for line in rows) or not rows
        sections += [bench, "-" * len(bench), "", "::", ""] + [f"    {line}" for line in lines] + [""]

    text = [
        "Crossed corners",
        "===============",
        "",
        "Written by ``make crossings`` (tools/crossings.py), which runs each block's shortest bench at",
        "the crossed corners of tools/crossings.toml with ``signoff sim``, outside CI, with the amplifier",
        "extracted from its layout and every other block as its schematic. The corners are",
        f"{', '.join(corners)}. The comparator and loop benches run in fast mode",
        "only, at each input common mode that their rows hold. Every row that a bench holds is printed",
        "as signoff printed it, met or not, after the bench's figures at every corner. The delay",
        "line's trim search at the same corners is recorded in doc/trim_grid.rst.",
        "",
    ] + sections
    (ROOT / "doc/crossings.rst").write_text("\n".join(text))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
