#!/usr/bin/env python3
# Integrator and comparator noise

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import noisesum  # noqa: E402
from spicetext import NetlistError, subcircuit  # noqa: E402

VCM = 0.6
VREF_HALF = 0.26
VCMI = 0.2
F_LOW = 1e4
F_SPLIT = 6e5
F_HIGH = 1e11
POINTS = 20
BANDS = {"low": (F_LOW, F_SPLIT), "high": (F_SPLIT, F_HIGH)}
AC_HZ = 1e6
METER_FARAD = 1e-12
DEFINER_OHM = 1e7

# enables high in each phase
PHASES = {
    "sample": {"S_SMP", "S_RV", "S_SZ", "S_OV", "S_AZ"},
    "autozero": {"S_SZ", "S_OV", "S_AZ"},
    "release": {"S_SZ", "S_OV", "S_AS", "S_AC"},
    "integrate": {"S_CM", "S_IS", "S_OO", "S_AS"},
    "reset": {"S_CM", "S_RV", "S_OO", "S_AS"},
    "share": {"S_SH", "S_RV", "S_OO", "S_AS"},
}

# decks and their phases
DECKS = {"sample": "sample", "autozero": "autozero", "release": "release", "integrate": "integrate",
         "reset": "reset", "share": "share", "strobe": "reset"}

# charge meters, as deck and (switch, node it feeds) of each half
METERS = {
    "sample_c2": ("sample", ("Xmrv_p", "R2"), ("Xmrv_m", "R4")),
    "sample_c1": ("sample", ("xsref_p", "N1"), ("xsref_m", "N3")),
    "release": ("release", ("Xmsz_p", "SP"), ("Xmsz_m", "SM")),
    "share_cs": ("release", ("xsac_p", "CSP"), ("xsac_m", "CSM")),
    "integrate": ("integrate", ("Xmis_p", "SP"), ("Xmis_m", "SM")),
    "reset": ("reset", ("xscm_p", "N2"), ("xscm_m", "N4")),
    "hold_cs": ("reset", ("xsas_p", "GAP"), ("xsas_m", "GAM")),
    "share": ("share", ("xssh_p", "N1"), ("xssh_m", "N3")),
}

# held nodes, as pairs and the offset of the first from VCM
HELD = [("N1", "N3", VREF_HALF), ("N2", "N4", 0.0), ("OM", "OP", 0.0), ("CAP", "CAM", 0.0),
        ("CSP", "CSM", 0.0), ("GAP", "GAM", 0.0)]
SUMMING = ["R2", "R4", "SP", "SM"]


class BenchError(RuntimeError):
    pass


def split_instance(line):
    tokens = line.split()
    nodes = [token for token in tokens[1:] if "=" not in token]
    params = [token for token in tokens[1:] if "=" in token]
    return tokens[0], nodes[:-1], nodes[-1], params


def cap_size(netlist, instance):
    for line in subcircuit(netlist, "integrator")[1]:
        name, _, model, params = split_instance(line)
        if name.lower() == instance and model == "cap_cmim":
            return " ".join(p for p in params if p.split("=")[0] in ("w", "l"))
    raise BenchError(f"no capacitor {instance} in the integrator")


def storage_units(netlist):
    """The capacitors of CSP, the storage node of the positive half."""
    units = [split_instance(line)[0].lower() for line in subcircuit(netlist, "integrator")[1]
             if split_instance(line)[2] == "cap_cmim" and split_instance(line)[1][0].upper() == "CSP"]
    if not units:
        raise BenchError("no storage capacitor on CSP in the integrator")
    return units


def cap_area(netlist, instance):
    size = dict(p.split("=") for p in cap_size(netlist, instance).split())
    return spice_number(size["w"]) * spice_number(size["l"])


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    number, suffix = re.match(r"^([-+0-9.eE]+)([a-zA-Z]?)", text).groups()
    return float(number) * scale.get(suffix.lower(), 1.0)


def level(node, phase):
    upper = node.upper()
    if upper in ("VREFP", "VREFM"):
        return VCM + (VREF_HALF if upper == "VREFP" else -VREF_HALF)
    for plus, minus, offset in HELD:
        if upper in (plus, minus):
            sign = 1 if upper == plus else -1
            if phase == "share" and upper in ("N1", "N2", "N3", "N4"):
                return VCM + sign * VREF_HALF / 2
            return VCM + sign * offset if phase == "sample" else VCM
    return VCM


def integrator_network(netlist, phase, inserts):
    """Integrator core with each switch in its state of the phase.

    An on bootstrapped switch is its main device with the gate held at the
    source level plus AVDD, because the boost capacitor has no DC state.
    """
    ports, body = subcircuit(netlist, "integrator")
    main = next(line for line in subcircuit(netlist, "sw_boot")[1] if line.lower().startswith("xmmain"))
    main_params = " ".join(split_instance(main)[3])
    top = {port.lower(): port.lower() for port in ports}
    top.update({"avss": "0", "avdd": "avdd", "fbp": "outp", "fbm": "outm"})
    enables = PHASES[phase]
    moved = {(name.lower(), node.lower()) for _, (name, node), _ in inserts}
    out = []
    for line in body:
        name, nodes, model, params = split_instance(line)
        nodes = [top.get(node.lower(), node.lower()) for node in nodes]
        wired = [f"{node}_{name.lower()}" if (name.lower(), node) in moved else node for node in nodes]

        # set bootstrapped switches
        if model == "sw_boot":
            gate = "0"
            if nodes[2].upper() in enables:
                gate = f"g_{name.lower()}"
                out.append(f"V{gate} {gate} 0 {{{level(nodes[0], phase):.4f}+vdd}}")
            out.append(f"{name} {wired[0]} {gate} {wired[1]} 0 sg13_lv_nmos {main_params}")
            continue

        # Park switches only leak here, about 1 nA at 105 C, which would drag
        # the held nodes through the DC-level resistors, so leave them out.
        if model == "sg13_lv_nmos" and nodes[1].upper() == "PARK":
            continue

        # set plain switches
        if model == "sg13_lv_nmos" and nodes[1].upper().startswith("S_"):
            wired[1] = "dvdd" if nodes[1].upper() in enables else "0"
        out.append(" ".join([name] + wired + [model] + params))

    for source, (name, node), value in inserts:
        node = top.get(node.lower(), node.lower())
        out.append(f"{source} {node}_{name.lower()} {node} {value}")
    return out


def definers(phase):
    """Noiseless resistors that give floating capacitor nodes a DC level.

    Outside autozero the OTA has no DC feedback, so each auxiliary gate is
    tied to the opposite output through a noiseless follower, as autozero
    leaves it. The follower's low-pass keeps the output noise off the gate.
    """
    out = []
    servo = phase not in ("sample", "autozero")
    for plus, minus, _ in HELD:
        for node in (plus, minus):
            name = node.lower()
            if servo and name in ("gap", "gam"):
                output = "outm" if name == "gap" else "outp"
                out += [f"Eservo_{name} servo_in_{name} 0 {output} 0 1",
                        f"Rservo_{name} servo_in_{name} servo_lp_{name} 1e6 noisy=0",
                        f"Cservo_{name} servo_lp_{name} 0 1",
                        f"Ebuffer_{name} servo_{name} 0 servo_lp_{name} 0 1",
                        f"Rdef_{name} {name} servo_{name} {DEFINER_OHM:g} noisy=0"]
                continue
            out += [f"Vdef_{name} def_{name} 0 {level(node, phase):.4f}",
                    f"Rdef_{name} {name} def_{name} {DEFINER_OHM:g} noisy=0"]
    for node in SUMMING:
        out.append(f"Rdef_{node.lower()} {node.lower()} vcmi {DEFINER_OHM:g} noisy=0")
    return out


def noise_runs(event, probe):
    lines = ["", f"* {event}"]
    for band, (start, stop) in BANDS.items():
        lines += [f"noise {probe} vvcm dec {POINTS} {start:g} {stop:g} 1",
                  f'echo "noise_run {event} {band}"',
                  "print all",
                  "destroy"]
    return lines


def spectrum_run(event, probe):
    """Density of every source from F_START up, for the weighting of the integrations.

    It runs first in its deck, because ngspice numbers plots on, and noise1
    names the first spectrum only.
    """
    return ["", f"* {event} density",
            f"noise {probe} vvcm dec {POINTS} {noisesum.F_START:g} {F_HIGH:g} 1",
            "setplot noise1",
            "set filetype=ascii",
            f"write {event}_spectrum.raw",
            "destroy all"]


def operating_point_checks(name):
    return ["let op_outcm = (v(outp) + v(outm))/2 - v(vcm)",
            "let op_outdiff = v(outp) - v(outm)",
            "let op_sumcm = (v(sp) + v(sm))/2 - v(vcmi)",
            "let op_auxcm = (v(gap) + v(gam))/2 - v(vcm)",
            f'echo "measure op_outcm_{name} $&op_outcm"',
            f'echo "measure op_outdiff_{name} $&op_outdiff"',
            f'echo "measure op_sumcm_{name} $&op_sumcm"',
            f'echo "measure op_auxcm_{name} $&op_auxcm"']


def strobe_runs(tint):
    """Hold output noise as the comparator sees it.

    The comparator integrates its input for tint, so the density is weighted
    by sinc^2(pi f tint), as in the comparator's own estimate.
    """
    return ["", "* filtered output noise in hold, as the comparator sees it",
            f"noise v(filtp,filtm) vvcm dec {POINTS} {F_LOW:g} {F_HIGH:g} 1",
            'echo "noise_run strobe all"',
            "print all",
            "setplot noise1",
            "let f = frequency",
            "let density = onoise_spectrum*onoise_spectrum",
            f"let arg = pi*f*{tint:.6e}",
            "let weighted = density*(sin(arg)/arg)*(sin(arg)/arg)",
            "let n = length(f)",
            "let total = 0",
            "let i = 0",
            "while i < n - 1",
            "  let total = total + 0.5*(weighted[i] + weighted[i + 1])*(f[i + 1] - f[i])",
            "  let i = i + 1",
            "end",
            'echo "measure strobe_variance $&total"']


def deck(name, netlist, header, cells, tint):
    phase = DECKS[name]
    meters = [(event, spec) for event, spec in METERS.items() if spec[0] == name]
    inserts = []
    for event, (_, plus, minus) in meters:
        inserts += [(f"Vam_{event}_p", plus, "0"), (f"Vam_{event}_m", minus, "0")]
    if name == "autozero":
        inserts += [("Vinj_p", ("Xmsz_p", "SP"), "dc 0 ac 0.5"),
                    ("Vinj_m", ("Xmsz_m", "SM"), "dc 0 ac 0.5 180")]

    # add supplies, bias and board levels
    lines = [f"* noise, {name} deck in the {phase} phase",
             f".include {header}",
             f".include {cells}",
             "",
             "* more Newton iterations, without which the operating point falls back to a transient one",
             ".option itl1=1000",
             "",
             "* supplies and bias",
             "VDD avdd 0 {vdd}",
             "VDDD dvdd 0 {dvdd}",
             "Vpd pd 0 0",
             "xbias pd vcmi ibp_ota ibn_ota ibp_cmfb avdd 0 bias",
             "",
             "* board levels, noiseless because the board's noise is not the ADC's"]
    for node, value in [("vcm", VCM), ("vrefp", VCM + VREF_HALF), ("vrefm", VCM - VREF_HALF),
                        ("vinp", VCM), ("vinm", VCM)]:
        source = f"dc {value:.4f} ac 1" if node == "vcm" else f"{value:.4f}"
        lines += [f"V{node} {node}_board 0 {source}", f"R{node} {node}_board {node} 50 noisy=0"]

    # place the core, its load and DC levels
    lines += ["", "* comparator filter and comparator load in reset", "xfilt outp outm filtp filtm 0 cmpfilter",
              "xcmp filtm filtp 0 dec decb avdd 0 dvdd 0 comparator",
              "", "* integrator core"]
    lines += integrator_network(netlist, phase, inserts)
    lines += ["", "* DC levels of floating nodes"] + definers(phase)
    guesses = [f"v({node.lower()})={level(node, phase):.4f}" for pair in HELD for node in pair[:2]]
    guesses += [f"v({node.lower()})={VCMI:.4f}" for node in SUMMING] + [f"v({node})={VCM}" for node in ("outp", "outm", "filtp", "filtm")]
    lines += ["", "* starting guesses, without which the ss operating point can fail",
              ".nodeset " + " ".join(guesses)]

    # add charge meters
    if meters:
        lines += ["", "* differential charge meters on an ideal capacitor"]
    for event, _ in meters:
        lines += [f"Fam_{event}_p 0 meter_{event} Vam_{event}_p 1",
                  f"Fam_{event}_m meter_{event} 0 Vam_{event}_m 1",
                  f"Cmeter_{event} meter_{event} 0 {METER_FARAD:g}",
                  f"Rmeter_{event} meter_{event} 0 1e10 noisy=0"]

    # add lone capacitors for this corner's values
    lines += ["", "* lone capacitors",
              "Vtest_unit test_unit 0 dc 0 ac 1",
              f"Xtest_unit test_unit 0 cap_cmim {cap_size(netlist, 'xc2')} m=1"]
    if name == "release":
        lines += ["Inode_p 0 csp dc 0 ac 1",
                  "Inode_m 0 csm dc 0 ac 1 180",
                  "Vtest_ca test_ca 0 dc 0 ac 1",
                  f"Xtest_ca test_ca 0 cap_cmim {cap_size(netlist, 'xca_p')} m=1",
                  "Vtest_cs test_cs 0 dc 0 ac 1"]
        lines += [f"Xtest_cs{k} test_cs 0 cap_cmim {cap_size(netlist, name)} m=1"
                  for k, name in enumerate(storage_units(netlist), 1)]

    # check the operating point, measure capacitances
    saved = ["v(outp)", "v(outm)", "v(sp)", "v(sm)", "v(gap)", "v(gam)", "v(vcm)", "v(vcmi)", "i(vtest_unit)"]
    if name == "release":
        saved += ["v(csp)", "i(vtest_ca)", "i(vtest_cs)"]
    if name == "autozero":
        saved += ["v(xca_p.1)", "v(xca_m.1)"]
    lines += ["", ".control", "save " + " ".join(saved), "op"] + operating_point_checks(name)
    lines += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
              f"let w = 2*pi*{AC_HZ:g}",
              "let c_unit = abs(imag(i(vtest_unit)))/w",
              f'echo "measure c_unit_{name} $&c_unit"']
    if name == "release":
        lines += ["let c_node = -1/(w*imag(v(csp)))",
                  "let c_ca = abs(imag(i(vtest_ca)))/w",
                  "let c_cs = abs(imag(i(vtest_cs)))/w",
                  'echo "measure c_node $&c_node"',
                  'echo "measure c_ca $&c_ca"',
                  'echo "measure c_cs $&c_cs"']
    lines.append("destroy")

    # measure the gain from CA to the summing node
    if name == "autozero":
        lines += ["ac lin 1 100 100",
                  "let aux_ratio = 1/mag(v(xca_p.1) - v(xca_m.1))",
                  'echo "measure aux_ratio $&aux_ratio"',
                  "destroy"]

    # sweep the noise, which saves nothing under a save list
    lines.append("save all")
    if name == "integrate":
        lines += spectrum_run("integrate", "v(meter_integrate)")
    for event, _ in meters:
        lines += noise_runs(event, f"v(meter_{event})")
    if name == "autozero":
        lines += noise_runs("autozero", "v(xca_p.1,xca_m.1)")
    if name == "strobe":
        lines += strobe_runs(tint)
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def comparator_deck(header, cells):
    text = (ROOT / "benches" / "comparator_noise.sp").read_text().splitlines()
    body = [line for line in text[1:] if line.strip().lower() != ".end"]
    return "\n".join(["* noise, comparator deck", f".include {header}", f".include {cells}"]
                     + body + [".end", ""])


def run_deck(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    print(f"noise: running the {name} deck", file=sys.stderr)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    lowered = output.lower()
    if result.returncode != 0 or "aborted" in lowered or "error" in lowered or "transient op" in lowered:
        raise BenchError(f"ngspice failed on the {name} deck, see {log}")
    if "using klu" in lowered:
        raise BenchError(f"the {name} deck ran on KLU, which breaks .noise")
    return output


def printed(text, name):
    match = re.search(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError(f"the comparator deck printed no {name}")
    return noisesum.parse_value(match.group(1), name)


def check_operating_points(measures):
    for name in DECKS:
        limits = {"op_outcm": 0.05, "op_outdiff": 0.01, "op_sumcm": 0.05, "op_auxcm": 0.05}
        for key, limit in limits.items():
            value = noisesum.measure(measures, f"{key}_{name}")
            if abs(value) > limit:
                raise BenchError(f"{name} deck: {key} is {value:.4f} V, beyond {limit} V")


def poly_resistors(netlist):
    found = {"rppd": [], "rhigh": []}
    for cell in ("ota", "cmfb", "bias"):
        for line in subcircuit(netlist, cell)[1]:
            name, _, model, _ = split_instance(line)
            if model in found:
                found[model].append(f".x{cell}.{name.lower()}.")
    return found


def filter_resistors(netlist):
    """Noise paths of the comparator filter's resistors, as schematic or extracted instances."""
    return [f".xfilt.{split_instance(line)[0].lower()}." for line in subcircuit(netlist, "cmpfilter")[1]
            if split_instance(line)[2] == "rppd"]


def check_sources(runs, netlist):
    """Refuse silent poly resistors and conducting switches without noise."""
    integrate = runs[("integrate", "high")]
    for kind, paths in poly_resistors(netlist).items():
        if not paths:
            continue
        loudest = max(paths, key=integrate.find)
        value = integrate.find(loudest) ** 0.5
        if value <= 0.0:
            raise BenchError(f"no {kind} resistor makes noise in the integrate deck")
        print(f"noise: {kind} resistor {loudest.strip('.')} gives {value * 1e6:.2f} uV on the integrate meter",
              file=sys.stderr)
    strobe = runs[("strobe", "all")]
    resistors = filter_resistors(netlist)
    if not resistors or max(strobe.find(path) for path in resistors) <= 0.0:
        raise BenchError("the comparator filter's resistors make no noise in the strobe deck")
    for event, (_, plus, minus) in METERS.items():
        run = runs[(event, "high")]
        for switch, _ in (plus, minus):
            if run.find(f".{switch.lower()}.") <= 0.0:
                raise BenchError(f"{event}: conducting switch {switch} reads no noise")


def events(runs, measures, netlist, strobe_variance, comparator_uv, folder):
    """Variance of each single event at the input."""
    bands = tuple(BANDS)
    switch = noisesum.is_switch
    amplifier = noisesum.is_amplifier

    # A meter reads its charge over METER_FARAD, and that charge over C2 is
    # the input-referred voltage. The CS-side meters refer to their own node.
    def meter(event, select, farad=None):
        deck_name = METERS[event][0]
        scale = (METER_FARAD / (farad or noisesum.measure(measures, f"c_unit_{deck_name}"))) ** 2
        found = noisesum.band_variances(runs, event, bands, select)
        return {band: value * scale for band, value in found.items()}

    c_node = noisesum.measure(measures, "c_node")
    c_ca = noisesum.measure(measures, "c_ca")
    c_cs = noisesum.measure(measures, "c_cs")
    gain = cap_area(netlist, "xcintp") / cap_area(netlist, "xc2")
    alpha = 1.0 - c_cs / c_node

    # weight the OTA's charge density over the integrations and the autozero
    raw = folder / "integrate_spectrum.raw"
    if not raw.exists():
        raise BenchError(f"the integrate deck wrote no {raw.name}")
    frequency, density = noisesum.read_spectrum(
        raw.read_text(errors="replace"), lambda name: amplifier(name) and not name.endswith("_spectrum"))
    scale = (METER_FARAD / noisesum.measure(measures, "c_unit_integrate")) ** 2
    return {
        "sample_c2": sum(meter("sample_c2", switch).values()),
        "sample_c1": sum(meter("sample_c1", switch).values()),
        "reset": sum(meter("reset", switch).values()),
        "share": sum(meter("share", switch).values()),
        "release": sum(meter("release", switch).values()),
        "integration_switch": sum(meter("integrate", switch).values()),
        "ota": noisesum.integration_variance(frequency, density * scale, alpha),
        "strobe": strobe_variance * gain ** 2,
        "autozero_ca": sum(noisesum.band_variances(runs, "autozero", bands).values()),
        "share_cs": sum(meter("share_cs", switch, c_node - c_ca).values()),
        "hold_cs": sum(meter("hold_cs", switch, c_cs).values()),
        "aux_ratio": noisesum.measure(measures, "aux_ratio"),
        "alpha": alpha,
        "comparator": (comparator_uv * 1e-6 * gain) ** 2,
    }


def estimate(folder, header, cells):
    """Run every deck and return the shares in V rms, with the capacitances that scale them."""
    # The estimate rewrites the schematic's switches into each phase's states, so it
    # reads the integrator from its schematic netlist, ahead of any drawn core in the cells.
    schematic = ROOT / "build" / "xschem" / "integrator.spice"
    if not schematic.exists():
        raise BenchError(f"no schematic netlist {schematic}, run make netlists")
    netlist = schematic.read_text() + "\n" + Path(cells).read_text()

    # run the comparator first, for its integration time
    comparator_log = run_deck(folder, "comparator", comparator_deck(header, cells))
    comparator_uv = printed(comparator_log, "comparator_uv")
    tint = printed(comparator_log, "tint_ns") * 1e-9

    # run one deck a phase
    runs = {}
    measures = {}
    for name in DECKS:
        found, measured = noisesum.read_log(run_deck(folder, name, deck(name, netlist, header, cells, tint)))
        runs.update(found)
        measures.update(measured)
    check_operating_points(measures)
    check_sources(runs, netlist)

    # weigh and sum the shares
    single = events(runs, measures, netlist, noisesum.measure(measures, "strobe_variance"), comparator_uv, folder)
    values = noisesum.shares(single)
    values.update({
        "alpha": single["alpha"],
        "aux_ratio": single["aux_ratio"],
        "comparator_uv": comparator_uv,
        "c_unit_f": noisesum.measure(measures, "c_unit_integrate"),
        "int_ratio": cap_area(netlist, "xcintp") / cap_area(netlist, "xc2"),
    })
    return values


def main():
    print("noise: estimate from .noise of each switching event at its phase's operating point, "
          "on the integrator's schematic, not from a transient noise run", file=sys.stderr)
    try:
        values = estimate(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                          os.environ["SIGNOFF_NETLIST"])
    except (BenchError, NetlistError, noisesum.NoiseOutputError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    shares = {name: values[name] for name in noisesum.SHARES}
    print(f"noise: averaging fraction {values['alpha']:.4f}, auxiliary ratio {values['aux_ratio']:.4f}, "
          f"largest share {noisesum.largest(shares)}", file=sys.stderr)
    print(f"averaging_fraction = {values['alpha']:.4f}")
    for name in noisesum.SHARES:
        if name != "comparator":
            print(f"share_{name}_uv = {values[name] * 1e6:.2f}")
    print(f"comparator_uv = {values['comparator'] * 1e6:.2f}")
    print(f"total_uv = {noisesum.total(shares) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
