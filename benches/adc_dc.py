#!/usr/bin/env python3
# Whole-ADC DC linearity bench

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
import adcbench  # noqa: E402
import adcmeas  # noqa: E402
import blockparams  # noqa: E402
import noisesum  # noqa: E402
import sar_model  # noqa: E402
from spicetext import NetlistError  # noqa: E402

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

    # The transient has no device noise, so the model converts the same points without noise.
    try:
        params = blockparams.parameters(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                                        os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"]))
        blockparams.write(params, Path(os.environ["SIGNOFF_DIR"]) / "model_parameters.json")
        model_codes = sar_model.convert(params, POINTS_V, seed=1, noise=False)
        difference = model_difference(codes, model_codes)
    except (blockparams.BlockError, NetlistError, noisesum.NoiseOutputError, adcmeas.MeasurementError,
            ValueError) as error:
        print(f"adc_dc: model: {error}", file=sys.stderr)
        return 1
    for index, code in enumerate(model_codes, start=1):
        print(f"model_code_{index} = {int(code)}")
    print(f"model_diff_lsb = {difference}")
    return 0


def model_difference(codes, model_codes):
    """Largest difference between the transistors' codes and the model's, in LSB."""
    if len(codes) != len(model_codes) or not len(codes):
        raise adcmeas.MeasurementError(f"{len(codes)} transistor codes against {len(model_codes)} model codes")
    return max(abs(int(a) - int(b)) for a, b in zip(codes, model_codes))


if __name__ == "__main__":
    sys.exit(main())
