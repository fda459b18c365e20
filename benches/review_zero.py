#!/usr/bin/env python3
# Codes half an LSB either side of zero, for a mismatch sample

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import adcbench  # noqa: E402
import adcmeas  # noqa: E402

# The first conversion after the wake-up is left out, since in a mismatch sample it can land
# far from the next. CS moves by a few percent a conversion, so the two conversions that follow
# see nearly the same residual offset and their difference shows the step at zero. That offset
# is the one of CS soon after the wake-up, not the settled one.
INPUTS_V = [-adcmeas.LSB_V / 2, -adcmeas.LSB_V / 2, adcmeas.LSB_V / 2]
PROBES = adcbench.BIT_NAMES + ["valid"]


def main():
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    stop = adcbench.conversion_start_ns(len(INPUTS_V)) + 170.0
    try:
        columns = adcbench.run("review_zero", adcbench.released_sources(INPUTS_V), stop, PROBES)
        codes = adcbench.codes(columns, dvdd)
    except (adcbench.SimulationError, adcmeas.MeasurementError) as error:
        print(f"review_zero: {error}", file=sys.stderr)
        return 1
    if len(codes) != len(INPUTS_V):
        print(f"review_zero: {len(codes)} codes, expected {len(INPUTS_V)}", file=sys.stderr)
        return 1

    print(f"sample = {os.environ.get('SIGNOFF_SEED') or 0}")
    print(f"vin_below_mv = {INPUTS_V[1] * 1e3:.3f}")
    print(f"vin_above_mv = {INPUTS_V[2] * 1e3:.3f}")
    print(f"code_first = {codes[0]}")
    print(f"code_below = {codes[1]}")
    print(f"code_above = {codes[2]}")
    print(f"code_step = {codes[2] - codes[1]}")
    print(f"offset_lsb = {(codes[1] + codes[2]) / 2 - (adcmeas.MID_CODE - 0.5):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
