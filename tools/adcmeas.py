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


def relaxation_fixed_point(values, min_values=4, max_residual=0.05):
    """Fixed point and per-step fraction of a geometric relaxation.

    Fits the step v[n+1] - v[n] = -a (v[n] - fixed) by least squares over consecutive values and
    returns (fixed, a). The relaxation must converge (0 < a < 2), the fitted a must stand well
    clear of its own standard error, and the residual of the fit must stay below max_residual
    of the largest step.
    """
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size < min_values:
        raise MeasurementError(f"{v.size} values, a relaxation fit needs {min_values} or more")
    if not np.all(np.isfinite(v)):
        raise MeasurementError("a value of the relaxation is not finite")
    level, step = v[:-1], np.diff(v)
    if np.ptp(level) == 0 or np.max(np.abs(step)) == 0:
        raise MeasurementError("the values do not move, so no relaxation can be fitted")

    # least squares of the step against the level
    design = np.column_stack([level, np.ones_like(level)])
    (slope, intercept), *_ = np.linalg.lstsq(design, step, rcond=None)
    fraction = -slope
    residual = step - design @ np.array([slope, intercept])
    if not 0.0 < fraction < 2.0:
        raise MeasurementError(f"the steps give a fraction of {fraction:.4g} per step, which does not converge")

    # the fraction must be resolved by the data, not by their noise
    spread = np.sum((level - level.mean()) ** 2)
    if step.size > 2:
        error = math.sqrt(np.sum(residual**2) / (step.size - 2) / spread)
        if fraction < 3.0 * error:
            raise MeasurementError(f"the fraction {fraction:.4g} is within three standard errors ({3.0 * error:.2g}) of zero")
    worst = float(np.max(np.abs(residual)))
    if worst > max_residual * float(np.max(np.abs(step))):
        raise MeasurementError(f"the steps are not geometric: a residual of {worst:.3g} against steps up to {np.max(np.abs(step)):.3g}")
    return float(intercept / fraction), float(fraction)


def settled_fraction(time, output, summing, start, end, final, gain=1.0):
    """Step of one integration and the fraction of it delivered when the integration ends.

    output and summing are the differential integrator output and summing nodes. The charge
    left on the sampling capacitor when its switch opens is its capacitance times the summing
    node's distance from its settled value after the hold, so the undelivered share of the step
    is gain (sampling over integrating capacitance) times that distance over the step.
    Returns (step, fraction).
    """
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < end < final <= time[-1]:
        raise MeasurementError(f"integration window {start:.4g} to {end:.4g} s, held to {final:.4g} s, is not inside the record")

    def value(signal, moment):
        return float(np.interp(moment, time, signal))

    step = value(output, final) - value(output, start)
    if step == 0:
        raise MeasurementError(f"no step between {start:.4g} and {final:.4g} s")

    # the summing node jumps with the step's sign when the integration starts
    early = start + 0.05 * (end - start)
    if (value(summing, early) - value(summing, final)) * step <= 0:
        raise MeasurementError(f"the summing node moves against the step of the integration at {start:.4g} s")
    error = value(summing, end) - value(summing, final)
    return step, 1.0 - gain * error / step


def bisect_transition(decide, low, high, steps):
    """Bisect for the input at which decide(input) turns from False to True.

    Returns (below, above, trials): the highest input found False, the lowest found True, and
    every input tried with its result. An end of the range that no step contradicted is tried
    last, so that a transition outside the range fails rather than ending at that end.
    """
    if steps < 1 or not low < high:
        raise MeasurementError(f"a bisection needs one or more steps and low < high, not {steps}, {low}, {high}")
    below, above, trials = low, high, {}
    for _ in range(steps):
        middle = 0.5 * (below + above)
        trials[middle] = bool(decide(middle))
        if trials[middle]:
            above = middle
        else:
            below = middle

    # confirm an end that the steps never moved
    for end, expected in ((low, False), (high, True)):
        if end in (below, above):
            trials[end] = bool(decide(end))
            if trials[end] != expected:
                raise MeasurementError(f"the transition lies outside {low:.6g} to {high:.6g}")
    return below, above, trials


def largest_gate_source(columns, switches, start, end):
    """Largest gate-to-source voltage of any switch between start and end (s).

    switches maps a name to (gate, side_a, side_b) column names, or "0" for
    ground. The source is the lower of the two sides at each time point.
    Returns (volts, name).
    """
    if not switches:
        raise MeasurementError("no switches to judge")
    time = columns["time"]
    window = (time >= start) & (time <= end)
    if not np.any(window):
        raise MeasurementError(f"no time points between {start} and {end}")

    def column(name):
        if name == "0":
            return np.zeros(np.count_nonzero(window))
        if name not in columns:
            raise MeasurementError(f"no column {name}")
        return columns[name][window]

    worst = None
    for name in sorted(switches):
        gate, side_a, side_b = switches[name]
        vgs = float(np.max(column(gate) - np.minimum(column(side_a), column(side_b))))
        if worst is None or vgs > worst[0]:
            worst = (vgs, name)
    return worst
