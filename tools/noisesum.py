# Input-referred noise of the integrator ADC

import math
import re

import numpy as np

BITS = 10
INTEGRATIONS = BITS
BOLTZMANN = 1.380649e-23
CLOCK_HZ = 12e6
BIT_PERIOD = 2.0 / CLOCK_HZ
SAMPLE_PERIOD = 24.0 / CLOCK_HZ
F_START = 100.0

trapezoid = getattr(np, "trapezoid", None) or np.trapz

MARKER = re.compile(r"^noise_run (\S+) (\S+)\s*$")
TOTAL = re.compile(r"^(onoise_total\S*(?: [^=]*?)?)\s+=\s+(\S+)\s*$")
MEASURE = re.compile(r"^measure (\S+) (\S+)\s*$")
AMPLIFIER_BLOCKS = ("xota", "xcmfb", "xbias", "xcmp")

# single events, as variances in V^2 at the input, except the CA and CS
# events on the auxiliary gate and the two ratios
EVENTS = ("sample_c2", "sample_c1", "reset", "share", "release", "integration_switch",
          "ota", "strobe", "autozero_ca", "share_cs", "hold_cs",
          "aux_ratio", "alpha", "comparator")
SHARES = ("sampling", "resets", "release", "integration", "ota", "strobe", "autozero", "comparator")


class NoiseOutputError(ValueError):
    pass


def ktc_uv(capacitance, temp_c):
    return 1e6 * math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def largest(shares):
    """Name of the largest of a dict of shares, the first name on a tie."""
    return max(sorted(shares), key=lambda name: shares[name])


def halving_tail(shares):
    """Variance weight of a charge error on C1 that the next shares pass on.

    Share j hands 2^-j of the error to the step of its bit, whose sign is
    independent of the others, so the variances add as 4^-j. This is the
    average over codes. A full-scale code, whose signs all agree, raises the
    C1 terms from about 1/3 to about 1.
    """
    return sum(4.0 ** -j for j in range(1, shares + 1))


def sampling_variance(c2_charge, c1_charge, bits=BITS):
    """C2's sample enters bit 1 whole and C1's sample enters the later bits halved."""
    return c2_charge + c1_charge * halving_tail(bits - 1)


def reset_variance(per_reset, bits=BITS):
    """The reset charge of C2 in bit k splits in half at the share.

    One half goes with C2 into the step of bit k and the other stays on C1,
    so a reset weighs (1 + tail(bits - k)) / 4.
    """
    return per_reset * sum((1.0 + halving_tail(bits - k)) / 4.0 for k in range(2, bits + 1))


def share_variance(per_share, bits=BITS):
    """The share moves a charge off C2 whole and onto C1, which passes it on halved."""
    return per_share * sum(1.0 + halving_tail(bits - k) for k in range(2, bits + 1))


def integration_kernel(frequency, integrations=INTEGRATIONS, period=BIT_PERIOD):
    """Power gain of a sum of equal samples taken one bit period apart.

    Its value is integrations^2 at DC, its first null lies at
    1/(integrations * period), and its average over 1/period is integrations.
    """
    f = np.asarray(frequency, dtype=float)
    x = np.pi * f * period
    small = np.abs(np.sin(x)) < 1e-9
    safe = np.where(small, 1.0, np.sin(x))
    kernel = (np.sin(integrations * x) / safe) ** 2
    return np.where(small, float(integrations) ** 2, kernel)


def autozero_highpass(frequency, alpha, period=SAMPLE_PERIOD):
    """Power gain of the error left by the averaging autozero.

    The correction follows y[n] = (1 - alpha) y[n-1] + alpha x[n], so the
    error x - y sees 1 - alpha / (1 - (1 - alpha) z^-1), zero at DC. Above
    half the sample rate the gain is taken as 1, because the images of the
    sampled noise belong to the stored residual, which its own share counts.
    """
    if not 0.0 < alpha <= 1.0:
        raise ValueError(f"averaging fraction {alpha} is outside (0, 1]")
    f = np.asarray(frequency, dtype=float)
    z_inverse = np.exp(-2j * np.pi * f * period)
    gain = np.abs(1.0 - alpha / (1.0 - (1.0 - alpha) * z_inverse)) ** 2
    return np.where(f <= 0.5 / period, gain, 1.0)


def integration_variance(frequency, density, alpha, integrations=INTEGRATIONS,
                         period=BIT_PERIOD, start=F_START, points=200000):
    """OTA charge noise summed over the integrations of one conversion.

    density is the one-sided power density of the charge that one
    integration leaves, on the frequency grid of a .noise sweep. It is
    interpolated in log-log onto a fine grid, weighted by the kernel and
    the autozero's high-pass, and integrated from start. Above 20 / period
    the kernel is replaced by its average, integrations.
    """
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 2:
        raise NoiseOutputError("noise density and frequency differ in length or are too short")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))) or np.any(s < 0.0) or np.any(np.diff(f) <= 0.0):
        raise NoiseOutputError("noise density is negative, not finite or not on a rising grid")
    if f[0] > start * 1.0001:
        raise NoiseOutputError(f"noise density starts at {f[0]:g} Hz, above {start:g} Hz")
    floor = max(s.max() * 1e-30, 1e-300)

    def interpolate(grid):
        return np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(s, floor))))

    corner = min(20.0 / period, f[-1])
    fine = np.geomspace(start, corner, points)
    weighted = interpolate(fine) * integration_kernel(fine, integrations, period) * autozero_highpass(fine, alpha)
    total = trapezoid(weighted, fine)
    if f[-1] > corner:
        upper = f[f > corner]
        coarse = np.concatenate(([corner], upper))
        total += integrations * trapezoid(interpolate(coarse) * autozero_highpass(coarse, alpha), coarse)
    return float(total)


def read_spectrum(text, select):
    """Frequency and summed density of the selected sources, from an ngspice ascii raw file of noise1."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseOutputError("noise spectrum file has no readable header") from None
    numbers = " ".join(lines[values:]).split()
    if len(numbers) != points * (count + 1):
        raise NoiseOutputError(f"noise spectrum file holds {len(numbers)} numbers, not {points * (count + 1)}")
    try:
        table = np.array([float(x) for x in numbers]).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise NoiseOutputError("noise spectrum file holds a value that is not a number") from None
    if names[0] != "frequency":
        raise NoiseOutputError("noise spectrum file does not start with frequency")
    # keep one vector a device, its own, which is the sum of its sources
    listed = set(names[1:])
    children = {name for name in listed for other in listed if name.startswith(other + "_")}
    leaves = [k for k, name in enumerate(names) if k > 0 and name not in children and not name.endswith("noise_spectrum")]
    if "onoise_spectrum" in names:
        total = table[:, names.index("onoise_spectrum")] ** 2
        summed = (table[:, leaves] ** 2).sum(axis=1)
        if np.any(np.abs(summed - total) > 0.02 * total + 1e-300):
            raise NoiseOutputError("noise spectrum sources do not sum to onoise_spectrum")
    chosen = [k for k in leaves if select(names[k])]
    if not chosen:
        raise NoiseOutputError("noise spectrum file lists none of the selected sources")
    density = (table[:, chosen] ** 2).sum(axis=1)
    return table[:, 0], density


def stored_variance(sampled, alpha, increments=0.0):
    """Settled variance of the averaged correction on CS.

    Every conversion keeps 1 - alpha of the old value, adds alpha of the new
    CA sample and adds the charge-sharing errors (increments). With alpha =
    CA/(CA + CS) and no increments this is CA/(2 CS + CA) of the sample.
    """
    if not 0.0 < alpha <= 1.0:
        raise ValueError(f"averaging fraction {alpha} is outside (0, 1]")
    return (alpha * alpha * sampled + increments) / (alpha * (2.0 - alpha))


def autozero_variance(stored, aux_ratio, additions=INTEGRATIONS + 1):
    """The stored correction, referred to the summing node and added at every transfer.

    It reaches the summing node scaled by aux_ratio, stays constant over a
    conversion and enters at the release and at every integration, so its
    amplitude adds.
    """
    return stored * aux_ratio ** 2 * additions ** 2


def shares(events):
    """Every share in V rms at the input, from single-event variances."""
    missing = [name for name in EVENTS if name not in events]
    if missing:
        raise NoiseOutputError(f"missing events: {', '.join(missing)}")
    for name, value in events.items():
        if not math.isfinite(value) or value < 0.0:
            raise NoiseOutputError(f"event {name} is {value}")
    stored = stored_variance(events["autozero_ca"], events["alpha"],
                             events["share_cs"] + events["hold_cs"])
    variances = {
        "sampling": sampling_variance(events["sample_c2"], events["sample_c1"]),
        "resets": reset_variance(events["reset"]) + share_variance(events["share"]),
        "release": events["release"],
        "integration": INTEGRATIONS * events["integration_switch"],
        "ota": events["ota"],
        "strobe": events["strobe"],
        "autozero": autozero_variance(stored, events["aux_ratio"]),
        "comparator": events["comparator"],
    }
    return {name: math.sqrt(variances[name]) for name in SHARES}


def total(share_values):
    return rss(share_values[name] for name in SHARES)


def device_path(name):
    """Instance path of a noise source, such as xota.xminp for onoise_total_n.xota.xminp.nsg13_lv_pmos_idid."""
    for prefix in ("onoise_total_", "onoise_"):
        if name.startswith(prefix):
            source = name[len(prefix):]
            break
    else:
        source = name
    parts = source.split(".")
    if len(parts) < 3:
        return source
    return ".".join(parts[1:-1])


def is_amplifier(name):
    return device_path(name).split(".")[0].lower() in AMPLIFIER_BLOCKS


def is_switch(name):
    return not is_amplifier(name)


class NoiseRun:
    """Integrated output noise of one .noise sweep, with ngspice's list of sources."""

    def __init__(self, label, band, entries):
        self.label = label
        self.band = band
        totals = [value for name, value in entries if name == "onoise_total"]
        if len(totals) != 1:
            raise NoiseOutputError(f"{label} {band}: {len(totals)} onoise_total lines")
        self.total = totals[0]

        # keep the leaves: a device's own line repeats the sum of its sources
        names = {name for name, _ in entries if name != "onoise_total"}
        parents = {name for name in names for other in names if other.startswith(name + "_")}
        self.sources = [(name, value) for name, value in entries
                        if name != "onoise_total" and name not in parents]
        if not self.sources:
            raise NoiseOutputError(f"{label} {band}: no noise sources listed")

        # refuse negative, missing or inconsistent noise
        for name, value in [("onoise_total", self.total)] + self.sources:
            if not math.isfinite(value) or value < 0.0:
                raise NoiseOutputError(f"{label} {band}: {name} reads {value}")
        summed = sum(value * value for _, value in self.sources)
        if abs(summed - self.total ** 2) > 0.02 * self.total ** 2 + 1e-30:
            raise NoiseOutputError(
                f"{label} {band}: sources sum to {math.sqrt(summed):.4g} V, total is {self.total:.4g} V")

    def variance(self, select=None):
        if select is None:
            return self.total ** 2
        return sum(value * value for name, value in self.sources if select(name))

    def find(self, fragment):
        """Sum of the variances of sources whose names contain fragment."""
        return sum(value * value for name, value in self.sources if fragment in name)


def parse_value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise NoiseOutputError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise NoiseOutputError(f"{where}: {text!r} is not finite")
    return value


def read_log(text):
    """Noise runs keyed by (label, band), and measures keyed by name, from one ngspice log."""
    runs = {}
    measures = {}
    current = None
    entries = []

    def close():
        if current is not None:
            runs[current] = NoiseRun(current[0], current[1], entries)

    for line in text.splitlines():
        line = line.strip()
        marker = MARKER.match(line)
        if marker:
            close()
            current = marker.groups()
            if current in runs:
                raise NoiseOutputError(f"{current[0]} {current[1]} appears twice")
            entries = []
            continue
        measure = MEASURE.match(line)
        if measure:
            name, value = measure.groups()
            measures[name] = parse_value(value, name)
            continue
        found = TOTAL.match(line)
        if found and current is not None:
            name, value = found.groups()
            entries.append((name, parse_value(value, f"{current[0]} {name}")))
    close()
    return runs, measures


def band_variances(runs, label, bands, select=None):
    """Variance of each band of one output, refusing a missing band."""
    found = {}
    for band in bands:
        if (label, band) not in runs:
            raise NoiseOutputError(f"no {band} run of {label}")
        found[band] = runs[(label, band)].variance(select)
    return found


def measure(measures, name):
    if name not in measures:
        raise NoiseOutputError(f"no measure {name}")
    return measures[name]
