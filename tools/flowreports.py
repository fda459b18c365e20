# OpenROAD flow report readers

import re
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"(-?\d+(?:\.\d+)?)"


class ReportError(ValueError):
    pass


@dataclass
class TimingPath:
    startpoint: str
    endpoint: str
    launch_ns: float
    arrival_ns: float
    slack_ns: float


def read_report(path):
    """Text of a report, which must exist and hold something."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def last_count(text, pattern, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise ReportError(f"no {what} in the log")
    return int(counts[-1])


def route_violations(text):
    """DRC violations left by the detailed router's last iteration."""
    return last_count(text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "detailed-routing DRC count")


def antenna_violations(text):
    """Nets that break the antenna rule in the last check after detailed routing."""
    return last_count(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna check")


def unrouted_nets(text):
    return last_count(text, r"^unrouted nets = (\d+)$", "unrouted net count")


def timing_paths(text):
    """Every path of an OpenSTA report_checks report in its full format."""
    if "No paths found" in text:
        raise ReportError("the timing report found no paths")
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    paths = [timing_path(block) for block in blocks if block.startswith("Startpoint: ")]
    if not paths:
        raise ReportError("no path in the timing report")
    return paths


def timing_path(block):
    start = re.search(r"^Startpoint: (\S+)", block, re.MULTILINE)
    end = re.search(r"^Endpoint: (\S+)", block, re.MULTILINE)
    launch = re.search(rf"^\s*{NUMBER}\s+{NUMBER}\s+clock \S+ \((?:rise|fall) edge\)", block, re.MULTILINE)
    arrival = re.search(rf"^\s*{NUMBER}\s+data arrival time", block, re.MULTILINE)
    slack = re.search(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)", block, re.MULTILINE)
    if not (start and end and launch and arrival and slack):
        first = block.splitlines()[0]
        raise ReportError(f"incomplete path in the timing report: {first}")

    # catch a value that was cut or garbled
    value = float(slack.group(1))
    if (slack.group(2) == "MET") != (value >= 0):
        raise ReportError(f"slack {value} is marked {slack.group(2)} at {end.group(1)}")
    return TimingPath(start.group(1), end.group(1), float(launch.group(2)), float(arrival.group(1)), value)


def worst_slack(paths):
    if not paths:
        raise ReportError("no paths to take a slack from")
    return min(path.slack_ns for path in paths)


def clock_to_output(paths, ports, longest):
    """Shortest or longest delay from the launching clock edge at the clock port to any of the ports."""
    timed = [path for path in paths if path.endpoint in ports]
    missing = sorted(set(ports) - {path.endpoint for path in timed})
    if missing:
        raise ReportError(f"no timed path to {', '.join(missing)}")
    delays = [path.arrival_ns - path.launch_ns for path in timed]
    return max(delays) if longest else min(delays)


def unannotated_drivers(text):
    """Driver pins that the parasitics leave wholly or partly unannotated."""
    pins = []
    for kind in ("unannotated", "partially unannotated"):
        found = re.search(rf"^Found (\d+) {kind} drivers\.\n((?:[ \t]+\S+\n?)*)", text, re.MULTILINE)
        if not found:
            raise ReportError(f"no count of {kind} drivers in the annotation report")
        listed = found.group(2).split()
        if len(listed) != int(found.group(1)):
            raise ReportError(f"{found.group(1)} {kind} drivers counted, {len(listed)} listed")
        pins += listed
    return pins
