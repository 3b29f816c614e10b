# ---------------------------------------------------------------------------
# run.py    Sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------------------
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
FLOW_DIR  = ROOT / "flow"
CONFIG    = FLOW_DIR / "config.mk"
SDC       = FLOW_DIR / "sequencer.sdc"
SLACK_TCL = FLOW_DIR / "slack.tcl"

CORNERS      = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
FIGURE       = re.compile(r"^(\w+) = (\S+)$")


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------
def work_home() -> Path:
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    return Path(signoff_dir) if signoff_dir else ROOT / "build" / "flow"


def make(work: Path, targets: list[str], log: Path | None = None) -> str:
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={os.environ.get('NUM_CORES', '2')}", *targets]
    environment = dict(os.environ, FLOW_HOME=str(flow_home))
    result = subprocess.run(command, cwd=work, env=environment, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if log is not None:
        log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-30:])
        raise FlowError(f"make {' '.join(targets)} failed with status {result.returncode}\n{tail}")
    return result.stdout


def flow_variables(work: Path, names: list[str]) -> dict[str, str]:
    output = make(work, [f"print-{name}" for name in names])
    values = {}
    for line in output.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow did not print {', '.join(missing)}")
    return values


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def read_figures(text: str) -> dict[str, float]:
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def slack(work: Path, variables: dict[str, str]) -> dict[str, float]:
    environment = dict(os.environ, SEQUENCER_SDC=str(SDC), **variables)
    command = [variables["OPENROAD_EXE"], "-no_init", "-no_splash", "-exit", str(SLACK_TCL)]
    result = subprocess.run(command,
                            cwd=work, env=environment, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (work / "slack.log").write_text(result.stdout)
    if result.returncode != 0:
        raise FlowError(f"slack.tcl failed with status {result.returncode}\n{result.stdout}")

    return worst_slacks(read_figures(result.stdout), result.stdout)


def worst_slacks(figures: dict[str, float], text: str = "") -> dict[str, float]:
    """Worst setup and hold slack over the corners, each of which must be given."""
    worst = {}
    for check in ("setup", "hold"):
        names = [f"{check}_slack_{corner}_ns" for corner in CORNERS]
        values = [figures.get(name) for name in names]
        if any(value is None or not math.isfinite(value) for value in values):
            raise FlowError(f"slack.tcl gave no finite {check} slack at every corner\n{text}")
        worst[f"{check}_slack_ns"] = min(values)
    return worst


def metric(path: Path, name: str) -> float:
    if not path.is_file():
        raise FlowError(f"missing metrics file {path}")
    value = json.loads(path.read_text()).get(name)
    if not isinstance(value, (int, float)):
        raise FlowError(f"{path} holds no number under {name}")
    return value


def route_violations(variables: dict[str, str]) -> int:
    """Detailed-router violations and antenna violations left after routing."""
    report = Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"missing detailed-route report {report}")
    listed = len(re.findall(r"(?m)^violation type: ", report.read_text()))

    # The router leaves its report empty when it is clean, so its count is
    # checked against the router's own metric.
    route_metrics = Path(variables["LOG_DIR"]) / "5_2_route.json"
    counted = metric(route_metrics, "detailedroute__route__drc_errors")
    if counted != listed:
        raise FlowError(f"{report} lists {listed} violations, {route_metrics} counts {counted}")

    antennas = metric(route_metrics, "detailedroute__antenna__violating__nets")
    return int(listed + antennas)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main() -> int:
    work = work_home()
    work.mkdir(parents=True, exist_ok=True)

    # Every run starts clean, because the flow does not track config.mk.
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    try:
        make(work, ["finish"], log=work / "flow.log")
        variables = flow_variables(work, ["OPENROAD_EXE", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR",
                                          "SLOW_LIB_FILES", "FAST_LIB_FILES"])
        figures = slack(work, variables)
        figures["route_violations"] = route_violations(variables)
        report = Path(variables["LOG_DIR"]) / "6_report.json"
        cells = metric(report, "finish__design__instance__count__stdcell")
        die = metric(report, "finish__design__die__area")
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"sequencer: {int(cells)} cells, die {die:.1f} um2, run in {work}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
