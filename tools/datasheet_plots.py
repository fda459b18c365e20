#!/usr/bin/env python3
# Datasheet plots from a sign-off run

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
import adcbench  # noqa: E402
import adcmeas  # noqa: E402
import run as model_run  # noqa: E402
import sar_model  # noqa: E402
import spectrum  # noqa: E402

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


def model_parameters(signoff, corner="ss_cold"):
    """The parameter file of the first mismatch sample of the model bench at corner."""
    found = sorted((signoff / "spec" / "model" / corner).rglob("model_parameters.json"))
    if not found:
        raise FileNotFoundError(f"no model_parameters.json of the model bench under {signoff}/spec/model/{corner}")
    return found[0]


def model_plots(path, out, label):
    params = sar_model.load_params(path)
    codes = sar_model.convert(params, model_run.tone_inputs(), seed=1)
    power = spectrum.power_bins(codes.astype(float))
    found = spectrum.analyse(codes.astype(float), model_run.CYCLES)
    frequency = np.arange(len(power)) * model_run.SAMPLE_RATE / model_run.RECORD
    level = 10 * np.log10(np.maximum(power, 1e-30) / power.max())
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(frequency[1:] / 1e3, level[1:], linewidth=0.5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dB of the tone)")
    axis.set_ylim(-130, 5)
    axis.set_title(f"model spectrum, {label}: SNDR {found['sndr_db']:.1f} dB, SFDR {found['sfdr_db']:.1f} dB")
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png", dpi=80)
    print(f"wrote {out / 'model_spectrum.png'}")

    dnl, inl = model_run.ramp(params, seed=1)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(np.arange(len(dnl)), dnl, linewidth=0.5)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"model linearity from a ramp, {label}")
    bottom.plot(np.arange(len(inl)), inl, linewidth=0.5)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    figure.tight_layout()
    figure.savefig(out / "model_linearity.png", dpi=80)
    print(f"wrote {out / 'model_linearity.png'}")


def noise_shares(log):
    """The shares that the noise bench printed, in uV, by name."""
    shares = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.match(r"^share_([a-z_]+)_uv = ([-+0-9.eE]+)$", line.strip())
        if match:
            shares[match.group(1)] = float(match.group(2))
        match = re.match(r"^comparator_uv = ([-+0-9.eE]+)$", line.strip())
        if match:
            shares["comparator"] = float(match.group(1))
    if not shares:
        raise ValueError(f"no noise shares in {log}")
    return shares


def noise_log(signoff, corner):
    """The noise bench's log at corner, whose folder may carry the temperature it ran at."""
    found = [path for path in sorted((signoff / "spec" / "noise").glob(f"{corner}*/command.log"))
             if path.parent.name == corner or path.parent.name.startswith(f"{corner}_temp_")]
    if len(found) != 1:
        raise FileNotFoundError(f"{len(found)} noise logs of {corner} under {signoff}/spec/noise")
    return found[0]


def noise_plot(folders, out, corners=("tt", "ss_cold", "ff_hot")):
    table = {corner: noise_shares(noise_log(folder, corner)) for folder, corner in zip(folders, corners)}
    names = list(table[corners[0]])
    figure, axis = plt.subplots(figsize=(6, 3.2))
    width = 0.8 / len(corners)
    for index, corner in enumerate(corners):
        axis.bar(np.arange(len(names)) + index * width, [table[corner][name] for name in names], width,
                 label=corner)
    axis.set_xticks(np.arange(len(names)) + width * (len(corners) - 1) / 2)
    axis.set_xticklabels(names, rotation=30, ha="right")
    axis.set_ylabel("input-referred share (uV rms)")
    axis.set_title("noise shares at 105 C, estimated from .noise")
    axis.legend()
    figure.tight_layout()
    figure.savefig(out / "noise_shares.png", dpi=80)
    print(f"wrote {out / 'noise_shares.png'}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("signoff", nargs="?", default="build/signoff/adc", help="folder of a sign-off run")
    parser.add_argument("--dvdd", type=float, default=1.2)
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--parts", default="dc,model,noise", help="plots to make, with commas between them")
    parser.add_argument("--model-params", help="parameter file of the model, in place of the sign-off's")
    parser.add_argument("--noise-runs", nargs=3, metavar=("TT", "SS_COLD", "FF_HOT"),
                        help="sign-off folders of the noise bench at each corner, in place of the sign-off's")
    arguments = parser.parse_args()
    signoff = Path(arguments.signoff)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    parts = set(arguments.parts.split(","))
    unknown = parts - {"dc", "model", "noise"}
    if unknown:
        parser.error(f"unknown plots: {', '.join(sorted(unknown))}")

    # plot the transistors' DC transfer and residue at tt
    if "dc" in parts:
        columns = adcmeas.read_columns(signoff / "spec" / "adc_dc" / "tt" / "adc_dc.txt", PROBES)
        transfer_plot(columns, arguments.dvdd, out / "dc_transfer.png", "extracted core, tt")
        residue_plot(columns, out / "residue.png", "extracted core, tt")

    # plot the model's spectrum and linearity
    if "model" in parts:
        params = Path(arguments.model_params) if arguments.model_params else model_parameters(signoff)
        model_plots(params, out, "ss_cold")

    # plot the noise shares of each corner
    if "noise" in parts:
        folders = [Path(folder) for folder in arguments.noise_runs] if arguments.noise_runs else [signoff] * 3
        noise_plot(folders, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
