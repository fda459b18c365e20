#!/usr/bin/env python3
# Behavioural model's spectrum and linearity from block simulations

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import blockparams  # noqa: E402
import noisesum  # noqa: E402
from spicetext import NetlistError  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    temp_c = float(os.environ["SIGNOFF_TEMP"])

    # set the parameters from this corner's and this sample's block decks
    try:
        params = blockparams.parameters(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                        temp_c)
    except (blockparams.BlockError, NetlistError, noisesum.NoiseOutputError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    path = folder / "model_parameters.json"
    blockparams.write(params, path)
    for name, value in sorted(params.items()):
        print(f"model: {name} {value:.6g}", file=sys.stderr)

    # run the model on a tone near Nyquist and on a slow ramp
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run.py"), "--params", str(path),
                             "--seed", str(seed), "--tone", "--ramp"], capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        print("model: the model failed on the block parameters", file=sys.stderr)
        return 1
    sys.stdout.write(result.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
