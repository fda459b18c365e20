#!/usr/bin/env python3
# Settled fraction of the DAC steps, and the comparator input at each strobe

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import adcbench  # noqa: E402
import adcmeas  # noqa: E402

# half an LSB below the bit-2 threshold, where a strobe inside the hold transient errs first
INPUT_V = 0.26 - adcmeas.LSB_V / 2
BITS = range(2, 10)
PROBES = adcbench.BIT_NAMES + ["valid", "outp", "outm", "sp", "sm", "xadc.filtp", "xadc.filtm",
                               "xadc.s_is", "xadc.s_ix", "xadc.cmp"]


def main():
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    threshold = 0.5 * dvdd
    stop = adcbench.conversion_start_ns(1) + 170.0
    try:
        columns = adcbench.run("review_settling", adcbench.released_sources([INPUT_V]), stop, PROBES)
        codes = adcbench.codes(columns, dvdd)
        time = columns["time"]
        output = columns["outp"] - columns["outm"]
        summing = columns["sp"] - columns["sm"]
        comparator = columns["xadc.filtp"] - columns["xadc.filtm"]

        # integrations and strobes of the first conversion, bit 1 first
        begin = adcbench.conversion_start_ns(0) * 1e-9
        integrate = np.maximum(columns["xadc.s_is"], columns["xadc.s_ix"])
        windows = [window for window in adcmeas.strobe_windows(time, integrate, threshold) if window[0] > begin]
        strobes = [window[0] for window in adcmeas.strobe_windows(time, columns["xadc.cmp"], threshold) if window[0] > begin]
        if len(codes) != 1 or len(windows) != 10 or len(strobes) < 10:
            raise adcmeas.MeasurementError(f"{len(codes)} codes, {len(windows)} integrations and {len(strobes)} strobes, "
                                           "expected 1, 10 and 10")

        # each bit against the hold just before the next integration
        results = {}
        for bit in BITS:
            start, end = windows[bit - 1]
            final = windows[bit][0] - 1e-9
            strobe = next(moment for moment in strobes if moment > end)

            # read the summing nodes at the last point before the switch gates start to fall,
            # since the first point past the edge already carries the switches' charge
            opening = time[(time < end) & (integrate > 0.9 * dvdd)][-1]
            step, fraction = adcmeas.settled_fraction(time, output, summing, start - 1e-9, opening, final)
            lag = (np.interp(final, time, comparator) - np.interp(strobe, time, comparator)) * np.sign(step)
            results[bit] = (step, fraction, lag, (strobe - end) * 1e9)
    except (adcbench.SimulationError, adcmeas.MeasurementError, StopIteration) as error:
        print(f"review_settling: {error or 'a strobe is missing'}", file=sys.stderr)
        return 1

    # The integrator's gain is one, so its nodes are read in LSB of the input, and a negative
    # undelivered share was delivered in excess. The deck's reltol of 1e-3 resolves about
    # 0.01 mV, and the deck at reltol 1e-4 stopped in its operating point at ss_cold.
    undelivered = {bit: (1 - fraction) * abs(step) / adcmeas.LSB_V for bit, (step, fraction, _, _) in results.items()}
    print(f"code = {codes[0]}")
    for bit, (step, fraction, lag, delay) in results.items():
        print(f"step_bit{bit}_mv = {step * 1e3:.3f}")
        print(f"settled_fraction_bit{bit} = {fraction:.6f}")
        print(f"undelivered_bit{bit}_lsb = {undelivered[bit]:.4f}")
        print(f"strobe_lag_bit{bit}_lsb = {lag / adcmeas.LSB_V:.3f}")
        print(f"strobe_delay_bit{bit}_ns = {delay:.1f}")

    # the charge left on C2 has a part common to every step, which the difference takes out
    print(f"fraction_bit9_less_bit2_ppm = {(results[9][1] - results[2][1]) * 1e6:.0f}")
    print(f"undelivered_bit2_less_bit9_lsb = {undelivered[2] - undelivered[9]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
