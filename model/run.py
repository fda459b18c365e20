#!/usr/bin/env python3
# Model figures from a parameter file

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import linearity  # noqa: E402
import sar_model  # noqa: E402
import spectrum  # noqa: E402

RECORD = 4096
CYCLES = 2039
TONE_DBFS = -0.1
SAMPLE_RATE = 500e3
RAMP_HITS = 64
RAMP_OVERRANGE = 32


def tone_inputs(points=RECORD, cycles=CYCLES, dbfs=TONE_DBFS):
    amplitude = sar_model.FULL_SCALE_V * 10.0 ** (dbfs / 20.0)
    return amplitude * np.sin(2.0 * np.pi * cycles * np.arange(points) / points)


def ramp_inputs(params, hits=RAMP_HITS, overrange=RAMP_OVERRANGE):
    """A slow ramp over the whole code range and overrange LSB beyond each end."""
    lsb = sar_model.lsb_v(params)
    steps = (sar_model.CODES + 2 * overrange) * hits
    start = -(sar_model.MIDSCALE + overrange) * lsb
    return start + (np.arange(steps) + 0.5) * lsb / hits


def tone(params, seed, noise=True):
    codes = sar_model.convert(params, tone_inputs(), seed, noise)
    return spectrum.analyse(codes.astype(float), CYCLES)


def ramp(params, seed, noise=True):
    codes = sar_model.convert(params, ramp_inputs(params), seed, noise)
    dnl, inl = linearity.code_density(codes, sar_model.CODES)
    return dnl, inl


def parse_voltages(text):
    values = []
    for item in text.split(","):
        try:
            value = float(item)
        except ValueError:
            raise ValueError(f"--dc: {item!r} is not a voltage") from None
        if not math.isfinite(value):
            raise ValueError(f"--dc: {item!r} is not finite")
        values.append(value)
    return values


def join_dc(argv):
    """Glue --dc to its list, which argparse would take for an option when it starts with a minus."""
    joined = []
    words = iter(argv)
    for word in words:
        if word == "--dc":
            word = f"--dc={next(words, '')}"
        joined.append(word)
    return joined


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the ADC's behavioural model")
    parser.add_argument("--params", required=True, help="JSON parameter file")
    parser.add_argument("--seed", required=True, type=int)
    parser.add_argument("--dc", help="differential input voltages, comma-separated")
    parser.add_argument("--tone", action="store_true", help="SNDR of a tone near Nyquist")
    parser.add_argument("--ramp", action="store_true", help="DNL and INL from a ramp")
    args = parser.parse_args(join_dc(sys.argv[1:] if argv is None else argv))
    if args.dc is None and not (args.tone or args.ramp):
        parser.error("ask for at least one of --dc, --tone and --ramp")

    try:
        params = sar_model.load_params(args.params)

        # convert DC points
        if args.dc is not None:
            inputs = parse_voltages(args.dc)
            codes = sar_model.convert(params, inputs, args.seed)
            print(f"model: {len(inputs)} DC points, seed {args.seed}", file=sys.stderr)
            for number, code in enumerate(codes, start=1):
                print(f"code_{number} = {code}")

        # analyse a tone near Nyquist
        if args.tone:
            started = time.process_time()
            found = tone(params, args.seed)
            print(f"model: tone of {CYCLES} cycles in {RECORD} samples at {TONE_DBFS} dBFS, "
                  f"{SAMPLE_RATE * CYCLES / RECORD / 1e3:.2f} kHz at {SAMPLE_RATE / 1e3:.0f} kS/s, "
                  f"largest spur at bin {found['spur_bin']}, {time.process_time() - started:.1f} s",
                  file=sys.stderr)
            print(f"sndr_db = {found['sndr_db']:.2f}")
            print(f"enob = {found['enob']:.3f}")
            print(f"sfdr_db = {found['sfdr_db']:.2f}")

        # count codes of a slow ramp
        if args.ramp:
            started = time.process_time()
            dnl, inl = ramp(params, args.seed)
            dnl_code, dnl_value = linearity.worst(dnl)
            inl_code, inl_value = linearity.worst(inl)
            print(f"model: code density of a ramp with {RAMP_HITS} hits a code, end-point INL, "
                  f"worst DNL {dnl_value:+.3f} at code {dnl_code}, worst INL {inl_value:+.3f} "
                  f"at the transition into code {inl_code}, {time.process_time() - started:.1f} s",
                  file=sys.stderr)
            print(f"dnl_max_lsb = {abs(dnl_value):.3f}")
            print(f"inl_max_lsb = {abs(inl_value):.3f}")
    except (ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
