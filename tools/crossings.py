#!/usr/bin/env python3
"""Crossing run summary"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
STOPPED = re.compile(r"error|abort|not finished|timestep too small", re.IGNORECASE)
TROUBLE = re.compile(r"fail|singular|convergence", re.IGNORECASE)

MAIN_FIGURES = {
    "ota_loop": ["dc_gain_db", "pm_deg", "cm_pm_deg"],
    "bias_start": ["settle_us", "vcmi_mv"],
    "noise": ["total_uv", "comparator_uv", "averaging_fraction"],
    "adc_pd": ["iavdd_ua", "idvdd_ua"],
    "sw_boot": ["vmax_terminal_v", "vmax_gate_body_v"],
}
LOGS = {"noise": "command.log", "adc_pd": "command.log"}

# switch stress limits, which are no rows of the specification
# The terminal limit is the top of the AVDD range (design review R13), and the
# gate-to-body limit is the kit's VGS rating of the thin oxide, as in tests/test_sw_boot.py.
OWN_LIMITS = {
    "sw_boot.vmax_terminal_v": (None, 1.32),
    "sw_boot.vmax_gate_body_v": (None, 1.65),
}


class SummaryError(ValueError):
    pass


def read_limits(*paths):
    """Tightest bound of each figure over the binding rows of the limits files."""
    rows = []
    for path in paths:
        try:
            rows += tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SummaryError(f"cannot read the limits in {path}: {error}")
    limits = dict(OWN_LIMITS)
    for row in rows:
        if row.get("stretch") or "figure" not in row:
            continue
        low, high = limits.get(row["figure"], (None, None))
        if "min" in row:
            low = row["min"] if low is None else max(low, row["min"])
        if "max" in row:
            high = row["max"] if high is None else min(high, row["max"])
        limits[row["figure"]] = (low, high)
    return limits


def parse_figures(text):
    """Figures of a run, refusing a line that is no finite number."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise SummaryError(f"line {number} is not a figure: {line.strip()!r}")
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise SummaryError(f"{name} is not a number: {value!r}")
        if not math.isfinite(value):
            raise SummaryError(f"{name} is {value}")
        figures[name] = value
    return figures


def judge(value, limit):
    low, high = limit
    if low is None and high is None:
        return "-"
    if (low is not None and value < low) or (high is not None and value > high):
        return "MISS"
    return "met"


def limit_text(limit):
    low, high = limit
    parts = ([f">= {low:g}"] if low is not None else []) + ([f"<= {high:g}"] if high is not None else [])
    return " ".join(parts) or "none"


def cpu_seconds(path):
    """User plus system seconds from a GNU time file written with '%U %S %e'."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
        user, system, _ = (float(word) for word in lines[-1].split())
    except (OSError, IndexError, ValueError):
        return None
    return user + system


def trouble_line(paths):
    """Last line of the logs that stopped the run, else the last warning, else the last line of the first log."""
    texts = []
    for path in paths:
        try:
            texts.append([line.strip() for line in Path(path).read_text(errors="replace").splitlines() if line.strip()])
        except OSError:
            continue
    for pattern in (STOPPED, TROUBLE):
        for lines in texts:
            found = [line for line in lines if pattern.search(line)]
            if found:
                return found[-1]
    lines = next((lines for lines in texts if lines), None)
    return lines[-1] if lines else "no log"


def summarize(folder, runs, limits):
    """Table rows (crossing, bench, figure, value, limit, status, cpu) and the failed runs."""
    folder = Path(folder)
    rows, failures = [], []
    for bench, crossing in runs:
        stem = f"{bench}_{crossing}"
        print(f"crossings: reading {stem}", file=sys.stderr)
        cpu = cpu_seconds(folder / f"{stem}.cpu")
        cpu_text = f"{cpu:.1f}" if cpu is not None else "-"
        logs = [folder / f"{stem}.run" / "spec" / bench / crossing / LOGS.get(bench, "run.log"),
                folder / f"{stem}.log"]
        try:
            figures = parse_figures((folder / f"{stem}.txt").read_text())
            missing = [name for name in MAIN_FIGURES[bench] if name not in figures]
            if missing:
                raise SummaryError(f"no figure {', '.join(missing)}")
        except OSError:
            failures.append((crossing, bench, f"no figures: {trouble_line(logs)}"))
            rows.append((crossing, bench, "run", "failed", "", "FAILED", cpu_text))
            continue
        except SummaryError as error:
            failures.append((crossing, bench, str(error)))
            rows.append((crossing, bench, "run", "failed", "", "FAILED", cpu_text))
            continue
        for name in MAIN_FIGURES[bench]:
            limit = limits.get(f"{bench}.{name}", (None, None))
            rows.append((crossing, bench, name, f"{figures[name]:.4g}", limit_text(limit),
                         judge(figures[name], limit), cpu_text))
    return rows, failures


def format_table(rows):
    header = ("crossing", "bench", "figure", "value", "limit", "status", "cpu_s")
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    return "\n".join("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
                     for row in [header] + rows)


def format_crossings(config):
    """One line for each corner of the crossings configuration."""
    corners = tomllib.loads(Path(config).read_text()).get("corner", [])
    lines = []
    for corner in corners:
        dvdd = corner.get("params", {}).get("dvdd", "-")
        passives = "/".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        lines.append(f"{corner['name']}: {corner['process']}, AVDD {corner['vdd']} V, DVDD {dvdd} V, "
                     f"{corner['temp']} C, res/cap/hbt {passives}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Collect the crossing runs and hold them to the limits.")
    parser.add_argument("runs", nargs="+", help="BENCH:CROSSING")
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--limits", action="append",
                        help="file with [[spec]] rows, repeated (default: signoff/adc.limits.toml and signoff/adc.toml)")
    parser.add_argument("--config", default="mk/crossings.toml")
    args = parser.parse_args(argv)

    # read the limits and the crossings
    try:
        runs = [tuple(run.split(":")) for run in args.runs]
        unknown = [run for run in runs if len(run) != 2 or run[0] not in MAIN_FIGURES]
        if unknown:
            raise SummaryError(f"not BENCH:CROSSING of a known bench: {unknown}")
        limits = read_limits(*(args.limits or ["signoff/adc.limits.toml", "signoff/adc.toml"]))
        crossings = format_crossings(args.config)
    except (OSError, tomllib.TOMLDecodeError, KeyError, SummaryError) as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 2

    # judge every run
    rows, failures = summarize(args.folder, runs, limits)
    misses = [row for row in rows if row[5] == "MISS"]
    print("Crossings\n")
    print(crossings)
    print("\nFigures\n")
    print(format_table(rows))
    print()
    for crossing, bench, reason in failures:
        print(f"failed: {bench} at {crossing}: {reason}")
    for crossing, bench, name, value, limit, _, _ in misses:
        print(f"miss: {bench}.{name} at {crossing} is {value}, limit {limit}")
    print(f"{len(runs)} runs, {len(failures)} failed, {len(misses)} figures miss their limits")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
