#!/usr/bin/env python3
# Wake-up bench: power-down release to settled conversions

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import adcbench  # noqa: E402
import adcmeas  # noqa: E402

INPUT_V = 0.45
CONVERSIONS = 5
PROBES = adcbench.BIT_NAMES + ["valid", "i(vavdd)", "i(vdvdd)"]


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    sources = adcbench.released_sources([INPUT_V])
    stop = adcbench.conversion_start_ns(CONVERSIONS) + 170.0
    try:
        columns = adcbench.run("adc_wake", sources, stop, PROBES)
        codes = adcbench.codes(columns, dvdd)
        windows = adcmeas.strobe_windows(columns["time"], columns["valid"], 0.5 * dvdd)
        settled_from = adcbench.conversion_start_ns(CONVERSIONS - 2)
        settled_to = adcbench.conversion_start_ns(CONVERSIONS)
        iavdd = -adcbench.average(columns, "i(vavdd)", settled_from, settled_to)
        idvdd = -adcbench.average(columns, "i(vdvdd)", settled_from, settled_to)
    except (adcbench.SimulationError, adcmeas.MeasurementError) as error:
        print(f"adc_wake: {error}", file=sys.stderr)
        return 1
    if len(codes) != CONVERSIONS:
        print(f"adc_wake: {len(codes)} codes, expected {CONVERSIONS}", file=sys.stderr)
        return 1

    for index, code in enumerate(codes, start=1):
        print(f"code_{index} = {code}")
    print(f"settled_code = {codes[-1]}")
    print(f"first_valid_us = {(windows[0][0] * 1e9 - adcbench.RELEASE_NS) / 1000:.3f}")
    print(f"first_error_lsb = {abs(codes[0] - codes[-1])}")
    print(f"pavdd_uw = {iavdd * vdd * 1e6:.1f}")
    print(f"pdvdd_uw = {idvdd * dvdd * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
