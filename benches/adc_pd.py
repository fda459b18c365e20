#!/usr/bin/env python3
# Power-down current bench

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import adcbench  # noqa: E402
import adcmeas  # noqa: E402
from spicetext import NetlistError, subcircuit  # noqa: E402

PROBES = ["i(vavdd)", "i(vdvdd)"]
ROOT = Path(__file__).resolve().parent.parent
HARNESS_PORTS = ["avdd", "0", "dvdd", "0", "vinp", "vinm", "vrefp", "vrefm", "vcm", "clk", "pd"]


def bootstrapped_switches(cells_text, schematic_text, analog_text):
    """Gate and both sides of the main device of every bootstrapped switch, as probe names.

    cells_text holds the integrator that the run simulates, as a schematic with sw_boot
    instances or as the flat extracted core. The switches and their sides come from the
    integrator's schematic, which the extracted core matched in LVS. A switch's gate net is
    x/gate in the schematic and x_gate in the flat core, and each probed net must be there.
    """
    analog_ports, analog_body = subcircuit(analog_text, "adc_analog")
    core_ports, core_body = subcircuit(cells_text, "integrator")
    _, schematic_body = subcircuit(schematic_text, "integrator")
    analog_ports = [port.lower() for port in analog_ports]
    core_ports = [port.lower() for port in core_ports]
    core_line = next(line.split() for line in analog_body if line.split()[0].lower() == "xint")
    core_nodes = [t.lower() for t in core_line[1:1 + len(core_ports)]]
    flat = not any(tokens[-1].lower() == "sw_boot" for tokens in (line.split() for line in core_body))
    nets = {token.lower() for line in core_body for token in line.split()[1:]}

    # follow a net of the core up to the harness
    def path(net):
        net = net.lower()
        if net not in core_ports:
            if net not in nets:
                raise adcmeas.MeasurementError(f"the integrator that the run simulates has no net {net}")
            return f"xadc.xint.{net}"
        upper = core_nodes[core_ports.index(net)]
        if upper == "avss":
            return "0"
        if upper in analog_ports:
            return HARNESS_PORTS[analog_ports.index(upper)]
        return f"xadc.{upper}"

    switches = {}
    for tokens in (line.split() for line in schematic_body):
        if tokens[-1].lower() == "sw_boot":
            name = tokens[0].lower()
            gate = path(f"{name}_gate") if flat else f"xadc.xint.{name}.gate"
            switches[name] = (gate, path(tokens[1]), path(tokens[2]))
    if not switches:
        raise adcmeas.MeasurementError("no bootstrapped switch in the integrator")
    return switches


def main():
    sources = "\n".join([
        f"vin_p vinp_s 0 {adcbench.VCM + 0.25:.6f}",
        f"vin_m vinm_s 0 {adcbench.VCM - 0.25:.6f}",
        "vpd pd_s 0 {dvdd}",
    ])
    try:
        switches = bootstrapped_switches(Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                                         (ROOT / "build" / "xschem" / "integrator.spice").read_text(),
                                         (ROOT / "netlist" / "adc_analog.spice").read_text())
        nodes = sorted({node for triple in switches.values() for node in triple if node != "0"})
        columns = adcbench.run("adc_pd", sources, 3000.0, PROBES + nodes)
        iavdd = -adcbench.average(columns, "i(vavdd)", 1000.0, 3000.0)
        idvdd = -adcbench.average(columns, "i(vdvdd)", 1000.0, 3000.0)
        vgs, worst = adcmeas.largest_gate_source(columns, switches, 1000e-9, 3000e-9)
    except (adcbench.SimulationError, adcmeas.MeasurementError, NetlistError, OSError) as error:
        print(f"adc_pd: {error}", file=sys.stderr)
        return 1

    # the clock keeps running, so DVDD carries the phase generator's clock gates
    print(f"iavdd_ua = {abs(iavdd) * 1e6:.4f}")
    print(f"idvdd_ua = {abs(idvdd) * 1e6:.4f}")
    print(f"adc_pd: largest gate-source voltage of a bootstrapped switch in power-down on {worst}", file=sys.stderr)
    print(f"switch_vgs_max_v = {vgs:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
