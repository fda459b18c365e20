# Behavioural model of the integrator SAR ADC

import json
import math

import numpy as np

BITS = 10
CODES = 1 << BITS
MIDSCALE = CODES // 2
INTEGRATIONS = BITS
FULL_SCALE_V = 0.5
BOLTZMANN = 1.380649e-23

# name: (lowest, highest)
PARAMETERS = {
    "temperature_k": (150.0, 500.0),
    "vref_span_v": (0.05, 2.0),
    "c_unit_f": (1e-15, 1e-9),
    "c_int_f": (1e-15, 1e-9),
    "c_sum_f": (0.0, 1e-9),
    "ota_gain": (10.0, 1e12),
    "settling_error": (0.0, 0.5),
    "share_ratio_p": (0.4, 0.6),
    "share_ratio_m": (0.4, 0.6),
    "residual_offset_v": (-0.1, 0.1),
    "comparator_offset_v": (-0.2, 0.2),
    "comparator_noise_v": (0.0, 0.05),
    "ota_noise_integration_v": (0.0, 0.05),
    "ota_noise_strobe_v": (0.0, 0.05),
    "autozero_noise_v": (0.0, 0.05),
}


class ParameterError(ValueError):
    pass


def check_params(raw, where="parameters"):
    """Validated copy of a parameter dict, with every value a float."""
    if not isinstance(raw, dict):
        raise ParameterError(f"{where}: expected an object of named values, got {type(raw).__name__}")
    missing = [name for name in PARAMETERS if name not in raw]
    if missing:
        raise ParameterError(f"{where}: missing {', '.join(missing)}")
    unknown = sorted(name for name in raw if name not in PARAMETERS)
    if unknown:
        raise ParameterError(f"{where}: unknown {', '.join(unknown)}")

    params = {}
    for name, (low, high) in PARAMETERS.items():
        value = raw[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{where}: {name} is {value!r}, not a number")
        value = float(value)
        if not math.isfinite(value):
            raise ParameterError(f"{where}: {name} is {value}, not finite")
        if not low <= value <= high:
            raise ParameterError(f"{where}: {name} = {value:g} lies outside {low:g} to {high:g}")
        params[name] = value
    return params


def load_params(path):
    try:
        with open(path) as handle:
            raw = json.load(handle)
    except OSError as error:
        raise ParameterError(f"cannot read parameter file {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not valid JSON ({error.msg}, line {error.lineno})") from None
    return check_params(raw, str(path))


def lsb_v(params):
    return 2.0 * params["vref_span_v"] / CODES


def ideal_codes(params, inputs):
    vin = np.asarray(inputs, dtype=float)
    return np.clip(np.floor(vin / lsb_v(params)).astype(np.int64) + MIDSCALE, 0, CODES - 1)


def decide(level):
    """Comparator: a one for a positive (or zero) differential level."""
    return level >= 0.0


class Draws:
    """Gaussian draws in a fixed order, or zeros when noise is off."""

    def __init__(self, seed, count, noise):
        self.rng = np.random.default_rng(seed)
        self.count = count
        self.noise = noise

    def normal(self, rms):
        if not self.noise:
            return np.zeros(self.count)
        return rms * self.rng.standard_normal(self.count)


class Half:
    """One side of the integrator: C1 (C3), C2 (C4), CINT and its summing node."""

    def __init__(self, params, sign, reference, sample, offset):
        self.cu = params["c_unit_f"]
        self.cint = params["c_int_f"]
        self.csum = params["c_sum_f"]
        self.gain = params["ota_gain"]
        self.ratio = params[f"share_ratio_{sign}"]
        self.c1 = reference
        self.c2 = sample
        self.offset = offset
        self.charge = np.zeros_like(sample)

    def output(self):
        """OTA output in hold, from the summing node's charge."""
        hold = self.cint + self.csum
        return (hold * self.offset - self.charge) / (self.cint + hold / self.gain)

    def integrate(self, level, amplifier_noise, settling):
        """Move a unit capacitor's charge onto CINT through the summing node.

        The left plate falls from level to VCM while the right plate joins
        the node, which the OTA holds at offset + noise - vout/A. The part of
        the charge that has not settled stays on the capacitor and is lost.
        """
        node = self.cint + self.csum + self.cu
        virtual = self.offset + amplifier_noise
        vout = (node * virtual - self.charge + self.cu * level) / (self.cint + node / self.gain)
        vx = virtual - vout / self.gain
        settled = (self.cint + self.csum) * vx - self.cint * vout
        self.charge = self.charge + (1.0 - settling) * (settled - self.charge)

    def share(self, reset_noise, loop_charge):
        """Share C1 with the freshly reset C2, then open the loop with its own kT/C."""
        level = self.ratio * self.c1 + (1.0 - self.ratio) * reset_noise
        self.c1 = level + loop_charge / self.cu
        self.c2 = level - loop_charge / self.cu


def convert(params, inputs, seed=0, noise=True):
    """Codes of a list of differential input voltages, one conversion each."""
    params = check_params(params)
    vin = np.asarray(inputs, dtype=float).ravel()
    if vin.size == 0:
        raise ValueError("no input voltages to convert")
    if not np.all(np.isfinite(vin)):
        raise ValueError("an input voltage is not finite")
    draws = Draws(seed, vin.size, noise)

    cu = params["c_unit_f"]
    cint = params["c_int_f"]
    ktc = math.sqrt(BOLTZMANN * params["temperature_k"] / cu)
    share_ktc = math.sqrt(BOLTZMANN * params["temperature_k"] * cu / 2.0)
    half_rms = 1.0 / math.sqrt(2.0)
    to_output = cu / cint

    # The autozero share is the frozen error summed over the release and every
    # integration, so a single draw at the node is that share over the count.
    additions = (cint + params["c_sum_f"] + INTEGRATIONS * cu) / cu
    frozen = draws.normal(params["autozero_noise_v"] / additions)
    node_offset = 0.5 * (params["residual_offset_v"] + frozen)
    ota_event = params["ota_noise_integration_v"] / math.sqrt(INTEGRATIONS)

    # sample references and input
    span = 0.5 * params["vref_span_v"]
    plus = Half(params, "p", span + draws.normal(ktc), 0.5 * vin + draws.normal(ktc), node_offset)
    minus = Half(params, "m", -span + draws.normal(ktc), -0.5 * vin + draws.normal(ktc), -node_offset)

    # The input integrates for two clocks, more than twice as long as a step,
    # so its settling error is taken as the square of a step's.
    step_error = params["settling_error"]
    plus.integrate(plus.c2, draws.normal(ota_event * half_rms), step_error ** 2)
    minus.integrate(minus.c2, draws.normal(ota_event * half_rms), step_error ** 2)

    code = np.zeros(vin.size, dtype=np.int64)
    for bit in range(1, BITS + 1):

        # strobe the comparator
        level = plus.output() - minus.output()
        level = level + draws.normal(params["ota_noise_strobe_v"] * to_output)
        level = level + params["comparator_offset_v"] + draws.normal(params["comparator_noise_v"])
        decision = decide(level)
        code |= decision.astype(np.int64) << (BITS - bit)
        if bit == BITS:
            break

        # reset C2 and share C1 with it
        plus.share(draws.normal(ktc), draws.normal(share_ktc))
        minus.share(draws.normal(ktc), draws.normal(share_ktc))

        # integrate against the last decision, crossing the halves for a negative step
        to_plus = np.where(decision, minus.c2, plus.c2)
        to_minus = np.where(decision, plus.c2, minus.c2)
        plus.integrate(to_plus, draws.normal(ota_event * half_rms), step_error)
        minus.integrate(to_minus, draws.normal(ota_event * half_rms), step_error)

    return code
