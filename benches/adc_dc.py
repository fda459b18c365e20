#!/usr/bin/env python3
# Whole-ADC DC linearity bench

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import adcbench  # noqa: E402
import adcmeas  # noqa: E402

POINTS_V = [-0.49, -0.35, -0.21, -0.07, 0.07, 0.21, 0.35, 0.49]

# half an LSB either side of the bit-2 threshold, where a strobe inside the hold transient errs
THRESHOLD_V = [0.26 - adcmeas.LSB_V / 2, 0.26 + adcmeas.LSB_V / 2]
PROBES = adcbench.BIT_NAMES + ["valid", "sp", "sm", "vcmi", "outp", "outm"]


def summing_common_mode(columns, conversion):
    """Summing-node common mode less VCMI at the end of each bit's integration, in mV."""
    start = adcbench.conversion_start_ns(conversion)
    values = []
    for clock in list(range(7, 25, 2)) + [25]:
        moment = start + (clock - 1) * adcbench.PERIOD_NS - 1.0
        common = 0.5 * (adcbench.at(columns, "sp", moment) + adcbench.at(columns, "sm", moment))
        values.append(1e3 * (common - adcbench.at(columns, "vcmi", moment)))
    return values


def main():
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    sources = adcbench.released_sources(POINTS_V + THRESHOLD_V)
    stop = adcbench.conversion_start_ns(len(POINTS_V) + len(THRESHOLD_V)) + 170.0
    try:
        columns = adcbench.run("adc_dc", sources, stop, PROBES)
        codes = adcbench.codes(columns, dvdd)
    except (adcbench.SimulationError, adcmeas.MeasurementError) as error:
        print(f"adc_dc: {error}", file=sys.stderr)
        return 1
    if len(codes) != len(POINTS_V) + len(THRESHOLD_V):
        print(f"adc_dc: {len(codes)} codes, expected {len(POINTS_V) + len(THRESHOLD_V)}", file=sys.stderr)
        return 1
    codes, below, above = codes[:len(POINTS_V)], codes[-2], codes[-1]

    # codes and the straight-line fit
    for index, (vin, code) in enumerate(zip(POINTS_V, codes), start=1):
        print(f"vin_{index}_mv = {vin * 1e3:.1f}")
        print(f"code_{index} = {code}")
    print(f"inl_lsb = {adcmeas.inl_lsb(POINTS_V, codes):.3f}")
    print(f"gain_error_pct = {adcmeas.gain_error_pct(POINTS_V, codes):.3f}")
    print(f"offset_lsb = {adcmeas.offset_lsb(POINTS_V, codes):.3f}")

    # the two codes around the bit-2 threshold, ideally 767 and 768
    print(f"code_b2_below = {below}")
    print(f"code_b2_above = {above}")

    # summing-node common mode of the conversion that strays furthest
    rows = [summing_common_mode(columns, conversion) for conversion in range(len(POINTS_V))]
    worst = max(rows, key=lambda row: max(abs(v) for v in row))
    for bit, value in enumerate(worst, start=1):
        print(f"sum_cm_bit{bit}_mv = {value:.2f}")
    print(f"sum_cm_dev_max_mv = {max(abs(v) for v in worst):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
