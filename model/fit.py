import math

import numpy as np

BOLTZMANN_OVER_CHARGE = 8.617333262e-5

# share of the settled current at which a start-up is timed, in the decks and in the model's lags
START_SHARE = 0.9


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


def divider_caps(ratio, resistance, response, frequency):
    """Capacitance across the divider's upper part and from fb to gnd, from fb's complex response to vout.

    With the upper conductance Gt = 1 / ((1 - ratio) R), the lower Gb = 1 / (ratio R) and s = j w,
    fb / vout = (Gt + s Cff) / (Gt + Gb + s (Cff + Cfb)), whose real and imaginary parts give the two.
    """
    omega = 2 * math.pi * frequency
    upper = 1 / ((1 - ratio) * resistance)
    total = upper + 1 / (ratio * resistance)
    real, imaginary = response.real, response.imag
    if imaginary == 0:
        raise FitError("fb's response to vout has no imaginary part, so no capacitance can be read")
    capacitance = (real * total - upper) / (imaginary * omega)
    feedforward = (imaginary * total + real * omega * capacitance) / omega
    feedback = capacitance - feedforward

    # a capacitance below -1 fF is no rounding
    if feedforward < -1e-15 or feedback < -1e-15:
        raise FitError(f"the divider's capacitances {feedforward:.3g} and {feedback:.3g} F are negative")
    return max(feedforward, 0.0), max(feedback, 0.0)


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

    # Leakage far below the load range sits on the simulator's rounding, so only currents from a tenth
    # of low up are read; there each curve must rise.
    read = (current_short >= 0.1 * low) & (current_long >= 0.1 * low)
    drive, current_short, current_long = drive[read], current_short[read], current_long[read]
    if len(drive) < 3 or np.any(np.diff(current_short) <= 0) or np.any(np.diff(current_long) <= 0):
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
    # a sample at exactly zero counts with the positive side, so that it is crossed once, not twice or never
    negative = y < 0
    changes = np.nonzero(negative[:-1] != negative[1:])[0]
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


def sense_drain(vout, floor, width):
    """Drain of the copy's sense device: vout, held smoothly above floor by its cascode."""
    return vout + width * softplus((floor - vout) / width)


def sense_share(drive, supply, vout, floor, pass_parameters, thermal):
    """Current of the sense device against the pass device's at the same gate drive, before the copy ratio.

    The sense device is the pass device scaled down, with its drain at sense_drain, as model/ldo.va writes it.
    """
    k, threshold, slope, dibl = (pass_parameters[name] for name in ("pass_k", "pass_threshold", "pass_slope", "pass_dibl"))
    drain = sense_drain(vout, floor, 2 * slope * thermal)
    sense = pass_current(drive, supply - drain, k, threshold, slope, dibl, thermal)
    main = pass_current(drive, supply - vout, k, threshold, slope, dibl, thermal)
    return sense / main


def fit_sense_floor(drive, supply, vout_low, vout_high, measured, pass_parameters, thermal):
    """Floor of the sense device's drain from the copy's drop with the output near gnd.

    measured is the copy's share of the pass current with the output at vout_low over its share at
    vout_high, at the same gate drives; the floor is found on a shrinking grid from gnd to vout_high.
    """
    drive = np.asarray(drive, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if len(drive) < 3 or np.any(measured <= 0):
        raise FitError("the copy's drop near gnd needs three or more positive points")
    logged = np.log(measured)

    def error(floor):
        low = sense_share(drive, supply, vout_low, floor, pass_parameters, thermal)
        high = sense_share(drive, supply, vout_high, floor, pass_parameters, thermal)
        return float(np.sum((np.log(low / high) - logged) ** 2))

    low, high = 0.0, vout_high
    for _ in range(6):
        grid = np.linspace(low, high, 41)
        best = float(grid[int(np.argmin([error(value) for value in grid]))])
        span = (high - low) / 10
        low, high = max(0.0, best - span), min(vout_high, best + span)
    if best <= vout_low or best >= vout_high:
        raise FitError(f"the sense device's drain floor {best:.3g} V lies outside {vout_low} to {vout_high} V")
    return best


def clamped_copy(current, ratio, clamp, sharpness):
    """Copy of the pass current as model/ldo.va writes it: current / ratio, clamped smoothly at clamp."""
    raw = np.maximum(np.asarray(current, dtype=float), 0) / ratio
    return raw / (1 + (raw / clamp) ** sharpness) ** (1 / sharpness)


def fit_copy(pass_current, copy, low=50e-6, high=6e-3):
    """Ratio, clamp and sharpness of the copy against the pass current, fitted on log current.

    Only pass currents from low to high take part, the load range and the clamp beyond it. The
    ratio comes first from the points whose copy lies under a tenth of the largest, where the clamp
    does not act; the clamp and its sharpness then follow on a shrinking grid.
    """
    pass_current = np.asarray(pass_current, dtype=float)
    copy = np.asarray(copy, dtype=float)
    used = (pass_current >= low) & (pass_current <= high)
    if used.sum() < 10:
        raise FitError(f"only {used.sum()} points of the copy curve lie between {low} and {high} A")
    order = np.argsort(pass_current[used])
    pass_current, copy = pass_current[used][order], copy[used][order]
    if np.any(copy <= 0):
        raise FitError("the copy is not positive over the load range")
    largest = float(copy.max())
    linear = copy < 0.1 * largest
    if linear.sum() < 3:
        raise FitError("fewer than three points of the copy lie under a tenth of its clamp")
    logged = np.log(copy)

    def error(ratio, clamp, sharpness):
        return float(np.sum((np.log(clamped_copy(pass_current, ratio, clamp, sharpness)) - logged) ** 2))

    ratio = float(np.exp(np.mean(np.log(pass_current[linear] / copy[linear]))))
    if pass_current[-1] / copy[-1] < 1.25 * ratio:
        raise FitError("the copy does not reach a clamp over the load range")
    clamp_range = (math.log(0.5 * largest), math.log(2 * largest))
    sharpness_range = (1.0, 20.0)
    ratio_range = (math.log(0.8 * ratio), math.log(1.25 * ratio))
    best = None
    for _ in range(6):
        for log_ratio in np.linspace(*ratio_range, 11):
            for log_clamp in np.linspace(*clamp_range, 21):
                for sharpness in np.linspace(*sharpness_range, 21):
                    value = error(math.exp(log_ratio), math.exp(log_clamp), sharpness)
                    if best is None or value < best[0]:
                        best = (value, log_ratio, log_clamp, sharpness)
        _, log_ratio, log_clamp, sharpness = best
        ratio_span = (ratio_range[1] - ratio_range[0]) / 5
        clamp_span = (clamp_range[1] - clamp_range[0]) / 10
        sharpness_span = (sharpness_range[1] - sharpness_range[0]) / 10
        ratio_range = (log_ratio - ratio_span, log_ratio + ratio_span)
        clamp_range = (log_clamp - clamp_span, log_clamp + clamp_span)
        sharpness_range = (max(1.0, sharpness - sharpness_span), sharpness + sharpness_span)
    _, log_ratio, log_clamp, sharpness = best
    return {"copy_ratio": math.exp(log_ratio), "copy_clamp": math.exp(log_clamp), "copy_sharpness": float(sharpness)}


def fit_share(current, part, used):
    """Median share of part in current over the points used."""
    current = np.asarray(current, dtype=float)[used]
    part = np.asarray(part, dtype=float)[used]
    if len(current) < 3:
        raise FitError(f"only {len(current)} points to read a share from")
    if np.any(current <= 0):
        raise FitError("a current that the share is read against is not positive")
    return float(np.median(part / current))


def fit_switch(x, y, top):
    """Edge and width of a sink that falls from top to nothing as x rises, in the tanh form of model/ldo.va.

    The edge is where y crosses half of top, and the width comes from the crossings of a quarter and
    three quarters, (x at 1/4 less x at 3/4) / (2 atanh 1/2). A switch sharper than the sweep's
    step takes the step as its width, since the sweep cannot tell it narrower.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if top <= 0:
        raise FitError(f"the sink's largest current {top} is not positive")
    if not (y[0] > 0.9 * top and y[-1] < 0.1 * top):
        raise FitError("the sink does not fall from its top to nothing across the sweep")
    edge = zero_crossing(x, y - 0.5 * top)
    quarter = zero_crossing(x, y - 0.25 * top)
    three_quarters = zero_crossing(x, y - 0.75 * top)
    step = float(np.max(np.abs(np.diff(x))))
    width = max((quarter - three_quarters) / (2 * math.atanh(0.5)), step)
    return edge, width


def pair_gm(tail, slope, specific_current, thermal):
    """gm of one side of the pair at half the tail, from weak to strong inversion, as model/ldo.va writes it."""
    tail = np.asarray(tail, dtype=float)
    inversion = 0.5 * tail / specific_current
    return 0.5 * tail / (slope * thermal) * 2 / (1 + np.sqrt(1 + 4 * inversion))


def fit_pair(tail, gm, thermal):
    """Slope factor and specific current of the pair from its gm at several tails, fitted on log gm."""
    tail = np.asarray(tail, dtype=float)
    gm = np.asarray(gm, dtype=float)
    if len(tail) < 3 or np.any(tail <= 0) or np.any(gm <= 0):
        raise FitError("the pair's fit needs three or more positive tails and gm")
    if float(tail.max()) < 4 * float(tail.min()):
        raise FitError("the tails span less than a factor of 4, too little to fit the pair's inversion")
    logged = np.log(gm)

    def residual(log_specific):
        shape = np.log(pair_gm(tail, 1.0, math.exp(log_specific), thermal))
        log_inverse_slope = float(np.mean(logged - shape))
        return float(np.sum((logged - shape - log_inverse_slope) ** 2)), log_inverse_slope

    low, high = math.log(1e-3 * float(tail.min())), math.log(1e3 * float(tail.max()))
    for _ in range(8):
        grid = np.linspace(low, high, 41)
        errors = [residual(value)[0] for value in grid]
        best = float(grid[int(np.argmin(errors))])
        span = (high - low) / 10
        low, high = best - span, best + span
    _, log_inverse_slope = residual(best)
    return {"pair_slope": math.exp(-log_inverse_slope), "pair_specific_current": math.exp(best)}


def fit_power_law(x, y, reference):
    """y at x = reference and the exponent of y against x, a straight line in log against log."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or np.any(x <= 0) or np.any(y <= 0):
        raise FitError("a power law needs two or more positive points")
    exponent, intercept = np.polyfit(np.log(x), np.log(y), 1)
    return float(math.exp(intercept + exponent * math.log(reference))), float(exponent)


def lag_from_rise(rise_time, share=START_SHARE):
    """Time constant of a first-order lag that reaches share of its final value in rise_time."""
    if rise_time <= 0:
        raise FitError(f"rise time {rise_time} is not positive")
    return rise_time / -math.log(1 - share)


def delay_and_lag(half_time, start_time, share=START_SHARE):
    """Delay and time constant of a first-order lag that starts after the delay and passes half its
    final value at half_time and share of it at start_time, both timed from the same edge.

    A rise that is no later at its half than a lag from the edge needs no delay, and the lag alone
    is then fitted to start_time.
    """
    if half_time <= 0 or start_time <= half_time:
        raise FitError(f"a rise through half at {half_time} and through {share} at {start_time} does not rise after its edge")
    lag = (start_time - half_time) / math.log(0.5 / (1 - share))
    delay = half_time - lag * math.log(2)
    if delay <= 0:
        return 0.0, lag_from_rise(start_time, share)
    return delay, lag


def fit_foldback(volts, currents, anchor_volts, anchor_current, supply):
    """Change of the held current per volt of output, as a share of the current at the anchor, and the
    worst distance of the points from that straight line, in per cent of each point's current.

    The line passes through the anchor, whose current is the model's limit. It must stay above a
    tenth of that current from gnd to the supply, where the model uses it.
    """
    volts = np.asarray(volts, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(volts) < 3 or np.any(currents <= 0) or anchor_current <= 0:
        raise FitError("the held current needs three or more positive points")
    if float(volts.max() - volts.min()) < 0.3:
        raise FitError(f"the held outputs span only {float(volts.max() - volts.min()):.3g} V")
    offsets = volts - anchor_volts
    slope = float(np.sum(offsets * (currents - anchor_current)) / np.sum(offsets**2))
    foldback = slope / anchor_current
    for at in (0.0, supply):
        if 1 + foldback * (at - anchor_volts) < 0.1:
            raise FitError(f"a held current of {anchor_current:.3g} A changing by {100 * foldback:.3g} % per volt "
                           f"falls under a tenth of itself at {at} V")
    line = anchor_current * (1 + foldback * offsets)
    return foldback, 100 * float(np.max(np.abs(line / currents - 1)))


def share_at(time, lag):
    """Share of its final value that a first-order lag of time constant lag reaches at time."""
    if time <= 0 or lag <= 0:
        raise FitError(f"time {time} and lag {lag} must both be positive")
    return 1 - math.exp(-time / lag)


def signed_error_pct(model, transistors):
    """Error of the model against the transistors, in per cent of the transistors' figure."""
    if transistors == 0:
        raise FitError("the transistors' figure is zero, so no relative error exists")
    return 100 * (model - transistors) / transistors


def level_switch_point(node, sink, top):
    """Level voltage at which the boost's sink is half of top, and the width of the switch in volts,
    from a sweep of the level current that pulls the level node down through the boost's inverter.

    The sink rises with the level voltage. The width comes from the voltages at a quarter and three
    quarters of top, (v at 3/4 less v at 1/4) / (2 atanh 1/2); a switch sharper than the sweep's
    step in voltage across it takes that step as its width.
    """
    node = np.asarray(node, dtype=float)
    sink = np.asarray(sink, dtype=float)
    if top <= 0:
        raise FitError(f"the sink's largest current {top} is not positive")
    if len(node) != len(sink) or len(node) < 3:
        raise FitError("the level sweep needs three or more points of voltage and sink")
    order = np.argsort(node)
    node, sink = node[order], sink[order]
    if not (sink[0] < 0.1 * top and sink[-1] > 0.9 * top):
        raise FitError("the sink does not rise from nothing to its top across the level sweep")
    threshold = zero_crossing(node, sink - 0.5 * top)
    quarter = zero_crossing(node, sink - 0.25 * top)
    three_quarters = zero_crossing(node, sink - 0.75 * top)

    # the sweep's resolution is the voltage step across the switch, from below a quarter to above three quarters
    first = max(int(np.searchsorted(node, quarter)) - 1, 0)
    last = min(int(np.searchsorted(node, three_quarters)), len(node) - 1)
    step = float(np.max(np.diff(node[first:last + 1])))
    width = max((three_quarters - quarter) / (2 * math.atanh(0.5)), step)
    return threshold, width


def first_time_below(time, signal, level, after):
    """First time later than after at which signal falls below level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    below = np.nonzero((time > after) & (signal < level))[0]
    if len(below) == 0 or below[0] == 0:
        raise FitError(f"the signal does not fall below {level:.4g} after {after:.4g} s")
    index = below[0]
    return float(time[index - 1] + (level - signal[index - 1]) * (time[index] - time[index - 1])
                 / (signal[index] - signal[index - 1]))


def fit_release_delay(crossed, released):
    """Lag through which the boost's switch sees the level voltage, from the time at which the level,
    falling at a steady rate from time 0, crosses the threshold and the later time of the release.

    A lag of d behind a ramp that starts at 0 crosses at t where t - d (1 - exp(-t / d)) is the ramp's
    own crossing time; the switch then acts at once, so t is the release.
    """
    if crossed <= 0 or released <= crossed:
        raise FitError(f"a release at {released:.4g} s does not follow the threshold's crossing at {crossed:.4g} s")

    def crossing(delay):
        return released - delay * (1 - math.exp(-released / delay))

    # the lagged crossing falls from the release towards 0 as the lag grows, so the lag is bracketed
    low, high = 1e-6 * (released - crossed), 1e3 * released
    if crossing(high) > crossed:
        raise FitError(f"no lag delays a crossing at {crossed:.4g} s to {released:.4g} s")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if crossing(middle) > crossed:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def exponential_integral_excess(x, terms=60):
    """Ein(x), the integral of (exp(u) - 1) / u from 0 to x, by its series x^n / (n n!)."""
    total, term = 0.0, 1.0
    for n in range(1, terms + 1):
        term *= x / n
        total += term / n
    return total


def fit_kick(peak, charge):
    """Kick and lag of the bump that an edge of the boost's sink couples into iboost, from the sink's peak
    over its settled current and the charge that the bump adds, in seconds of the settled current.

    In model/ldo.va the sink is its settled current times exp(kick exp(-t / kick_lag)) after a turn-on,
    so the peak is exp(kick) and the charge kick_lag Ein(kick).
    """
    if peak <= 1 or charge <= 0:
        raise FitError(f"a bump of peak {peak:.4g} and charge {charge:.4g} s is no kick")
    kick = math.log(peak)
    return kick, charge / exponential_integral_excess(kick)


def logistic(x):
    return 0.5 * (1 + np.tanh(0.5 * np.asarray(x, dtype=float)))


def gate_source_capacitance(drive, off, edge, width, middle, middle_drive):
    """Gate-source capacitance of the pass device against gate drive, as model/ldo.va writes it: from
    off, with the channel absent, along a logistic of the drive about edge, through middle at middle_drive."""
    share = logistic((np.asarray(drive, dtype=float) - edge) / width)
    return off + (middle - off) * share / logistic((middle_drive - edge) / width)


def fit_gate_capacitance(drive, total, drain, middle, middle_drive, reach=0.15):
    """The off value, edge and width of the gate-source capacitance of gate_source_capacitance, from the
    gate's whole capacitance against drive less the gate-drain part that the model holds at the middle
    load, over the drives from 0 to reach past the middle load's.

    For each edge and width the curve is linear in the off value, which follows by least squares;
    the edge and width come from a grid. A curve that the logistic cannot pass through the middle
    load's value with a positive off value fails.
    """
    drive = np.asarray(drive, dtype=float)
    target = np.asarray(total, dtype=float) - drain
    used = (drive >= 0) & (drive <= middle_drive + reach)
    if used.sum() < 6:
        raise FitError(f"only {used.sum()} points of the gate capacitance lie between no drive and {middle_drive + reach:.3g} V")
    drive, target = drive[used], target[used]
    if np.any(target <= 0) or middle <= 0:
        raise FitError("the gate's capacitance less its gate-drain part is not positive")

    best = None
    for width in np.geomspace(0.01, 0.5, 40):
        for edge in np.arange(0, middle_drive + 0.5, 0.005):
            at_middle = float(logistic((middle_drive - edge) / width))
            if at_middle < 0.02:
                continue
            rise = logistic((drive - edge) / width) / at_middle
            off_part = 1 - rise
            denominator = float(np.sum(off_part**2))
            if denominator <= 0:
                continue
            off = float(np.sum(off_part * (target - middle * rise)) / denominator)
            if off <= 0:
                continue
            error = float(np.sum((off_part * off + middle * rise - target) ** 2))
            if best is None or error < best[0]:
                best = (error, off, float(edge), float(width))
    if best is None:
        raise FitError("no logistic passes through the middle load's gate capacitance with a positive off value")
    _, off, edge, width = best
    return {"pass_gate_source_cap_off": off, "pass_gate_edge": edge, "pass_gate_edge_width": width,
            "pass_gate_cap_drive": float(middle_drive)}
