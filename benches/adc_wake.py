#!/usr/bin/env python3
# Wake-up bench: power-down release to settled conversions, with an OTA offset

# A symmetric OTA needs no correction on CS, which is also CS's power-down state, so a first
# autozero that failed to write CS would still give a first code equal to the settled one.
# The run therefore shifts the thresholds of the OTA's input pair apart by 3 mV, above the
# 3 sigma raw offset of 2.64 mV from 30 mismatch samples of ota_offset at tt, and converts
# ten times, so the stored correction on CS and its settling are seen in every conversion.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import adcbench  # noqa: E402
import adcmeas  # noqa: E402

INPUT_V = 0.45
CONVERSIONS = 10
OFFSET_V = 3e-3
INPUT_PAIR = ["n.xadc.xint.xota.xminp.nsg13_lv_pmos", "n.xadc.xint.xota.xminm.nsg13_lv_pmos"]
ALTERS = [f"alter @{INPUT_PAIR[0]}[delvto]={OFFSET_V / 2}",
          f"alter @{INPUT_PAIR[1]}[delvto]={-OFFSET_V / 2}"]
CS = ["xadc.xint.csp", "xadc.xint.csm"]
# CS holds the correction from the share after autozero until the next autozero
CS_READ_NS = 1000.0
PROBES = adcbench.BIT_NAMES + ["valid", "i(vavdd)", "i(vdvdd)"] + CS


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    sources = adcbench.released_sources([INPUT_V])
    stop = adcbench.conversion_start_ns(CONVERSIONS) + 170.0
    try:
        columns = adcbench.run("adc_wake", sources, stop, PROBES, ALTERS)
        codes = adcbench.codes(columns, dvdd)
        windows = adcmeas.strobe_windows(columns["time"], columns["valid"], 0.5 * dvdd)
        settled_from = adcbench.conversion_start_ns(CONVERSIONS - 2)
        settled_to = adcbench.conversion_start_ns(CONVERSIONS)
        iavdd = -adcbench.average(columns, "i(vavdd)", settled_from, settled_to)
        idvdd = -adcbench.average(columns, "i(vdvdd)", settled_from, settled_to)
        stored = []
        for index in range(CONVERSIONS):
            read = adcbench.conversion_start_ns(index) + CS_READ_NS
            stored.append(adcbench.at(columns, CS[0], read) - adcbench.at(columns, CS[1], read))
    except (adcbench.SimulationError, adcmeas.MeasurementError) as error:
        print(f"adc_wake: {error}", file=sys.stderr)
        return 1
    if len(codes) != CONVERSIONS:
        print(f"adc_wake: {len(codes)} codes, expected {CONVERSIONS}", file=sys.stderr)
        return 1

    for index, code in enumerate(codes, start=1):
        print(f"code_{index} = {code}")
    print(f"settled_code = {codes[-1]}")
    print(f"ota_offset_mv = {OFFSET_V * 1e3:.1f}")
    for index, value in enumerate(stored, start=1):
        print(f"cs_diff_mv_{index} = {value * 1e3:.3f}")
    print(f"cs_last_step_mv = {(stored[-1] - stored[-2]) * 1e3:.3f}")
    print(f"first_valid_us = {(windows[0][0] * 1e9 - adcbench.RELEASE_NS) / 1000:.3f}")
    print(f"first_error_lsb = {abs(codes[0] - codes[-1])}")
    print(f"pavdd_uw = {iavdd * vdd * 1e6:.1f}")
    print(f"pdvdd_uw = {idvdd * dvdd * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
