#!/usr/bin/env python3
# Wake-up bench: power-down release to settled conversions, with an OTA offset

# A symmetric OTA needs no correction on CS, which is also CS's power-down state, so a first
# autozero that failed to write CS would still give a first code equal to the settled one.
# The runs therefore shift the thresholds of the OTA's input pair apart by 3 mV, above the
# 3 sigma raw offset of 2.64 mV from 30 mismatch samples of ota_offset at tt.

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import adcbench  # noqa: E402
import adcmeas  # noqa: E402

INPUT_V = 0.45
CONVERSIONS = 6
OFFSET_V = 3e-3
INPUT_PAIR = ["n.xadc.xint.xota.xminp.nsg13_lv_pmos", "n.xadc.xint.xota.xminm.nsg13_lv_pmos"]
CS = ["xadc.xint.csp", "xadc.xint.csm"]
# CS holds the correction from the share after autozero until the next autozero
CS_READ_NS = 1000.0
PROBES = adcbench.BIT_NAMES + ["valid", "i(vavdd)", "i(vdvdd)"] + CS

# The step that follows the first conversion's autozero is not geometric with the later ones,
# so the fit starts at the second conversion.
FIT_FROM = 1

# The preset closes in the first clock of the first conversion, after the wake-up autozero has
# left CS and before the conversion's own autozero starts, while CS only drives the auxiliary
# gates. It is open again well before the conversion samples its input.
PRESET_NS = (adcbench.FIRST_CONVERSION_NS + 8.0, adcbench.FIRST_CONVERSION_NS + 30.0)
PRESET_PROBES = adcbench.BIT_NAMES + ["valid"] + CS
PRESET_RUNS = 3
# When the wake-up autozero leaves CS close to its fixed point, CS moves by well under 1 mV a
# conversion and the fit cannot resolve the fraction from six values. The first preset then
# extrapolates the last step with GUESSED_FRACTION, near the 0.0385 to 0.0403 that two preset
# runs measured between their points at tt, and the preset runs measure it again in place.
SMALL_STEP_V = 1e-3
GUESSED_FRACTION = 0.04
# 0.5 mV on CS corrects about 0.05 mV of offset, which moves a code by about half an LSB
PRESET_TOLERANCE_V = 0.5e-3


def preset_sources(positive, negative):
    """Bench-only conductances that pull CS to the given levels during PRESET_NS.

    An ngspice sw switch here stopped the run with "timestep too small", so each node gets a
    current of g (v - level) whose g ramps from zero to 10 mS and back over 2 ns and is exactly
    zero outside the window.
    """
    start, end = PRESET_NS
    lines = [f"vcs_preset cs_preset_on 0 pwl(0 0 {start:.1f}n 0 {start + 2:.1f}n 1 {end:.1f}n 1 {end + 2:.1f}n 0)"]
    for node, level, side in ((CS[0], positive, "p"), (CS[1], negative, "m")):
        lines.append(f"bcs_preset_{side} {node} 0 i = v(cs_preset_on) * 10m * (v({node}) - {level:.9f})")
    return "\n".join(lines)


def offset_alters(netlist):
    """Threshold shifts that give the OTA's input pair OFFSET_V, in the schematic or the extracted core."""
    text = Path(netlist).read_text(errors="replace").replace("\n+", " ")
    block = re.search(r"(?ims)^\.subckt integrator\b.*?^\.ends", text)
    if not block:
        raise adcmeas.MeasurementError(f"{netlist} has no integrator")
    if re.search(r"(?im)^xota\s", block[0]):
        return [f"alter @{INPUT_PAIR[0]}[delvto]={OFFSET_V / 2}", f"alter @{INPUT_PAIR[1]}[delvto]={-OFFSET_V / 2}"]

    # the extracted core has the OTA flat, as fingers with their gates on the summing nodes
    alters = {"sp": [], "sm": []}
    for line in block[0].lower().splitlines():
        words = line.split()
        if len(words) > 5 and words[0].startswith("x") and words[5] == "sg13_lv_pmos" and words[2] in alters \
                and "xota_tail" in (words[1], words[3]):
            shift = OFFSET_V / 2 if words[2] == "sp" else -OFFSET_V / 2
            alters[words[2]].append(f"alter @n.xadc.xint.{words[0]}.nsg13_lv_pmos[delvto]={shift}")
    if not alters["sp"] or len(alters["sp"]) != len(alters["sm"]):
        raise adcmeas.MeasurementError(f"the input pair in {netlist} has {len(alters['sp'])} and {len(alters['sm'])} fingers")
    return alters["sp"] + alters["sm"]


def starting_point(values):
    """First estimate of a relaxation's fixed point: (fixed, fraction, fitted).

    The least-squares fit serves when it resolves the fraction. Where every step is below
    SMALL_STEP_V and the fit cannot resolve it, the last step is extrapolated with
    GUESSED_FRACTION and fitted is False. Larger steps that do not fit still fail.
    """
    try:
        fixed, fraction = adcmeas.relaxation_fixed_point(values)
        return fixed, fraction, True
    except adcmeas.MeasurementError:
        steps = [b - a for a, b in zip(values[:-1], values[1:])]
        if len(steps) < 3 or not all(abs(step) < SMALL_STEP_V for step in steps) or steps[-1] == 0:
            raise
        return values[-1] + steps[-1] / GUESSED_FRACTION, GUESSED_FRACTION, False


def stored(columns, index):
    """CS differential and common mode after the autozero of conversion index."""
    read = adcbench.conversion_start_ns(index) + CS_READ_NS
    positive, negative = adcbench.at(columns, CS[0], read), adcbench.at(columns, CS[1], read)
    return positive - negative, 0.5 * (positive + negative)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    try:
        alters = offset_alters(os.environ["SIGNOFF_NETLIST"])

        # convert from the wake-up
        sources = adcbench.released_sources([INPUT_V])
        stop = adcbench.conversion_start_ns(CONVERSIONS) + 170.0
        columns = adcbench.run("adc_wake", sources, stop, PROBES, alters)
        codes = adcbench.codes(columns, dvdd)
        if len(codes) != CONVERSIONS:
            raise adcmeas.MeasurementError(f"{len(codes)} codes, expected {CONVERSIONS}")
        windows = adcmeas.strobe_windows(columns["time"], columns["valid"], 0.5 * dvdd)
        settled_from = adcbench.conversion_start_ns(CONVERSIONS - 2)
        settled_to = adcbench.conversion_start_ns(CONVERSIONS)
        iavdd = -adcbench.average(columns, "i(vavdd)", settled_from, settled_to)
        idvdd = -adcbench.average(columns, "i(vdvdd)", settled_from, settled_to)
        differential, common = zip(*(stored(columns, index) for index in range(CONVERSIONS)))

        # CS moves by a few percent a conversion, far too slowly to convert until it settles, so
        # the fixed points of its differential and common mode are fitted from their steps
        fixed, fraction, fitted_fraction = starting_point(differential[FIT_FROM:])
        common_fixed, common_fraction, _ = starting_point(common[FIT_FROM:])
        source = "fitted" if fitted_fraction else "guessed, since CS moves too little to fit"
        print(f"adc_wake: CS relaxes by {fraction:.4f} a conversion ({source}) toward {fixed * 1e3:.3f} mV",
              file=sys.stderr)

        # Convert once with CS preset to the fixed point. The auxiliary pair compresses while CS
        # is far off, so the fit can miss. The step of CS at this conversion's autozero gives
        # the remaining distance, and a run from the corrected point follows if it is too far.
        fitted = fixed
        last = (differential[-2], differential[-1] - differential[-2])
        stop = adcbench.conversion_start_ns(1) + 170.0
        for attempt in range(1, PRESET_RUNS + 1):
            sources = adcbench.released_sources([INPUT_V]) + "\n" + preset_sources(common_fixed + fixed / 2, common_fixed - fixed / 2)
            preset = adcbench.run(f"adc_wake_fixed{attempt}", sources, stop, PRESET_PROBES, alters)
            settled = adcbench.codes(preset, dvdd)
            if len(settled) != 1:
                raise adcmeas.MeasurementError(f"{len(settled)} codes from the fixed point, expected 1")
            after, common_after = stored(preset, 0)

            # the fraction between this step and the last one, nearest the fixed point
            local = -((after - fixed) - last[1]) / (fixed - last[0])
            if not 0.0 < local < 2.0:
                raise adcmeas.MeasurementError(f"the steps of CS near its fixed point give a fraction of {local:.4g}")
            distance = (after - fixed) / local
            print(f"adc_wake: from {fixed * 1e3:.3f} mV CS stepped by {(after - fixed) * 1e3:.4f} mV, so the fixed point "
                  f"lies {distance * 1e3:.3f} mV away at a fraction of {local:.4f}; code {settled[0]}", file=sys.stderr)
            if abs(distance) <= PRESET_TOLERANCE_V:
                break
            last = (fixed, after - fixed)
            fixed += distance
            common_fixed += (common_after - common_fixed) / common_fraction
        else:
            raise adcmeas.MeasurementError(f"CS was still {distance * 1e3:.3f} mV from its fixed point after {PRESET_RUNS} preset runs")
    except (adcbench.SimulationError, adcmeas.MeasurementError) as error:
        print(f"adc_wake: {error}", file=sys.stderr)
        return 1

    for index, code in enumerate(codes, start=1):
        print(f"code_{index} = {code}")
    print(f"settled_code = {settled[0]}")
    print(f"ota_offset_mv = {OFFSET_V * 1e3:.1f}")
    for index, value in enumerate(differential, start=1):
        print(f"cs_diff_mv_{index} = {value * 1e3:.3f}")
    print(f"cs_last_step_mv = {(differential[-1] - differential[-2]) * 1e3:.3f}")
    print(f"cs_fit_mv = {fitted * 1e3:.3f}")
    print(f"cs_fraction = {fraction:.4f}")
    print(f"cs_fraction_fitted = {int(fitted_fraction)}")
    print(f"cs_fixed_mv = {fixed * 1e3:.3f}")
    print(f"cs_fixed_distance_mv = {distance * 1e3:.3f}")
    print(f"cs_local_fraction = {local:.4f}")
    print(f"cs_common_fixed_mv = {common_fixed * 1e3:.1f}")
    print(f"cs_common_fraction = {common_fraction:.4f}")
    print(f"preset_runs = {attempt}")
    print(f"first_valid_us = {(windows[0][0] * 1e9 - adcbench.RELEASE_NS) / 1000:.3f}")
    print(f"first_error_lsb = {abs(codes[0] - settled[0])}")
    print(f"last_error_lsb = {abs(codes[-1] - settled[0])}")
    print(f"pavdd_uw = {iavdd * vdd * 1e6:.1f}")
    print(f"pdvdd_uw = {idvdd * dvdd * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
