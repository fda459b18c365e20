#!/usr/bin/env python3
# Input at which bit 2 flips, by bisection over whole-ADC runs

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import adcbench  # noqa: E402
import adcmeas  # noqa: E402

# the ideal bit-2 threshold, between codes 767 and 768
IDEAL_V = 0.26
SPAN_LSB = 2.0
STEPS = 5
PROBES = adcbench.BIT_NAMES + ["valid"]


def main():
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    stop = adcbench.conversion_start_ns(1) + 170.0
    trials = []

    # one conversion after the wake-up for each input
    def bit2(vin):
        name = f"review_threshold_{len(trials) + 1}"
        columns = adcbench.run(name, adcbench.released_sources([vin]), stop, PROBES)
        codes = adcbench.codes(columns, dvdd)
        if len(codes) != 1:
            raise adcmeas.MeasurementError(f"{name}: {len(codes)} codes, expected 1")
        if codes[0] < adcmeas.MID_CODE:
            raise adcmeas.MeasurementError(f"{name}: code {codes[0]} at {vin * 1e3:.3f} mV has bit 1 low")
        trials.append((vin, codes[0]))
        decided = bool(codes[0] >> (adcmeas.BITS - 2) & 1)
        print(f"review_threshold: run {len(trials)}, {vin * 1e3:.3f} mV gives code {codes[0]}, bit 2 = {int(decided)}",
              file=sys.stderr, flush=True)
        return decided

    low = IDEAL_V - SPAN_LSB * adcmeas.LSB_V
    high = IDEAL_V + SPAN_LSB * adcmeas.LSB_V
    try:
        below, above, _ = adcmeas.bisect_transition(bit2, low, high, STEPS)
    except (adcbench.SimulationError, adcmeas.MeasurementError) as error:
        print(f"review_threshold: {error}", file=sys.stderr)
        return 1

    for index, (vin, code) in enumerate(trials, start=1):
        print(f"trial_{index}_mv = {vin * 1e3:.4f}")
        print(f"trial_{index}_code = {code}")
    middle = 0.5 * (below + above)
    print(f"below_mv = {below * 1e3:.4f}")
    print(f"above_mv = {above * 1e3:.4f}")
    print(f"threshold_mv = {middle * 1e3:.4f}")
    print(f"threshold_error_lsb = {(middle - IDEAL_V) / adcmeas.LSB_V:.3f}")
    print(f"bracket_lsb = {(above - below) / adcmeas.LSB_V:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
