#!/usr/bin/env python3
# Whole-ADC offset at zero input, one conversion after wake-up

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import adcbench  # noqa: E402
import adcmeas  # noqa: E402

PROBES = adcbench.BIT_NAMES + ["valid", "outp", "outm"]


def main():
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    sources = adcbench.released_sources([0.0])
    stop = adcbench.conversion_start_ns(1) + 170.0
    try:
        columns = adcbench.run("adc_offset", sources, stop, PROBES)
        codes = adcbench.codes(columns, dvdd)
        bit1 = adcbench.conversion_start_ns(0) + 4 * adcbench.PERIOD_NS - 1.0
        output = adcbench.at(columns, "outp", bit1) - adcbench.at(columns, "outm", bit1)
    except (adcbench.SimulationError, adcmeas.MeasurementError) as error:
        print(f"adc_offset: {error}", file=sys.stderr)
        return 1
    if len(codes) != 1:
        print(f"adc_offset: {len(codes)} codes, expected 1", file=sys.stderr)
        return 1

    print(f"code = {codes[0]}")
    print(f"offset_lsb = {codes[0] - (adcmeas.MID_CODE - 0.5):.1f}")
    print(f"output_at_bit1_mv = {output * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
