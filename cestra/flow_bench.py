"""Flow bench: the stock OpenROAD flow on cestra_ctrl, with its routed slack and violations."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
PLATFORM = "sky130hd"
DESIGN = "cestra_ctrl"
TIMEOUT_SECONDS = 3600


class BenchError(Exception):
    pass


def worst_slack(metrics, check):
    """Worst final slack of one check (setup or hold) over the corners the flow reports."""
    name = f"finish__timing__{check}__ws"
    values = [value for key, value in metrics.items() if key == name or key.startswith(name + "__corner:")]
    if not values:
        raise BenchError(f"the final report has no {name}")
    try:
        return min(float(value) for value in values)
    except (TypeError, ValueError):
        raise BenchError(f"the final report's {name} is not a number") from None


ROUTING_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
ELECTRICAL_COUNTS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                     "finish__timing__drv__max_fanout")
CORNERS = ("slow", "fast")


def count(metrics, name):
    value = metrics.get(name)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise BenchError(f"the flow's report has no count {name}")
    return value


def violations(routing, final):
    """Routing DRC violations and antenna nets after detailed routing, plus the final max-slew,
    max-capacitance and max-fanout violations."""
    return (sum(count(routing, name) for name in ROUTING_COUNTS)
            + sum(count(final, name) for name in ELECTRICAL_COUNTS))


def corners_read(log_text, libraries):
    """Each corner's Liberty must have been read by the final report, or its slack is not there."""
    read = {}
    for line in log_text.splitlines():
        words = line.split()
        if len(words) == 4 and words[:2] == ["read_liberty", "-corner"]:
            read.setdefault(words[2], []).append(words[3])
    for corner in CORNERS:
        if corner not in read:
            raise BenchError(f"the final report read no Liberty for the {corner} corner")
        if sorted(read[corner]) != sorted(libraries[corner]):
            raise BenchError(f"the final report read {read[corner]} for the {corner} corner, "
                             f"not {libraries[corner]}")


def configured_libraries():
    """The Liberty files of each corner, as the flow's configuration names them."""
    libraries = {}
    for line in CONFIG.read_text().splitlines():
        words = line.split(None, 3)
        if len(words) == 4 and words[0] == "export" and words[2] == "=":
            for corner in CORNERS:
                if words[1] == f"{corner.upper()}_LIB_FILES":
                    libraries[corner] = [path.replace("$(PDK_ROOT)", os.environ["PDK_ROOT"])
                                         for path in words[3].split()]
    for corner in CORNERS:
        if not libraries.get(corner):
            raise BenchError(f"{CONFIG} names no Liberty for the {corner} corner")
    return libraries


def read_metrics(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None


def run_flow(work):
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", f"{environment['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=1"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                timeout=TIMEOUT_SECONDS)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-30:]
        raise BenchError("the flow failed:\n" + "\n".join(tail))


def main():
    try:
        for name in ("SIGNOFF_DIR", "FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set")
        for tool in ("make", "yosys", "openroad"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")

        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
        work.mkdir(parents=True, exist_ok=True)
        run_flow(work)

        logs = work / "logs" / PLATFORM / DESIGN / "base"
        results = work / "results" / PLATFORM / DESIGN / "base"
        final = read_metrics(logs / "6_report.json")
        routing = read_metrics(logs / "5_2_route.json")
        # the slack must be the derated one
        if "set_timing_derate" not in (results / "6_final.sdc").read_text():
            raise BenchError("the final constraints lost the derate")
        corners_read((logs / "6_report.log").read_text(), configured_libraries())
        setup, hold, total = worst_slack(final, "setup"), worst_slack(final, "hold"), violations(routing, final)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
