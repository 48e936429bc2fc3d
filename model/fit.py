"""hiprailbuffer model fit"""

import math

import numpy as np


KEYS = ["a0_db", "f1_hz", "f2_hz", "q2", "f3_hz", "sr_rise_v_per_us", "sr_fall_v_per_us", "out_high_v", "out_low_v",
        "supply_in", "supply_zero_hz", "supply_out", "supply_out_hz", "idd_ua", "pd_current_ua", "wake_delay_us"]


class FitError(Exception):
    pass


def read_columns(path, columns):
    """Read a wrdata file of `columns` numbers a line; fail on anything else."""
    if not path or not _is_file(path):
        raise FitError(f"{path}: no such simulation output")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise FitError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise FitError(f"{path}:{number}: not a number: {line.strip()}") from None
            if not all(math.isfinite(value) for value in values):
                raise FitError(f"{path}:{number}: not finite: {line.strip()}")
            rows.append(values)
    if len(rows) < 3:
        raise FitError(f"{path}: {len(rows)} lines of data")
    return np.array(rows)


def _is_file(path):
    try:
        with open(path):
            return True
    except OSError:
        return False


def complex_response(path):
    """Frequency and complex value from a wrdata file of one complex vector."""
    table = read_columns(path, 3)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError(f"{path}: frequencies do not rise from above 0")
    return frequency, table[:, 1] + 1j * table[:, 2]


def signals(path, count):
    """Sweep and count signals from a wrdata file of count real vectors on one scale."""
    table = read_columns(path, 2 * count)
    for index in range(1, count):
        if not np.array_equal(table[:, 0], table[:, 2 * index]):
            raise FitError(f"{path}: the signals are on different scales")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise FitError(f"{path}: the sweep does not rise")
    return (table[:, 0],) + tuple(table[:, 2 * index + 1] for index in range(count))


def two_signals(path):
    """Sweep and two signals from a wrdata file of two real vectors on one scale."""
    return signals(path, 2)


def open_loop(frequency, a0, f1, f2, q2, f3):
    """A0 / ((1 + s/w1) (1 + s/(q2 w2) + (s/w2)^2) (1 + s/w3)), the model's loop gain."""
    s = 1j * np.asarray(frequency, dtype=float)
    return a0 / ((1 + s / f1) * (1 + s / (q2 * f2) + (s / f2) ** 2) * (1 + s / f3))


def unity_crossing(frequency, response):
    """Last frequency where the gain falls through 1, interpolated in log frequency, as the
    openloop bench takes its unity-gain frequency."""
    magnitude = np.abs(response)
    for index in reversed(range(len(magnitude) - 1)):
        if magnitude[index] >= 1 > magnitude[index + 1]:
            upper, lower = math.log(magnitude[index]), math.log(magnitude[index + 1])
            fraction = upper / (upper - lower)
            return math.exp(math.log(frequency[index])
                            + fraction * math.log(frequency[index + 1] / frequency[index]))
    raise FitError("the open-loop gain never falls through 0 dB")


def phase_margin(frequency, response):
    crossing = unity_crossing(frequency, response)
    phase = np.unwrap(np.angle(response))
    at = np.interp(math.log(crossing), np.log(frequency), phase)
    return 180 + math.degrees(at)


def dominant_pole(frequency, response):
    """A0 and f1 from the first decade of the open-loop sweep.

    There the loop is one pole, so 1/H = (1 + j f/f1) / A0, whose real part gives A0 and whose
    imaginary part rises as f / (A0 f1). This holds whether f1 lies above or below the sweep's
    first point, as long as it is not ten times below it.
    """
    if frequency[0] > 10:
        raise FitError(f"the sweep starts at {frequency[0]:g} Hz, above the dominant pole's range")
    low = frequency <= 10 * frequency[0]
    if np.count_nonzero(low) < 5:
        raise FitError("fewer than 5 points in the first decade of the sweep")
    inverse = 1 / response[low]
    real = float(np.mean(inverse.real))
    slope = float(np.sum(frequency[low] * inverse.imag) / np.sum(frequency[low] ** 2))
    if not (real > 0 and slope > 0) or 1 / real < 10:
        raise FitError(f"the gain at {frequency[0]:g} Hz is {response[0]:.4g}, not a large positive number "
                       "behind one pole")
    a0, f1 = 1 / real, real / slope
    if frequency[0] > 10 * f1:
        raise FitError(f"the sweep starts at {frequency[0]:g} Hz, over ten times the dominant pole at {f1:.3g} Hz")

    # Refuse a first decade that one pole does not follow
    apart = float(np.max(np.abs(np.log(a0 / (1 + 1j * frequency[low] / f1) / response[low]))))
    if apart > 1e-3:
        raise FitError(f"one pole at {f1:.4g} Hz misses the open loop's first decade by {apart:.3g} "
                       "in log gain and phase")
    return a0, f1


def fit_openloop(frequency, response):
    """Fit A0, the dominant pole, a pole pair and a third pole to an open-loop response.

    A0 and f1 come from the sweep's first decade (dominant_pole). f2, q2 and f3 are those that
    best match the complex response from 0.3 to 1.5 times the unity-gain frequency, the band that
    sets the follower's ringing, by a search on a log grid narrowed seven times. q2 is held from
    0.1 to 3, because a sharper pair lies above the band, where the fit cannot tell its sharpness,
    and it rings at the 0.1% level where the transistors do not.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise FitError("the open-loop response has a value that is not finite")
    a0, f1 = dominant_pole(frequency, response)
    crossing = unity_crossing(frequency, response)

    # Fit the pair and the third pole around the unity-gain frequency
    band = (frequency >= crossing * 0.3) & (frequency <= crossing * 1.5)
    if np.count_nonzero(band) < 10:
        raise FitError("too few points around the unity-gain frequency")
    band_frequency, band_response = frequency[band], response[band]

    def costs(x2, xq, x3):
        model = open_loop(band_frequency, a0, f1, np.exp(x2)[:, None, None, None], np.exp(xq)[None, :, None, None],
                          np.exp(x3)[None, None, :, None])
        return np.sum(np.abs(np.log(model / band_response)) ** 2, axis=-1)

    # Search a log grid, then narrow each window about the best point
    q_low, q_high = math.log(0.1), math.log(3)
    centre = [math.log(crossing * 20), (q_low + q_high) / 2, math.log(crossing * 20)]
    half = [math.log(60), (q_high - q_low) / 2, math.log(60)]
    points = [41, 25, 41]
    best = None
    for step in range(8):
        grids = [np.linspace(middle - width, middle + width, count)
                 for middle, width, count in zip(centre, half, points)]
        grids[1] = np.clip(grids[1], q_low, q_high)
        values = costs(*grids)
        index = np.unravel_index(int(np.argmin(values)), values.shape)
        if best is None or values[index] < best[0]:
            best = (float(values[index]),) + tuple(float(grid[position]) for grid, position in zip(grids, index))
        if step == 0 and (index[0] in (0, points[0] - 1) or index[2] in (0, points[2] - 1)):
            raise FitError(f"the pole fit lands on the edge of its search "
                           f"({math.exp(best[1]):.3g} and {math.exp(best[3]):.3g} Hz)")
        centre = list(best[1:])
        half = [width / 3 for width in half]
    f2, q2, f3 = (math.exp(value) for value in best[1:])
    model = open_loop(frequency, a0, f1, f2, q2, f3)

    # Refuse a fit that misses the crossing that sets the follower's settling
    fit_crossing = unity_crossing(frequency, model)
    margin, fit_margin = phase_margin(frequency, response), phase_margin(frequency, model)
    if abs(fit_crossing / crossing - 1) > 0.03 or abs(fit_margin - margin) > 1.5:
        raise FitError(f"the fitted poles miss the response: unity gain at {fit_crossing / 1e6:.3f} "
                       f"against {crossing / 1e6:.3f} MHz, phase margin {fit_margin:.2f} against "
                       f"{margin:.2f} deg")
    return {
        "a0_db": 20 * math.log10(a0),
        "f1_hz": f1,
        "f2_hz": f2,
        "q2": q2,
        "f3_hz": f3,
        "ugf_mhz": crossing / 1e6,
        "pm_deg": margin,
        "fit_ugf_mhz": fit_crossing / 1e6,
        "fit_pm_deg": fit_margin,
        "fit_rms_error": math.sqrt(best[0] / np.count_nonzero(band)),
    }


def closed_loop_supply(frequency, poles, supply):
    """The follower's gain from VDD to OUT with the model's two supply paths.

    The input-referred path is supply_in (1 + s/wz) / (1 + s/w3), and the direct path to OUT is
    supply_out s / (s + wo), so the closed loop gives
    (input path A + direct path) / (1 + A).
    """
    jf = 1j * np.asarray(frequency, dtype=float)
    loop = open_loop(frequency, 10 ** (poles["a0_db"] / 20), poles["f1_hz"], poles["f2_hz"], poles["q2"],
                     poles["f3_hz"])
    into = supply["supply_in"] * (1 + jf / supply["supply_zero_hz"]) / (1 + jf / poles["f3_hz"])
    direct = supply["supply_out"] * jf / (jf + supply["supply_out_hz"])
    return (into * loop + direct) / (1 + loop)


def fit_supply(frequency, response, poles, top_hz=10e6):
    """Fit the model's supply paths to the follower's gain from VDD to OUT, up to top_hz.

    The gain is linear in supply_in and supply_out, so for each pair of corners (the zero,
    either sign, and the direct path's high-pass) they come from least squares on the relative
    error. The corners are searched on a log grid, refined once about the best pair.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency[0] > 10:
        raise FitError(f"the supply sweep starts at {frequency[0]:g} Hz")
    if frequency[-1] < top_hz:
        raise FitError(f"the supply sweep ends below {top_hz:g} Hz")
    if not 0 < abs(response[0]) < 1:
        raise FitError(f"the DC supply gain is {abs(response[0]):g}, not between 0 and 1")
    band = frequency <= top_hz
    count = np.count_nonzero(band)
    target = np.concatenate([np.ones(count), np.zeros(count)])

    def solve(zero, corner):
        unit_in = closed_loop_supply(frequency[band], poles, {"supply_in": 1.0, "supply_zero_hz": zero,
                                                              "supply_out": 0.0, "supply_out_hz": corner})
        unit_out = closed_loop_supply(frequency[band], poles, {"supply_in": 0.0, "supply_zero_hz": zero,
                                                               "supply_out": 1.0, "supply_out_hz": corner})
        basis = [unit_in / response[band], unit_out / response[band]]
        matrix = np.vstack([np.concatenate([part.real, part.imag]) for part in basis]).T
        gains, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        return float(np.sum((matrix @ gains - target) ** 2)), gains

    # Search both signs of the zero and the direct corner on a log grid
    low, high = math.log(1e3), math.log(1e9)
    grid = np.linspace(low, high, 61)
    best = None
    for sign in (1, -1):
        for x_zero in grid:
            for x_corner in grid:
                value, gains = solve(sign * math.exp(x_zero), math.exp(x_corner))
                if best is None or value < best[0]:
                    best = (value, sign, x_zero, x_corner, gains)
    step = grid[1] - grid[0]
    for edge in (best[2], best[3]):
        if min(abs(edge - low), abs(edge - high)) < step / 2:
            raise FitError(f"the supply fit lands on the edge of its search, at {math.exp(edge):.3g} Hz")
    _, sign, x_zero, x_corner, _ = best
    for x_zero_fine in np.linspace(x_zero - step, x_zero + step, 21):
        for x_corner_fine in np.linspace(x_corner - step, x_corner + step, 21):
            value, gains = solve(sign * math.exp(x_zero_fine), math.exp(x_corner_fine))
            if value < best[0]:
                best = (value, sign, x_zero_fine, x_corner_fine, gains)
    value, sign, x_zero, x_corner, gains = best
    result = {"supply_in": float(gains[0]), "supply_zero_hz": sign * math.exp(x_zero),
              "supply_out": float(gains[1]), "supply_out_hz": math.exp(x_corner)}

    # Check the fit where the rows judge the buffer
    for label, point in (("dc", frequency[0]), ("100k", 100e3)):
        index = int(np.argmin(np.abs(np.log(frequency / point))))
        measured = response[index]
        fitted = closed_loop_supply(frequency[index:index + 1], poles, result)[0]
        result[f"psrr_{label}_db"] = -20 * math.log10(abs(measured))
        result[f"fit_psrr_{label}_db"] = -20 * math.log10(abs(fitted))
        apart = math.degrees(abs(np.angle(fitted / measured)))
        if abs(result[f"psrr_{label}_db"] - result[f"fit_psrr_{label}_db"]) > 1 or apart > 10:
            raise FitError(f"the supply fit misses at {frequency[index]:g} Hz: "
                           f"{result[f'fit_psrr_{label}_db']:.2f} dB against "
                           f"{result[f'psrr_{label}_db']:.2f} dB, {apart:.1f} degrees apart")
    return result


def crossing_times(time, signal, level):
    """Times where signal passes level, each with its direction (+1 rising, -1 falling)."""
    above = signal >= level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        found.append((time[index] + fraction * (time[index + 1] - time[index]),
                      1 if above[index + 1] else -1))
    return found


def slew_rates(time, inp, out):
    """Rising and falling slew rates (V/us) of a follower driven by large steps.

    Each edge runs from the input's midpoint crossing to the next one. Its rate is the
    output's mean slope between 20% and 80% of the way from its level at the edge to its
    level at the end, which a slew-limited edge holds and a linear one stays below.
    """
    time = np.asarray(time, dtype=float)
    inp = np.asarray(inp, dtype=float)
    out = np.asarray(out, dtype=float)
    edges = crossing_times(time, inp, (np.max(inp) + np.min(inp)) / 2)
    rates = {}
    for number, (start, direction) in enumerate(edges):
        stop = edges[number + 1][0] if number + 1 < len(edges) else time[-1]
        window = (time >= start) & (time <= stop)
        first, last = np.interp(start, time, out), out[window][-1]
        if (last - first) * direction <= 0:
            raise FitError(f"the output does not follow the input's edge at {start * 1e6:.3f} us")
        low = first + 0.2 * (last - first)
        high = first + 0.8 * (last - first)
        at_low = [t for t, d in crossing_times(time[window], out[window], low) if d == direction]
        at_high = [t for t, d in crossing_times(time[window], out[window], high) if d == direction]
        if not at_low or not at_high:
            raise FitError(f"the output's edge at {start * 1e6:.3f} us has no 20% or 80% point")
        rate = 0.6 * abs(last - first) / (at_high[0] - at_low[0]) / 1e6
        key = "sr_rise_v_per_us" if direction > 0 else "sr_fall_v_per_us"
        if key not in rates:
            rates[key] = rate
    if len(rates) != 2:
        raise FitError("the step run needs a rising and a falling edge")
    return rates


def output_limits(out, vdd):
    """Distance of the swept follower's output from each rail (V)."""
    out = np.asarray(out, dtype=float)
    high, low = vdd - float(np.max(out)), float(np.min(out))
    if not (0 <= high < vdd / 2 and 0 <= low < vdd / 2):
        raise FitError(f"output limits {low:g} V above VSS and {high:g} V below VDD are not sane")
    return {"out_high_v": high, "out_low_v": low}


def checked_wave(*signals, names="time and signals"):
    """Return the signals as float arrays of one length on a rising time axis, the first being time."""
    try:
        arrays = [np.asarray(values, dtype=float) for values in signals]
    except (TypeError, ValueError):
        raise FitError("the wave is not numeric") from None
    if any(values.ndim != 1 or values.shape != arrays[0].shape for values in arrays) or arrays[0].size < 3:
        raise FitError(f"{names} must be equal 1-D arrays of three samples or more")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise FitError("the wave has a value that is not finite")
    if np.any(np.diff(arrays[0]) <= 0):
        raise FitError("time does not increase")
    return arrays


def window_mean(time, values, start, stop):
    """Time-weighted mean of values from start to stop, on an uneven time axis."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise FitError(f"the window {start * 1e6:.4g} to {stop * 1e6:.4g} us is outside the wave")
    inside = (time > start) & (time < stop)
    span = np.concatenate([[start], time[inside], [stop]])
    level = np.interp(span, time, values)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(span)) / (stop - start))


def pd_fall(time, pd):
    """Time of PD's falling 50% point; PD must start high, fall once and stay low."""
    high, low = float(np.max(pd)), float(np.min(pd))
    if high - low < 0.1:
        raise FitError("PD does not switch")
    half = (high + low) / 2
    if pd[0] < half:
        raise FitError("PD does not start high")
    edges = crossing_times(time, pd, half)
    falls = [t for t, direction in edges if direction < 0]
    if not falls:
        raise FitError("PD never falls")
    if any(direction > 0 and t > falls[0] for t, direction in edges):
        raise FitError("PD rises again after it falls")
    return falls[0]


def last_exit(time, distance, band, start, final_window):
    """Time after start at which distance last rises above band, or None if it never does."""
    if not (band > 0 and math.isfinite(band)):
        raise FitError(f"band {band} must be above 0")
    if time[-1] - start < final_window:
        raise FitError("the wave ends less than the final window after the start")
    after = time >= start
    outside = np.nonzero(after & (distance > band))[0]
    if outside.size == 0:
        return None
    last = outside[-1]
    if last == time.size - 1:
        raise FitError("the signal never settles into the band")
    fraction = (band - distance[last]) / (distance[last + 1] - distance[last])
    exit_time = max(start, time[last] + fraction * (time[last + 1] - time[last]))
    if exit_time >= time[-1] - final_window:
        raise FitError(f"the wave ends before settling (last exit at {exit_time * 1e6:.4g} us)")
    return exit_time


def wake_delay(time, pd, bp, band=1e-3, final_window=0.5e-6):
    """Bias delay after power-down (us): from PD's falling 50% point to the last exit of BP from a
    band around its final level."""
    time, pd, bp = checked_wave(time, pd, bp, names="time, PD and BP")
    fall = pd_fall(time, pd)
    final = window_mean(time, bp, time[-1] - final_window, time[-1])
    exit_time = last_exit(time, np.abs(bp - final), band, fall, final_window)
    if exit_time is None:
        raise FitError("BP never leaves its band after PD falls, so it was not clamped")
    return {"wake_delay_us": (exit_time - fall) * 1e6}


def supply_currents(time, pd, current, window=1e-6):
    """Supply current asleep, over the window that ends 10 ns before PD falls, and awake, over the
    last window (uA). current is the current drawn from VDD, positive."""
    time, pd, current = checked_wave(time, pd, current, names="time, PD and the supply current")
    fall = pd_fall(time, pd)
    asleep = window_mean(time, current, fall - 10e-9 - window, fall - 10e-9)
    awake = window_mean(time, current, time[-1] - window, time[-1])
    if not 0 <= asleep < awake:
        raise FitError(f"the supply current is {asleep * 1e6:.4g} uA asleep and {awake * 1e6:.4g} uA awake; "
                       "it must be positive and higher awake")
    return {"idd_ua": awake * 1e6, "pd_current_ua": asleep * 1e6}


def write_parameters(path, values, title):
    with open(path, "w") as handle:
        handle.write(f"# {title}\n")
        for key in KEYS:
            handle.write(f"{key} = {values[key]:.6g}\n")
