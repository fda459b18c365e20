#!/usr/bin/env python3
# Datasheet plots from a sign-off run of adc_dc

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adcbench  # noqa: E402
import adcmeas  # noqa: E402

POINTS_V = [-0.49, -0.35, -0.21, -0.07, 0.07, 0.21, 0.35, 0.49]
PROBES = adcbench.BIT_NAMES + ["valid", "sp", "sm", "vcmi", "outp", "outm"]


def transfer_plot(columns, dvdd, path, label):
    codes = adcbench.codes(columns, dvdd)[:len(POINTS_V)]
    intercept, slope = adcmeas.line_fit(POINTS_V, codes)
    residual = np.array(codes) - (intercept + slope * np.array(POINTS_V))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(POINTS_V, codes, "o", label="transistor-level codes")
    top.plot(POINTS_V, [adcmeas.ideal_code(v) for v in POINTS_V], "x", label="ideal converter")
    top.set_ylabel("code")
    top.legend()
    top.set_title(f"DC transfer, {label}")
    bottom.stem(POINTS_V, residual)
    bottom.set_ylabel("deviation from fit (LSB)")
    bottom.set_xlabel("differential input (V)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    print(f"wrote {path}")


def residue_plot(columns, path, label):
    start = adcbench.conversion_start_ns(7) * 1e-9
    end = start + adcbench.CONVERSION_NS * 1e-9
    time = columns["time"]
    mask = (time >= start) & (time <= end)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot((time[mask] - start) * 1e6, 1e3 * (columns["outp"][mask] - columns["outm"][mask]))
    axis.set_xlabel("time in conversion (us)")
    axis.set_ylabel("OUTP - OUTM (mV)")
    axis.set_title(f"integrator output, input +0.49 V, {label}")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of an adc_dc run (holds adc_dc.txt)")
    parser.add_argument("--dvdd", type=float, default=1.2)
    parser.add_argument("--label", default="schematic, tt")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args()
    columns = adcmeas.read_columns(Path(arguments.run) / "adc_dc.txt", PROBES)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    transfer_plot(columns, arguments.dvdd, out / "dc_transfer.png", arguments.label)
    residue_plot(columns, out / "residue.png", arguments.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
