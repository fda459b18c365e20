# Whole-ADC transient runner for the command benches

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import adcmeas

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 1000.0 / 12.0
CONVERSION_NS = 24 * PERIOD_NS
RELEASE_NS = 200.0
FIRST_CONVERSION_NS = 2375.1
VCM = 0.6
BIT_NAMES = [f"dout{i}" for i in range(9, -1, -1)]
INNER = {
    "sp": "xadc.xint.sp", "sm": "xadc.xint.sm", "vcmi": "xadc.vcmi",
    "outp": "xadc.outp", "outm": "xadc.outm",
}


# Gear integration at reltol 1e-3 tracks reltol 1e-4 within 0.01 mV of residue on every bit
# of a conversion at tt, in half the CPU time, so the whole-ADC runs use it. Trapezoidal steps
# were faster still but stalled on the VCMI reference's pnp at ff_hot.
# The 1 Tohm shunt gives the parked, unbiased power-down state an operating point at ss_cold;
# its 1 pA moves a 5 pF plate by 0.4 uV over a conversion.
# KLU factors the matrix in less time than Sparse 1.3: the first 6.4 us of adc_dc at tt on
# the extracted core took 314 CPU seconds against 380 (2026-12-26).
DECK_OPTIONS = ".option method=gear reltol=1e-3 rshunt=1e12 klu"

# Now and then a whole-ADC run stops with "timestep too small" on the VCMI reference's pnp,
# at a moment that any change of solver or tolerance moves (design notes). Such a run is
# repeated with gmin at 1e-11, whose 10 pA a volt moves a 5 pF plate by 4 uV over a
# conversion, then once more with Sparse 1.3 at the tighter tolerance with more iterations
# per time point, and a third stop fails.
RETRY_OPTIONS = (
    ".option method=gear reltol=1e-3 rshunt=1e12 klu gmin=1e-11",
    ".option method=gear reltol=1e-4 rshunt=1e12 itl4=50",
)


class SimulationError(RuntimeError):
    pass


def probe(name):
    if name.startswith("i("):
        return name
    return f"v({INNER.get(name, name)})"


def conversion_start_ns(index):
    """Start of conversion index (0 is the first after the wake-up wait)."""
    return FIRST_CONVERSION_NS + CONVERSION_NS * index


def differential_pwl(levels, sign):
    """Input pin level for a list of differential inputs, one per conversion from the first."""
    points = ["0", f"{VCM + sign * levels[0] / 2:.6f}"]
    for index in range(1, len(levels)):
        change = conversion_start_ns(index) - 875.0
        points += [f"{change:.1f}n", f"{VCM + sign * levels[index - 1] / 2:.6f}",
                   f"{change + 20:.1f}n", f"{VCM + sign * levels[index] / 2:.6f}"]
    return " ".join(points)


def released_sources(levels):
    """Input sources for one differential level per conversion, with PD released at RELEASE_NS."""
    return "\n".join([
        f"vin_p vinp_s 0 pwl({differential_pwl(levels, +1)})",
        f"vin_m vinm_s 0 pwl({differential_pwl(levels, -1)})",
        f"vpd pd_s 0 pwl(0 {{dvdd}} {RELEASE_NS}n {{dvdd}} {RELEASE_NS + 1}n 0)",
    ])


def run(name, sources, stop_ns, probes, alters=(), marks_ns=(), watch=(), on_mark=None, options=DECK_OPTIONS):
    """Write the deck into SIGNOFF_DIR, run ngspice and return the probed columns.

    alters are ngspice alter commands applied before the transient, such as a threshold
    shift of one device; one that matches no device fails the run. At each time of marks_ns
    the transient pauses and on_mark(time_ns, values) gets the latest values of the watch
    probes while ngspice runs on. options replaces the deck's .option line.
    """
    folder = Path(os.environ["SIGNOFF_DIR"])

    # the sequencer's clock-to-output time; the logic-delay runs set it from outside
    tcq = os.environ.get("ADC_LOGIC_DELAY", "0.3n")
    # ngspice lowercases the path that d_cosim gets, so the logic is copied into the run folder
    logic = ROOT / "build" / "rtl" / "sar_logic.vvp"
    if not logic.is_file():
        raise SimulationError(f"{logic} is missing; build it with make rtl")
    shutil.copyfile(logic, folder / "sar_logic.vvp")
    vectors = " ".join(probe(p) for p in probes)
    pause = _pause_lines(marks_ns, watch)
    reader = _mark_reader(watch, on_mark) if marks_ns else None
    text = _simulate(folder, name, sources, stop_ns, vectors, tcq, options, alters, pause, reader)
    for attempt, retry in enumerate(RETRY_OPTIONS, start=1):
        if "Timestep too small" not in text:
            break
        kept = f"{name}.stalled{attempt}.log"
        print(f"{name}: timestep too small, repeating the run with {retry}; the stopped log "
              f"is kept as {kept}", file=sys.stderr)
        (folder / f"{name}.log").replace(folder / kept)
        text = _simulate(folder, name, sources, stop_ns, vectors, tcq, retry, alters, pause, reader)
    if "Unable to open input file" in text or "co-simulator input counts" in text:
        raise SimulationError(f"the sequencer did not load in d_cosim, see {folder}/{name}.log")
    if "No matching instance" in text or "no such device or model" in text:
        raise SimulationError(f"an alter command matched no device, see {folder}/{name}.log")
    if "simulation(s) aborted" in text or "Timestep too small" in text or "ngspice exited" in text:
        raise SimulationError(f"ngspice failed, see {folder}/{name}.log")
    return adcmeas.read_columns(folder / f"{name}.txt", probes)


MARK = "adcbench_mark"


def _pause_lines(marks_ns, watch):
    """Control lines that stop the transient at each mark, echo the watched values and resume."""
    if not marks_ns:
        return "run\n"
    if not watch:
        raise ValueError("marks need probes to watch")
    lines = [f"stop when time = {mark:.3f}n" for mark in sorted(marks_ns)] + ["run"]
    for _ in marks_ns:
        lines.append("let mark_last = length(time) - 1")
        lines.append("let mark_time = time[mark_last]")
        for index, name in enumerate(watch):
            lines.append(f"let mark_{index} = {probe(name)}[mark_last]")
        values = " ".join(f"$&mark_{index}" for index in range(len(watch)))
        lines += [f'echo "{MARK} $&mark_time {values}"', "resume"]
    return "\n".join(lines) + "\n"


def _mark_reader(watch, on_mark):
    """A function that hands each mark line of the log to on_mark."""
    def read(line):
        words = line.split()
        if on_mark is None or not words or words[0] != MARK:
            return
        if len(words) != len(watch) + 2:
            raise SimulationError(f"garbled mark line: {line.strip()}")
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise SimulationError(f"garbled mark line: {line.strip()}") from None
        on_mark(numbers[0] * 1e9, dict(zip(watch, numbers[1:])))
    return read


def _simulate(folder, name, sources, stop_ns, vectors, tcq, options, alters, pause="run\n", reader=None):
    """Write and run one deck, returning its log."""
    alter_lines = "".join(f"{line}\n" for line in alters)
    deck = f"""* whole ADC, {name}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/netlist/adc_analog.spice
.param vcm={VCM} tcq={tcq}
.include {ROOT}/benches/adc_harness.inc
{options}
{sources}
.tran 5n {stop_ns:.0f}n
.control
set num_threads=1
set xtrtol=7
{alter_lines}{pause}wrdata {folder}/{name}.txt {vectors}
.endc
.end
"""
    (folder / f"{name}.sp").write_text(deck)
    print(f"{name}: simulating to {stop_ns / 1000:.1f} us", file=sys.stderr)
    with open(folder / f"{name}.log", "w") as log:
        if reader:
            returncode = _follow(folder, name, log, reader)
        else:
            returncode = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / f"{name}.log").read_text(errors="replace")
    if returncode != 0:
        text += f"\nngspice exited with {returncode}\n"
    return text


def _follow(folder, name, log, reader):
    """Run ngspice, copying its output into the log line by line and reading each line as it comes."""
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, errors="replace")
    try:
        for line in process.stdout:
            log.write(line)
            log.flush()
            reader(line)
    finally:
        process.stdout.close()
        returncode = process.wait()
    return returncode


def codes(columns, dvdd):
    return adcmeas.codes_at_strobes(columns["time"], [columns[b] for b in BIT_NAMES], columns["valid"], 0.5 * dvdd)


def average(columns, name, start_ns, end_ns):
    time = columns["time"]
    mask = (time >= start_ns * 1e-9) & (time <= end_ns * 1e-9)
    if mask.sum() < 2:
        raise adcmeas.MeasurementError(f"no samples of {name} between {start_ns} and {end_ns} ns")
    return float(np.trapezoid(columns[name][mask], time[mask]) / (time[mask][-1] - time[mask][0]))


def at(columns, name, time_ns):
    return float(np.interp(time_ns * 1e-9, columns["time"], columns[name]))
