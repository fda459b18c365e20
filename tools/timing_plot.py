#!/usr/bin/env python3
# Conversion waveform of the sequencer

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sar_logic.sv"
TESTBENCH = ROOT / "tests" / "logic" / "sar_logic_timing_tb.sv"
TOP = "sar_logic_timing_tb"

CYCLE = 24
FIRST_CONVERSION_EDGE = 27
FIRST_LOAD_EDGE = 52
CODES = [0x2D5, 0x13A]

SIGNALS = ["clk", "pd", "en_smp", "en_az", "en_az_h", "en_az4", "en_int", "en_fix", "en_rst_h", "en_shr_l",
           "en_cmp_l", "dec", "valid", "ready", "dout"]
UNITS_NS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


class WaveError(ValueError):
    pass


def timescale_ns(text):
    """Length of one VCD time step in ns, from a timescale such as '1ps' or '10 ns'."""
    match = re.fullmatch(r"\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*", text)
    if not match:
        raise WaveError(f"unreadable timescale {text.strip()!r}")
    return int(match[1]) * UNITS_NS[match[2]]


def vector_value(bits):
    """Integer of a binary value, or None if any bit is x or z."""
    if re.fullmatch(r"[01]+", bits):
        return int(bits, 2)
    if re.fullmatch(r"[01xXzZ]+", bits):
        return None
    raise WaveError(f"unreadable value b{bits}")


def read_vcd(text, names):
    """Changes of each named signal as (time in ns, value) pairs, from the text of a VCD.

    A name is a signal's own name in any scope and must be unique. A value is 0 or 1 for a bit,
    an integer for a vector, a float for a real, and None while unknown.
    """
    header, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise WaveError("no $enddefinitions, so the header is incomplete")
    body = body.split("$end", 1)[1] if "$end" in body else ""

    # read the timescale and the variables of every scope
    scale = re.search(r"\$timescale\s+(.*?)\s*\$end", header, re.DOTALL)
    if not scale:
        raise WaveError("no $timescale in the header")
    step_ns = timescale_ns(scale[1])
    codes = {}
    for match in re.finditer(r"\$var\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end", header):
        name = match[4]
        if name in codes and codes[name] != match[3]:
            codes[name] = None
        else:
            codes[name] = match[3]
    wanted = {}
    for name in names:
        if name not in codes:
            raise WaveError(f"no signal {name} in the dump")
        if codes[name] is None:
            raise WaveError(f"signal {name} is declared in more than one scope")
        wanted.setdefault(codes[name], []).append(name)

    # follow the value changes
    changes = {name: [] for name in names}
    time_ns = 0.0
    for number, line in enumerate(body.splitlines(), start=1):
        words = line.split()
        if not words or words[0] in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            continue
        if words[0] == "$comment":
            if words[-1] != "$end":
                raise WaveError(f"line {number} after the header: comment without $end")
            continue
        first = words[0][0]
        if first == "#" and len(words) == 1 and re.fullmatch(r"#\d+", words[0]):
            time_ns = int(words[0][1:]) * step_ns
            continue
        if first in "01xXzZ" and len(words) == 1 and len(words[0]) > 1:
            value = int(first) if first in "01" else None
            code = words[0][1:]
        elif first in "bB" and len(words) == 2:
            value = vector_value(words[0][1:])
            code = words[1]
        elif first in "rR" and len(words) == 2:
            try:
                value = float(words[0][1:])
            except ValueError:
                raise WaveError(f"line {number} after the header: unreadable real {words[0]!r}") from None
            code = words[1]
        else:
            raise WaveError(f"line {number} after the header: unreadable {line.strip()!r}")
        for name in wanted.get(code, []):
            if changes[name] and changes[name][-1][0] == time_ns:
                changes[name][-1] = (time_ns, value)
            else:
                changes[name].append((time_ns, value))

    for name, values in changes.items():
        if not values:
            raise WaveError(f"signal {name} never takes a value")
    return changes


def value_at(changes, time_ns):
    """Value of a signal at a time, the last change at or before it."""
    value = None
    for when, new in changes:
        if when > time_ns:
            break
        value = new
    return value


def edges(changes, rising=True):
    """Times of the rising (or falling) edges of a one-bit signal, counting only 0 to 1 (1 to 0)."""
    before, after = (0, 1) if rising else (1, 0)
    times = []
    for (_, old), (when, new) in zip(changes, changes[1:]):
        if old == before and new == after:
            times.append(when)
    return times


def run(command):
    result = subprocess.run(command, capture_output=True, text=True)
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {line}", flush=True)
    if result.returncode != 0:
        raise WaveError(f"{command[0]} exited with {result.returncode}")


def simulate(folder):
    """Run the timing testbench in Icarus and return the text of its VCD."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise WaveError(f"{tool} is not on PATH")
    for source in (TESTBENCH, RTL):
        if not source.is_file():
            raise WaveError(f"missing source {source}")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"
    dump = folder / "conversion.vcd"
    dump.unlink(missing_ok=True)

    print(f"timing_plot: compiling {TOP}", flush=True)
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", str(image), str(TESTBENCH), str(RTL)])
    print(f"timing_plot: running {TOP} into {dump}", flush=True)
    run(["vvp", "-n", str(image), f"+vcd={dump}"])
    if not dump.is_file():
        raise WaveError(f"the testbench wrote no {dump}")
    return dump.read_text()


def release_edges(changes):
    """PD's falling time and the rising edges of CLK after it, edge 1 first."""
    falls = edges(changes["pd"], rising=False)
    if len(falls) != 1:
        raise WaveError(f"PD falls {len(falls)} times, expected once")
    rises = [when for when in edges(changes["clk"]) if when > falls[0]]
    return falls[0], rises


def check(changes):
    """Confirm the wake-up and the two codes that the figure is meant to show."""
    release, rises = release_edges(changes)
    if len(rises) < FIRST_LOAD_EDGE + CYCLE + 1:
        raise WaveError(f"only {len(rises)} rising edges after PD falls")
    settle = 1.0

    def after(edge, name):
        return value_at(changes[name], rises[edge - 1] + settle)

    def before(edge, name):
        return value_at(changes[name], rises[edge - 1] - settle)

    if before(FIRST_LOAD_EDGE, "ready") != 0 or after(FIRST_LOAD_EDGE, "ready") != 1:
        raise WaveError(f"READY does not rise at edge {FIRST_LOAD_EDGE}")
    for index, code in enumerate(CODES):
        edge = FIRST_LOAD_EDGE + index * CYCLE
        if after(edge, "valid") != 1 or after(edge + 1, "valid") != 0:
            raise WaveError(f"VALID is not a one-clock pulse at edge {edge}")
        if after(edge, "dout") != code:
            raise WaveError(f"DOUT is {after(edge, 'dout')} after edge {edge}, expected {code:#05x}")
    wake_ns = rises[FIRST_LOAD_EDGE - 1] - release
    print(f"timing_plot: READY and the first VALID at edge {FIRST_LOAD_EDGE}, {wake_ns / 1000:.3f} us after PD falls")
    print(f"timing_plot: DOUT {CODES[0]:#05x} and {CODES[1]:#05x} at edges {FIRST_LOAD_EDGE} and "
          f"{FIRST_LOAD_EDGE + CYCLE}")
    return release, rises


def steps(changes, start, stop):
    """Times and levels of a one-bit signal as a step trace over a window, unknown drawn as 0.5."""
    times = [start]
    levels = [value_at(changes, start)]
    for when, value in changes:
        if start < when < stop:
            times.append(when)
            levels.append(value)
    times.append(stop)
    levels.append(levels[-1])
    return times, [0.5 if level is None else level for level in levels]


def draw_bus(axis, changes, start, stop, base, height):
    marks = [start] + [when for when, _ in changes if start < when < stop] + [stop]
    slant = (stop - start) * 0.004
    for left, right in zip(marks, marks[1:]):
        value = value_at(changes, left)
        low, high, middle = base, base + height, base + height / 2
        axis.plot([left, left + slant, right - slant, right, right - slant, left + slant, left],
                  [middle, high, high, middle, low, low, middle], color="black", linewidth=0.8)
        label = "x" if value is None else f"{value:03X}"
        if right - left > 4 * slant:
            axis.text((left + right) / 2, middle, label, ha="center", va="center", fontsize=7)


def plot(changes, release, rises, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    period = rises[1] - rises[0]
    first = rises[FIRST_CONVERSION_EDGE - 1]
    start = first - 0.5 * period
    stop = rises[FIRST_CONVERSION_EDGE + CYCLE + 1] + 0.5 * period
    height = 0.7
    figure, (wake, conversion) = plt.subplots(2, 1, figsize=(9.5, 7.2), gridspec_kw={"height_ratios": [1, 5]})

    # wake-up from the release of PD to the first load
    overview = ["pd", "en_wake", "ready", "valid"]
    wake_start = release - 2 * period
    wake_stop = rises[FIRST_LOAD_EDGE + 1]
    for row, name in enumerate(overview):
        base = len(overview) - 1 - row
        times, levels = steps(changes[name], wake_start, wake_stop)
        wake.step(times, [base + height * level for level in levels], where="post", color="black", linewidth=0.8)
        wake.text(wake_start - 0.01 * (wake_stop - wake_start), base + height / 2, name.upper(), ha="right",
                  va="center", fontsize=7)
    for edge in (1, 3, FIRST_CONVERSION_EDGE, FIRST_LOAD_EDGE):
        wake.axvline(rises[edge - 1], color="grey", linewidth=0.5, linestyle=":")
        wake.text(rises[edge - 1], len(overview) - 0.1, str(edge), ha="center", va="bottom", fontsize=7)
    wake.set_xlim(wake_start, wake_stop)
    wake.set_ylim(-0.2, len(overview) + 0.4)
    wake.set_yticks([])
    wake.set_xticks([])
    wake.set_title(f"Wake-up, rising edges after PD falls, first load at edge {FIRST_LOAD_EDGE} "
                   f"({(rises[FIRST_LOAD_EDGE - 1] - release) / 1000:.2f} us)", fontsize=8)

    # one conversion and the load at clock 2 of the next
    for row, name in enumerate(SIGNALS):
        base = len(SIGNALS) - 1 - row
        if name == "dout":
            draw_bus(conversion, changes[name], start, stop, base, height)
        else:
            times, levels = steps(changes[name], start, stop)
            conversion.step(times, [base + height * level for level in levels], where="post", color="black",
                            linewidth=0.8)
        conversion.text(start - 0.005 * (stop - start), base + height / 2, name.upper(), ha="right", va="center",
                        fontsize=7)
    for offset in range(CYCLE + 2):
        edge = rises[FIRST_CONVERSION_EDGE - 1 + offset]
        conversion.axvline(edge, color="grey", linewidth=0.3, linestyle=":")
        conversion.text(edge + period / 2, len(SIGNALS) - 0.1, str(offset % CYCLE + 1), ha="center", va="bottom",
                        fontsize=7)
    conversion.axvline(rises[FIRST_CONVERSION_EDGE - 1 + CYCLE], color="grey", linewidth=0.8)
    conversion.set_xlim(start, stop)
    conversion.set_ylim(-0.3, len(SIGNALS) + 0.5)
    conversion.set_yticks([])
    ticks = [rises[FIRST_CONVERSION_EDGE - 1 + offset] for offset in range(0, CYCLE + 2, 4)]
    conversion.set_xticks(ticks, [f"{(tick - first) / 1000:.2f}" for tick in ticks], fontsize=7)
    conversion.set_xlabel("time from clock 1 (us)", fontsize=8)
    conversion.set_title(f"One conversion of {CYCLE} clocks (code {CODES[0]:#05x}), then clocks 1 and 2 of the next",
                         fontsize=8)
    figure.text(0.99, 0.005, "made by tools/timing_plot.py from an Icarus run of rtl/sar_logic.sv", ha="right",
                fontsize=6, color="grey")
    figure.tight_layout(rect=(0.04, 0.01, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"timing_plot: wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Draw the sequencer's conversion waveform from an Icarus run.")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "timing")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "conversion_timing.png")
    arguments = parser.parse_args()
    try:
        changes = read_vcd(simulate(arguments.build), SIGNALS + ["en_wake"])
        release, rises = check(changes)
        plot(changes, release, rises, arguments.out)
    except WaveError as error:
        print(f"timing_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
