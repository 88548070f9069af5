#!/usr/bin/env python3
# ----------------------------------------------------------------------
# flow.py: sequencer flow, its violations and slack per corner
# ----------------------------------------------------------------------
import argparse
import fcntl
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "alcent_sequencer.sdc"
CORNERS = ("slow", "fast")

DRC_LINES = (
    re.compile(r"^  violation type: \S.*$"),
    re.compile(r"^    srcs: .*$"),
    re.compile(r"^    bbox = \( \S+, \S+ \) - \( \S+, \S+ \) on Layer \S+$"),
)
DRC_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_LINE = re.compile(r"^(Net \S.*|\s+\S.*|)$")
SLACK = re.compile(r"^worst slack (max|min) (-?\d+\.\d+)$")


class ReportError(Exception):
    pass


def read(path: pathlib.Path) -> str:
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def last_count(pattern: re.Pattern, path: pathlib.Path) -> int:
    counts = pattern.findall(read(path))
    if not counts:
        raise ReportError(f"no '{pattern.pattern}' line in {path}")
    return int(counts[-1])


# ----------------------------------------------------------------------
# Routing and antenna violations
# ----------------------------------------------------------------------

# The router's report lists each violation in three lines; its count must
# agree with the total in the route log, or the report was misread
def drc_violations(work: pathlib.Path) -> int:
    report = work / "reports" / "5_route_drc.rpt"
    count = 0
    for line in read(report).splitlines():
        if DRC_LINES[0].match(line):
            count += 1
        elif not any(pattern.match(line) for pattern in DRC_LINES[1:]):
            raise ReportError(f"unparsed line in {report}: {line!r}")
    total = last_count(DRC_TOTAL, work / "logs" / "5_2_route.log")
    if total != count:
        raise ReportError(f"{report} lists {count} violations, the route log {total}")
    return count


# The last antenna check of the route log is the one that wrote the report
def antenna_violations(work: pathlib.Path) -> int:
    report = work / "reports" / "drt_antennas.log"
    nets = 0
    for line in read(report).splitlines():
        if not ANTENNA_LINE.match(line):
            raise ReportError(f"unparsed line in {report}: {line!r}")
        if line.startswith("Net "):
            nets += 1
    total = last_count(ANTENNA_NETS, work / "logs" / "5_2_route.log")
    if total != nets:
        raise ReportError(f"{report} lists {nets} nets, the route log {total}")
    return nets


# ----------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------

def corner_slack(log: pathlib.Path) -> dict[str, float]:
    found: dict[str, list[float]] = {"max": [], "min": []}
    for line in read(log).splitlines():
        match = SLACK.match(line.strip())
        if match:
            found[match.group(1)].append(float(match.group(2)))
        elif line.startswith("worst slack"):
            raise ReportError(f"unparsed line in {log}: {line!r}")
    for kind, values in found.items():
        if len(values) != 1:
            raise ReportError(f"{len(values)} 'worst slack {kind}' lines in {log}")
    return {"setup": found["max"][0], "hold": found["min"][0]}


def figures(work: pathlib.Path) -> list[tuple[str, str]]:
    drc = drc_violations(work)
    antenna = antenna_violations(work)
    slack = {corner: corner_slack(work / "timing" / f"{corner}.log") for corner in CORNERS}

    lines = [("violations", f"{drc + antenna}")]
    for kind in ("setup", "hold"):
        worst = min(slack[corner][kind] for corner in CORNERS)
        lines.append((f"{kind}_slack_ns", f"{worst:.4f}"))
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            lines.append((f"{kind}_slack_{corner}_ns", f"{slack[corner][kind]:.4f}"))
    print(f"route violations {drc}, antenna nets {antenna}")
    return lines


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def flow_variable(name: str) -> str:
    done = subprocess.run(
        ["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
         f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"print-{name}"],
        cwd=ROOT, capture_output=True, text=True, check=True,
    )
    prefix = f"{name}: "
    values = [line[len(prefix):] for line in done.stdout.splitlines() if line.startswith(prefix)]
    if len(values) != 1:
        raise ReportError(f"flow variable {name} not printed")
    return values[0].strip()


def run_flow(log_dir: pathlib.Path) -> None:
    log_dir.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(log_dir / "flow.log", "w") as log:
        done = subprocess.run(["bash", "flow/run.sh"], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    print(f"flow wall time {time.monotonic() - start:.0f} s, log {log_dir / 'flow.log'}")
    if done.returncode != 0:
        print((log_dir / "flow.log").read_text()[-4000:])
        raise ReportError(f"flow/run.sh exited with {done.returncode}")

    if tuple(flow_variable("CORNERS").split()) != CORNERS:
        raise ReportError(f"the flow's CORNERS are not {' '.join(CORNERS)}")
    timing = WORK / "timing"
    timing.mkdir()
    for corner in CORNERS:
        liberty = flow_variable(f"{corner.upper()}_LIB_FILES")
        environment = dict(os.environ, TIMING_LIBERTY=liberty,
                           TIMING_RESULTS=str(WORK / "results"), TIMING_SDC=str(SDC))
        with open(timing / f"{corner}.log", "w") as log:
            done = subprocess.run(
                ["openroad", "-no_init", "-no_splash", "-exit", "benches/flow_timing.tcl"],
                cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT,
            )
        if done.returncode != 0:
            print((timing / f"{corner}.log").read_text()[-4000:])
            raise ReportError(f"timing at the {corner} corner exited with {done.returncode}")


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--reports", type=pathlib.Path,
                        help="read the figures of a finished run in this folder, run nothing")
    arguments = parser.parse_args()
    try:
        if arguments.reports:
            lines = figures(arguments.reports)
        else:
            # Every run shares build/flow, so a second one waits for the first
            WORK.parent.mkdir(parents=True, exist_ok=True)
            with open(WORK.parent / "flow.lock", "w") as lock:
                fcntl.flock(lock, fcntl.LOCK_EX)
                run_flow(pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")))
                lines = figures(WORK)
        for name, value in lines:
            print(f"{name} = {value}")
    except (ReportError, subprocess.CalledProcessError, OSError) as error:
        print(f"flow: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
