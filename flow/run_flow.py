#!/usr/bin/env python3
# cal_fsm flow run

import argparse
import os
import re
import resource
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "cal_fsm"
VARIANT = "base"
CORNERS = {"slow", "fast"}
CORES = 2
MAKE_TIMEOUT_S = 40 * 60

RULE = re.compile(r"^=+\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$", re.M)
DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
LIBERTY = re.compile(r"^read_liberty -corner (\S+) ", re.M)


class FlowError(Exception):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


def report_sections(text):
    """Map each section title of a flow report to its body."""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if RULE.match(lines[index]) and index + 2 < len(lines) and lines[index + 2].startswith("---"):
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and not RULE.match(lines[index]):
                body.append(lines[index])
                index += 1
            found[title] = "\n".join(body)
        else:
            index += 1
    return found


def worst_slack(body):
    """Lowest slack of the paths in one report_checks section."""
    values = [float(value) for value in SLACK.findall(body)]
    if not values:
        raise FlowError("no path slack found in the section")
    if len(values) != body.count("slack ("):
        raise FlowError("a path slack in the section can't be read")
    return min(values)


def section_slack(text, title):
    sections = report_sections(text)
    if title not in sections:
        raise FlowError(f"the report has no section '{title}'")
    try:
        return worst_slack(sections[title])
    except FlowError as error:
        raise FlowError(f"{error}: '{title}'") from None


def route_violations(text):
    """Violation count after the detailed router's last iteration."""
    counts = DRT_COUNT.findall(text)
    if not counts:
        raise FlowError("the detailed-route log has no violation count")
    return int(counts[-1])


def corners_loaded(text):
    return set(LIBERTY.findall(text))


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def copy_output(stream, log):
    for line in stream:
        log.write(line)
        if line.startswith("Running "):
            progress("  " + line.strip())


def make(work, target, log_path, deadline):
    command = [
        "make", "-C", os.environ["FLOW_HOME"],
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", target,
    ]
    with open(log_path, "a") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        try:
            process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       text=True, start_new_session=True)
        except OSError as error:
            raise FlowError(f"make can't be started: {error}") from None
        reader = threading.Thread(target=copy_output, args=(process.stdout, log))
        reader.start()
        try:
            code = process.wait(timeout=max(deadline - time.monotonic(), 1))
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            reader.join()
            raise FlowError(f"make {target} timed out after {MAKE_TIMEOUT_S // 60} minutes, see {log_path}")
        reader.join()
    if code != 0:
        raise FlowError(f"make {target} failed with exit code {code}, see {log_path}")


def run_flow(work):
    log_path = work / "flow.log"
    log_path.unlink(missing_ok=True)
    deadline = time.monotonic() + MAKE_TIMEOUT_S
    start = time.monotonic()

    # Clear the previous run
    progress(f"cleaning {work}")
    make(work, "clean_all", log_path, deadline)

    # Run synthesis to the final report
    progress(f"running the flow to its final report, log in {log_path}")
    make(work, "finish", log_path, deadline)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"flow took {time.monotonic() - start:.0f} s wall and {usage.ru_utime + usage.ru_stime:.0f} s CPU")


def figures(work):
    tail = Path(PLATFORM) / DESIGN / VARIANT
    logs = work / "logs" / tail
    reports = work / "reports" / tail

    # Check that both corners were timed
    loaded = corners_loaded(read(logs / "6_report.log"))
    if not CORNERS <= loaded:
        raise FlowError(f"the final report loaded corners {sorted(loaded)}, not {sorted(CORNERS)}")

    # Read the figures
    final = read(reports / "6_finish.rpt")
    return {
        "route_violations": route_violations(read(logs / "5_2_route.log")),
        "setup_slack_ns": section_slack(final, "finish report_checks -path_delay max"),
        "hold_slack_ns": section_slack(final, "finish report_checks -path_delay min"),
    }


def main():
    parser = argparse.ArgumentParser(description="Run cal_fsm through the ORFS flow and print its figures.")
    parser.add_argument("work", nargs="?", type=Path, help="flow work folder (default $SIGNOFF_DIR, else build/flow)")
    arguments = parser.parse_args()

    if arguments.work:
        work = arguments.work
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        work = ROOT / "build" / "flow"
    work = work.resolve()

    try:
        for name in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(name):
                raise FlowError(f"{name} is not set")
        work.mkdir(parents=True, exist_ok=True)
        run_flow(work)
        found = figures(work)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    progress("LVS is skipped because the flow's make lvs fails as installed")
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
