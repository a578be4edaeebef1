import math

import numpy as np

BOLTZMANN_OVER_CHARGE = 8.617333262e-5


class FitError(RuntimeError):
    """A curve cannot give the parameter that is asked of it."""


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (celsius + 273.15)


def softplus(x):
    return np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))


def pass_current(drive, source_drain, k, threshold, slope, dibl, thermal):
    """Pass device current as model/ldo.va writes it, without the limit."""
    width = 2 * slope * thermal
    threshold = threshold - dibl * source_drain
    forward = width * softplus((drive - threshold) / width)
    reverse = width * softplus((drive - threshold - slope * source_drain) / width)
    return k * (forward**2 - reverse**2)


def fit_pass(drive, current, source_drain, thermal, dibl=0.0, low=50e-6, high=6e-3):
    """k, threshold and slope of the exponential-to-square-law pass current, fitted on log current.

    Only points from low to high take part: the load range, where the loop works. Below it the
    fit reads low (15 % at 7.5 uA at tt), which moves only the gate voltage at no load.
    """
    drive = np.asarray(drive, dtype=float)
    current = np.asarray(current, dtype=float)
    used = (current >= low) & (current <= high)
    if used.sum() < 10:
        raise FitError(f"only {used.sum()} points of the pass curve lie between {low} and {high} A")
    drive = drive[used]
    logged = np.log(current[used])

    def residual(threshold, slope):
        shape = pass_current(drive, source_drain, 1.0, threshold, slope, dibl, thermal)
        if np.any(shape <= 0):
            return math.inf, 0.0
        difference = logged - np.log(shape)
        log_k = difference.mean()
        return float(np.sum((difference - log_k) ** 2)), log_k

    # grid over threshold and slope, shrunk round the best point; k follows in closed form
    threshold_range = (0.0, 2.0)
    slope_range = (1.0, 3.0)
    best = None
    for _ in range(6):
        for threshold in np.linspace(*threshold_range, 31):
            for slope in np.linspace(*slope_range, 31):
                error, log_k = residual(threshold, slope)
                if best is None or error < best[0]:
                    best = (error, threshold, slope, log_k)
        _, threshold, slope, _ = best
        threshold_span = (threshold_range[1] - threshold_range[0]) / 10
        slope_span = (slope_range[1] - slope_range[0]) / 10
        threshold_range = (threshold - threshold_span, threshold + threshold_span)
        slope_range = (max(1.0, slope - slope_span), slope + slope_span)

    error, threshold, slope, log_k = best
    return {"pass_k": math.exp(log_k), "pass_threshold": threshold, "pass_slope": slope}


def fit_dibl(drive, current_short, current_long, source_drain_short, source_drain_long, low=0.5e-3, high=2e-3):
    """Threshold lowering per volt of drain voltage, from two curves against the same gate drives.

    At each current of the load range the longer drain voltage needs less gate drive; the
    difference over the drain voltages' difference is the lowering.
    """
    drive = np.asarray(drive, dtype=float)
    current_short = np.asarray(current_short, dtype=float)
    current_long = np.asarray(current_long, dtype=float)
    order = np.argsort(drive)
    drive, current_short, current_long = drive[order], current_short[order], current_long[order]
    if np.any(np.diff(current_short) <= 0) or np.any(np.diff(current_long) <= 0):
        raise FitError("a pass curve does not rise with gate drive")
    currents = np.geomspace(low, high, 9)
    if currents[-1] > min(current_short[-1], current_long[-1]) or currents[0] < max(current_short[0], current_long[0]):
        raise FitError("the pass curves do not span the load range")
    log_short, log_long = np.log(current_short), np.log(current_long)
    shifts = [np.interp(math.log(value), log_short, drive) - np.interp(math.log(value), log_long, drive) for value in currents]
    return float(np.median(shifts) / (source_drain_long - source_drain_short))


def zero_crossing(x, y):
    """x at the one place where y changes sign, by linear interpolation."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    signs = np.sign(y)
    changes = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    if len(changes) != 1:
        raise FitError(f"the curve crosses zero {len(changes)} times, not once")
    index = changes[0]
    return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))


def slope_at(x, y, at, half_width):
    """Least-squares slope of y against x over at +- half_width."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    used = np.abs(x - at) <= half_width
    if used.sum() < 3:
        raise FitError(f"fewer than three points within {half_width} of {at}")
    return float(np.polyfit(x[used], y[used], 1)[0])


def fit_amplifier_input(feedback, current, reference, tail):
    """gm and input offset from the output current against the feedback input.

    The offset is where the current crosses zero; gm is the slope there, taken over a span that
    the tail current keeps linear (a tenth of tail / gm).
    """
    offset_at = zero_crossing(feedback, current)
    step = abs(float(feedback[1]) - float(feedback[0]))
    rough = slope_at(feedback, current, offset_at, 3 * step)
    if rough <= 0:
        raise FitError("the amplifier's current falls as its feedback input rises")
    half_width = max(3 * step, 0.1 * tail / rough)
    gm = slope_at(feedback, current, offset_at, half_width)
    return gm, offset_at - reference


def fit_output_resistance(gate, current):
    """Output resistance from the current against the gate voltage; the current falls as the gate rises."""
    slope = float(np.polyfit(np.asarray(gate, dtype=float), np.asarray(current, dtype=float), 1)[0])
    if slope >= 0:
        raise FitError("the amplifier's output current rises with its output voltage")
    return -1 / slope


def mirror_response(frequency, pole):
    """Half the signal direct, half through the mirror's pole."""
    return 0.5 + 0.5 / (1 + 1j * np.asarray(frequency) / pole)


def fit_mirror_pole(frequency, response):
    """Mirror pole of the amplifier's transconductance against frequency, on a shrinking log grid."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    normalised = response / response[0]

    def error(pole):
        return float(np.sum(np.abs(normalised - mirror_response(frequency, pole)) ** 2))

    low, high = math.log10(frequency[0]), math.log10(frequency[-1]) + 1
    for _ in range(6):
        grid = np.linspace(low, high, 41)
        errors = [error(10**value) for value in grid]
        best = grid[int(np.argmin(errors))]
        span = (high - low) / 10
        low, high = best - span, best + span
    pole = 10**best
    if pole <= frequency[0] or pole >= 10 * frequency[-1]:
        raise FitError(f"mirror pole {pole:.3g} Hz lies outside the swept frequencies")
    return pole


def lag_from_rise(rise_time, share=0.9):
    """Time constant of a first-order lag that reaches share of its final value in rise_time."""
    if rise_time <= 0:
        raise FitError(f"rise time {rise_time} is not positive")
    return rise_time / -math.log(1 - share)


def signed_error_pct(model, transistors):
    """Error of the model against the transistors, in per cent of the transistors' figure."""
    if transistors == 0:
        raise FitError("the transistors' figure is zero, so no relative error exists")
    return 100 * (model - transistors) / transistors
