"""Logic bench: the self-checking testbench and the reset test of cestra_ctrl in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl/cestra_ctrl.sv"
CHECK_BENCH = ROOT / "benches/cestra_ctrl_tb.sv"
RESET_BENCH = ROOT / "benches/cestra_ctrl_reset_tb.sv"
TIMEOUT_SECONDS = 600


class BenchError(Exception):
    pass


def read_count(text, name):
    """The one non-negative count printed as 'name = N'."""
    values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    if not values[0].isdigit():
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def simulate(bench, directory):
    """Compiles and runs one testbench, and returns what it printed."""
    image = Path(directory) / f"{bench.stem}.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(DESIGN), str(bench)],
                                 capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    if compile_run.returncode != 0:
        raise BenchError(f"{bench.name} does not compile:\n{compile_run.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], cwd=directory, capture_output=True, text=True,
                         timeout=TIMEOUT_SECONDS)
    Path(directory, f"{bench.stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{bench.name} ended with status {run.returncode}:\n{run.stderr}")
    return run.stdout


def bench_counts(check_output, reset_output):
    """failures and unknowns from the two testbenches' output; a bench that checked nothing fails."""
    for output in (check_output, reset_output):
        if read_count(output, "checks") == 0:
            raise BenchError("a testbench made no checks")
    return read_count(check_output, "failures"), read_count(reset_output, "unknowns")


def main():
    try:
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise BenchError("SIGNOFF_DIR is not set")
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        check_output = simulate(CHECK_BENCH, directory)
        reset_output = simulate(RESET_BENCH, directory)
        failures, unknowns = bench_counts(check_output, reset_output)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for line in (check_output + reset_output).splitlines():
        if line.startswith(("mismatch", "unknown output")):
            print(line, file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
