# Model parameters from block simulations

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from spicetext import NetlistError, subcircuit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

PERIOD_S = 1e-6 / 12.0
VREF_SPAN_V = 0.52
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# The OTA's, switches' and comparator's noise shares come from the noise decks at 105 C, where
# the noise bench estimates them for its row, at the corner's process and supply. At -40 C the
# sample deck found no operating point.
NOISE_TEMP_C = 105.0

# the model needs the OTA's gain and differential crossover in integration alone
LOOP_INTEGRATE = [("foreach config integrate hold autozero first", "  foreach config integrate"),
                  ("set modes = ( differential common )", "set modes = ( differential )")]
FAILURES = ("error:", "aborted", "timestep too small", "no such", "no matching", "fatal")


class BlockError(RuntimeError):
    pass


def figures(text):
    """Figures printed as 'name = number', each with every value printed under its name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BlockError(f"figure {name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise BlockError(f"figure {name} is {value}")
        found.setdefault(name, []).append(number)
    return found


def pick(found, name, deck):
    """The one value of a figure; a figure printed twice is ambiguous and fails."""
    if name not in found:
        raise BlockError(f"the {deck} deck printed no {name}")
    if len(found[name]) != 1:
        raise BlockError(f"the {deck} deck printed {name} {len(found[name])} times")
    return found[name][0]


def flat_names(text, netlist):
    """Nodes inside the integrator's own blocks under the flat names of an extracted core."""
    _, body = subcircuit(netlist, "integrator")
    if any(line.split()[0].lower() in ("xota", "xcmfb") for line in body):
        return text
    return re.sub(r"xint\.([A-Za-z0-9_]+)\.([A-Za-z0-9_.]+)",
                  lambda match: f"xint.{match.group(1)}_{match.group(2).replace('.', '_')}", text)


def block_deck(bench, header, netlist, replace=()):
    """A bench deck of the project with the sign-off header and cells in place of its title.

    replace holds (old, new) pairs of whole lines, each of which must be found once.
    """
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    for old, new in replace:
        found = [index for index, line in enumerate(lines) if line.strip() == old]
        if len(found) != 1:
            raise BlockError(f"{bench} holds the line '{old}' {len(found)} times")
        lines[found[0]] = new
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    text = "\n".join(body).replace("$ROOT", str(ROOT))
    text = flat_names(text, Path(netlist).read_text())
    return "\n".join([f"* {bench} for the model", f".include {header}", f".include {netlist}", text, ".end", ""])


def run_block(folder, name, text):
    """Run one deck in folder and return its figures."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    log = Path(folder) / f"{name}.log"
    print(f"model: running the {name} deck", file=sys.stderr)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    lowered = output.lower()
    if result.returncode != 0 or any(word in lowered for word in FAILURES) or "\nerror" in lowered:
        raise BlockError(f"ngspice failed on the {name} deck, see {log}")
    return figures(output)


def summing_capacitance(netlist):
    """Capacitance of the capacitor elements on the positive summing node SP of the integrator."""
    _, body = subcircuit(netlist, "integrator")
    total = 0.0
    for line in body:
        tokens = line.split()
        if tokens[0][0].lower() != "c" or len(tokens) < 4:
            continue
        if "sp" in (tokens[1].lower(), tokens[2].lower()):
            total += spice_value(tokens[3])
    return total


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.match(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"no value in {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def settling_error(ugf_hz, window_s=PERIOD_S):
    """Fraction of an integration step left after one clock, for a loop that crosses over at ugf_hz."""
    if not ugf_hz > 0:
        raise BlockError(f"loop crossover of {ugf_hz} Hz")
    return math.exp(-2 * math.pi * ugf_hz * window_s)


def noise_header(header, folder, temp_c=NOISE_TEMP_C):
    """A copy of the header at the noise bench's temperature."""
    lines = Path(header).read_text().splitlines()
    temps = [index for index, line in enumerate(lines) if line.lower().startswith(".temp")]
    if len(temps) != 1:
        raise BlockError(f"the header {header} sets the temperature {len(temps)} times")
    lines[temps[0]] = f".temp {temp_c:g}"
    path = Path(folder) / "header_noise.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def nominal_header(header, folder):
    """The header with the kit's mismatch sections swapped for the plain ones of the same corner.

    A header without mismatch sections is returned as it is."""
    lines = Path(header).read_text().splitlines()
    changed = False
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[2].endswith("_mismatch"):
            lines[index] = f"{words[0]} {words[1]} {words[2][:-len('_mismatch')]}"
            changed = True
    if not changed:
        return str(header)
    path = Path(folder) / "header_nominal.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def parameters(folder, header, netlist_path, temp_c):
    """Run the block decks and return the model's parameters."""
    import noise

    netlist = Path(netlist_path).read_text()
    # A mismatch sample's share ratio, residual offset and comparator offset come from its own
    # decks. The loop and noise decks hold the OTA open or in a fixed configuration, where a
    # sample's raw offset trips their operating-point guards (outputs 20 to 90 mV off), and
    # the gain, crossover and noise shares they give hardly depend on mismatch, so they run
    # on the corner's plain models.
    nominal = nominal_header(header, folder)
    transfer = run_block(folder, "transfer", block_deck("transfer.sp", header, netlist_path))
    loop = run_block(folder, "ota_loop", block_deck("ota_loop.sp", nominal, netlist_path, LOOP_INTEGRATE))
    comparator = run_block(folder, "comparator_check", block_deck("comparator_check.sp", header, netlist_path))
    shares = noise.estimate(Path(folder), noise_header(nominal, folder), netlist_path)

    # The transfer deck runs the converter's own front end. Its share ratio at the nodes sets
    # every step, and its first step against the input's gain sets the span that the DAC
    # integrates, relative to the input, which the halving deck alone missed by 1 % at ss_cold.
    gain = pick(transfer, "input_gain", "transfer")
    ratio = pick(transfer, "share_ratio_nodes", "transfer")
    span = pick(transfer, "first_step_mv", "transfer") * 1e-3 / (ratio * gain)

    # The residue after bit 1 holds the offset of the release and of the bit's integration,
    # with the integrator's inversion. The transfer deck converts after the first autozero
    # after power-down, so this is that autozero's residual, not the settled residual of
    # the averaged autozero.
    residual = -pick(transfer, "bit_offset_mv", "transfer") * 1e-3 / (2 * gain)

    c_unit = shares["c_unit_f"]
    params = {
        "temperature_k": temp_c + 273.15,
        "vref_span_v": span,
        "c_unit_f": c_unit,
        "c_int_f": c_unit * shares["int_ratio"],
        "c_sum_f": summing_capacitance(netlist),
        "ota_gain": 10 ** (pick(loop, "gain_db_integrate", "ota_loop") / 20),
        "settling_error": settling_error(pick(loop, "ugf_mhz_integrate", "ota_loop") * 1e6),
        "share_ratio_p": ratio,
        "share_ratio_m": ratio,
        "residual_offset_v": residual,
        "comparator_offset_v": pick(comparator, "offset_mv", "comparator_check") * 1e-3,
        "comparator_noise_v": shares["comparator_uv"] * 1e-6,
        "ota_noise_integration_v": math.hypot(shares["ota"], shares["release"], shares["integration"]),
        "ota_noise_strobe_v": shares["strobe"],
        "autozero_noise_v": shares["autozero"],
    }
    return params


def write(params, path):
    Path(path).write_text(json.dumps(params, indent=2, sort_keys=True) + "\n")
    print(f"model: parameters in {path}", file=sys.stderr)
