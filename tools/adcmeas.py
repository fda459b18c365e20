# ADC measurements

import math

import numpy as np

BITS = 10
FULL_SCALE_V = 1.04
LSB_V = FULL_SCALE_V / 2**BITS
MID_CODE = 2 ** (BITS - 1)


class MeasurementError(ValueError):
    pass


def read_columns(path, names):
    """Read an ngspice wrdata file into named columns (time first)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: empty or not finite")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def strobe_windows(time, strobe, threshold):
    """Return (start, end) times of each high pulse of a strobe."""
    high = strobe > threshold
    edges = np.diff(high.astype(int))
    rises = time[1:][edges == 1]
    falls = time[1:][edges == -1]
    windows = []
    for start in rises:
        later = falls[falls > start]
        if len(later):
            windows.append((start, later[0]))
    return windows


def codes_at_strobes(time, bits, strobe, threshold):
    """Decode the output word in the middle of every strobe pulse; bits are MSB first."""
    if len(bits) != BITS:
        raise MeasurementError(f"{len(bits)} bit columns, expected {BITS}")
    codes = []
    for start, end in strobe_windows(time, strobe, threshold):
        middle = 0.5 * (start + end)
        code = 0
        for bit in bits:
            level = np.interp(middle, time, bit)
            if abs(level - threshold) < 0.2 * threshold:
                raise MeasurementError(f"bit level {level:.3f} V undecided at {middle:.3e} s")
            code = 2 * code + int(level > threshold)
        codes.append(code)
    return codes


def line_fit(inputs, codes):
    """Least-squares straight line through (input, code): returns intercept and slope."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(codes, dtype=float)
    if x.shape != y.shape or x.size < 3:
        raise MeasurementError("need three or more input and code pairs of equal count")
    if np.ptp(x) == 0:
        raise MeasurementError("inputs do not span a range")
    slope, intercept = np.polyfit(x, y, 1)
    return intercept, slope


def inl_lsb(inputs, codes):
    """Largest distance of a code from the straight-line fit, in LSB."""
    intercept, slope = line_fit(inputs, codes)
    residual = np.asarray(codes, dtype=float) - (intercept + slope * np.asarray(inputs, dtype=float))
    return float(np.max(np.abs(residual)))


def gain_error_pct(inputs, codes):
    """Slope of the fit against the ideal 1/LSB, in percent."""
    _, slope = line_fit(inputs, codes)
    return float((slope * LSB_V - 1.0) * 100.0)


def offset_lsb(inputs, codes):
    """Fit at zero input against the ideal transition point between codes 511 and 512."""
    intercept, _ = line_fit(inputs, codes)
    return float(intercept - (MID_CODE - 0.5))


def worst_magnitude(values):
    """The entry of largest magnitude, keeping its sign."""
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasurementError("no finite values to pick the worst from")
    return max(values, key=abs)


def ideal_code(vin):
    """Code of an ideal converter for a differential input in volts."""
    code = math.floor(vin / LSB_V) + MID_CODE
    return min(max(code, 0), 2**BITS - 1)
