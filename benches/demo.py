#!/usr/bin/env python3
# Whole-ADC demonstration at a few DC inputs

import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import adcbench  # noqa: E402
import adcmeas  # noqa: E402

# Two decks of two conversions each run side by side, which takes about half the wall time of
# one deck of four conversions.
RUNS_V = [[-0.42, 0.14], [-0.14, 0.42]]
PROBES = adcbench.BIT_NAMES + ["valid"]
WATCH = adcbench.BIT_NAMES + ["valid"]
printing = threading.Lock()


def say(text):
    with printing:
        print(text, flush=True)


def decode(values, threshold):
    """Code from the watched levels at one moment, or None while VALID is low."""
    if values["valid"] < threshold:
        return None
    code = 0
    for name in adcbench.BIT_NAMES:
        if abs(values[name] - threshold) < 0.2 * threshold:
            raise adcmeas.MeasurementError(f"{name} is undecided at {values[name]:.3f} V")
        code = 2 * code + int(values[name] > threshold)
    return code


def convert(name, levels, dvdd):
    """Run one deck, printing each code as the transient passes its VALID strobe."""
    threshold = 0.5 * dvdd
    streamed = {}

    # pause in the middle of each VALID pulse, one clock after the code is loaded
    marks = [adcbench.conversion_start_ns(index + 1) + 1.5 * adcbench.PERIOD_NS for index in range(len(levels))]

    def report(time_ns, values):
        index = min(range(len(marks)), key=lambda i: abs(marks[i] - time_ns))
        code = decode(values, threshold)
        if code is None:
            raise adcmeas.MeasurementError(f"VALID is low at {time_ns:.1f} ns")
        streamed[index] = code
        vin = levels[index]
        say(f"demo: {vin * 1e3:+7.1f} mV gives code {code:4d} (ideal {adcmeas.ideal_code(vin)}) at {time_ns / 1000:.2f} us")

    stop = adcbench.conversion_start_ns(len(levels)) + 170.0
    columns = adcbench.run(name, adcbench.released_sources(levels), stop, PROBES, marks_ns=marks, watch=WATCH, on_mark=report)
    codes = adcbench.codes(columns, dvdd)
    if len(codes) != len(levels):
        raise adcmeas.MeasurementError(f"{name}: {len(codes)} codes, expected {len(levels)}")
    if [streamed.get(index) for index in range(len(levels))] != codes:
        raise adcmeas.MeasurementError(f"{name}: codes {codes} differ from those printed during the run")
    return codes


def main():
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    say(f"demo: converting {sum(map(len, RUNS_V))} DC inputs at {os.environ.get('SIGNOFF_CORNER', 'this corner')}, "
        f"in {len(RUNS_V)} runs side by side; the first code comes about 4 us after power-down is released")
    with ThreadPoolExecutor(max_workers=len(RUNS_V)) as pool:
        jobs = [pool.submit(convert, f"demo_{number}", levels, dvdd) for number, levels in enumerate(RUNS_V, start=1)]
        try:
            results = [job.result() for job in jobs]
        except (adcbench.SimulationError, adcmeas.MeasurementError) as error:
            say(f"demo: {error}")
            return 1

    # figures, in the order of the inputs
    pairs = sorted((vin, code) for levels, codes in zip(RUNS_V, results) for vin, code in zip(levels, codes))
    for index, (vin, code) in enumerate(pairs, start=1):
        say(f"vin_{index}_mv = {vin * 1e3:.1f}")
        say(f"code_{index} = {code}")
        say(f"error_{index}_lsb = {code - adcmeas.ideal_code(vin)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
