#!/usr/bin/env python3
# Power-down current bench

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import adcbench  # noqa: E402
import adcmeas  # noqa: E402

PROBES = ["i(vavdd)", "i(vdvdd)"]


def main():
    sources = "\n".join([
        f"vin_p vinp_s 0 {adcbench.VCM + 0.25:.6f}",
        f"vin_m vinm_s 0 {adcbench.VCM - 0.25:.6f}",
        "vpd pd_s 0 {dvdd}",
    ])
    try:
        columns = adcbench.run("adc_pd", sources, 3000.0, PROBES)
        iavdd = -adcbench.average(columns, "i(vavdd)", 1000.0, 3000.0)
        idvdd = -adcbench.average(columns, "i(vdvdd)", 1000.0, 3000.0)
    except (adcbench.SimulationError, adcmeas.MeasurementError) as error:
        print(f"adc_pd: {error}", file=sys.stderr)
        return 1

    # the clock keeps running, so DVDD carries the phase generator's clock gates
    print(f"iavdd_ua = {abs(iavdd) * 1e6:.4f}")
    print(f"idvdd_ua = {abs(idvdd) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
