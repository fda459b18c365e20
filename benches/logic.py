#!/usr/bin/env python3
# Sequencer bench and reset test in Icarus

import os
import re
import subprocess
import sys
import tempfile
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sar_logic.sv"
TESTS = ROOT / "tests" / "logic"

# testbench top, its sources and the figure it prints
TESTBENCHES = [
    ("sar_logic_tb", [TESTS / "sar_logic_tb.sv", TESTS / "analog_model.sv", RTL], "failures"),
    ("sar_logic_reset_tb", [TESTS / "sar_logic_reset_tb.sv", RTL], "reset_unknowns"),
]


class BenchError(RuntimeError):
    pass


def figure(text, name):
    """The count that a testbench printed as 'name = N', exactly once."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\b", line)]
    if not lines:
        raise BenchError(f"no line '{name} = N'")
    if len(lines) > 1:
        raise BenchError(f"'{name}' printed {len(lines)} times")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"unreadable line {lines[0]!r}")
    return int(match[1])


def run(command, tag):
    """Run a tool, echo its output under the tag, and return the output."""
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH") from None
    lines = []

    # echo each line under the tag, so that the testbench's own figure lines are not read as the bench's
    def echo():
        for line in process.stdout:
            lines.append(line)
            print(f"{tag}: {line.rstrip()}", flush=True)

    reader = threading.Thread(target=echo, daemon=True)
    reader.start()
    # each testbench stops itself after a fixed simulated time, so no wall-clock limit is set
    code = process.wait()
    reader.join()
    if code != 0:
        raise BenchError(f"{command[0]} exited with {code}")
    return "".join(lines)


def simulate(top, sources, folder):
    """Compile and run one testbench, returning what it printed."""
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    image = folder / f"{top}.vvp"
    print(f"logic: compiling {top}", flush=True)
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image), *map(str, sources)], top)
    print(f"logic: running {top}", flush=True)
    return run(["vvp", "-n", str(image)], top)


def main():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
    else:
        (ROOT / "build").mkdir(exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix="logic_", dir=ROOT / "build"))
    print(f"logic: working in {folder}", flush=True)

    # collect every figure before printing any
    try:
        figures = [(name, figure(simulate(top, sources, folder), name)) for top, sources, name in TESTBENCHES]
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr, flush=True)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
