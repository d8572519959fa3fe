"""Runs one bench through signoff sim and records its figures as a reST table."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/cestra.toml"


def run_bench(bench, corner, at, config=CONFIG):
    """Figures printed by one run, or {'failed': reason}; at is a list of NAME=VALUE settings."""
    command = ["signoff", "sim", config, bench, "--corner", corner]
    for setting in at:
        command += ["--at", setting]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    line = next((text for text in result.stdout.splitlines() if text.startswith(f"{bench} {corner}")), "")
    figures = {}
    for field in line.split(":", 1)[-1].split(","):
        name, _, value = field.strip().partition("=")
        if value:
            figures[name] = value
    if result.returncode != 0 or not figures:
        last = (result.stdout + result.stderr).strip().splitlines()
        return {"failed": line or (last[-1] if last else "no output")}
    return figures


def write_table(path, title, text, header, rows):
    lines = [title, "=" * len(title), "", text, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    (ROOT / path).write_text("\n".join(lines) + "\n")
