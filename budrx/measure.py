import math
import warnings

import numpy as np


class MeasureError(ValueError):
    pass


def _vectors(path, count, width):
    """Rows of an ngspice wrdata file of `count` vectors, `width` columns each, the first of which is a shared scale."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != width * count:
        raise MeasureError(f"{path}: expected {width * count} columns and several rows, got {rows.shape}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: values that are not finite")
    scale = rows[:, 0]
    for column in range(width, width * count, width):
        if not np.allclose(rows[:, column], scale, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: the vectors do not share one scale")
    return rows, scale


def read_wrdata(path, count):
    """Read an ngspice wrdata file of `count` vectors that share one scale."""
    rows, scale = _vectors(path, count, 2)
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: the scale is not monotonic")
    return scale, [rows[:, column] for column in range(1, 2 * count, 2)]


def read_ac(path, count):
    """Read an ngspice wrdata file of `count` complex vectors: frequency, real and imaginary part of each."""
    rows, scale = _vectors(path, count, 3)
    if np.any(scale <= 0) or np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the frequencies are not positive and rising")
    return scale, [rows[:, column] + 1j * rows[:, column + 1] for column in range(1, 3 * count, 3)]


def prbs7(count, state=0x7F):
    """Bits of x^7 + x^6 + 1, the first one being the oldest bit of the register."""
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def sample(time, value, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("sampling instants lie outside the waveform")
    return np.interp(instants, time, value)


def crossing(time, value, level, rising=True, after=None):
    """First time after `after` at which `value` crosses `level` in the given sense."""
    start = 0 if after is None else np.searchsorted(time, after)
    above = value[start:] > level
    steps = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    if steps.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level}")
    index = start + steps[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _levels_by_phase(time, value, bits, start, unit, phases):
    centres = start + unit * np.arange(len(bits))
    return [sample(time, value, centres + phase * unit) for phase in phases]


def settled_levels(samples, bits, run=5):
    """Mean of the last sample of every run of at least `run` equal bits, for ones and zeros."""
    ends = {0: [], 1: []}
    length = 1
    for index in range(1, len(bits) + 1):
        if index < len(bits) and bits[index] == bits[index - 1]:
            length += 1
            continue
        if length >= run:
            ends[bits[index - 1]].append(samples[index - 1])
        length = 1
    if not ends[0] or not ends[1]:
        raise MeasureError(f"no run of {run} equal bits of both values")
    return float(np.mean(ends[1])), float(np.mean(ends[0]))


def eye(time, value, bits, start, unit, steps=64, span=1):
    """Vertical eye at the best sampling phase, over the settled swing.

    Bit k occupies [start + k*unit, start + (k+1)*unit) at the input; the
    phase is searched over `span` bit periods to allow for the path's delay.
    A one is the higher level, so a swapped polarity gives a negative ratio."""
    bits = list(bits)
    if set(bits) != {0, 1}:
        raise MeasureError("the pattern needs ones and zeros")
    phases = (np.arange(steps * span) + 0.5) / steps
    best = None
    for phase, samples in zip(phases, _levels_by_phase(time, value, bits, start, unit, phases)):
        ones = samples[np.array(bits) == 1]
        zeros = samples[np.array(bits) == 0]
        height = ones.min() - zeros.max()
        if best is None or height > best[0]:
            best = (height, phase, samples)
    height, phase, samples = best
    high, low = settled_levels(samples, bits)
    swing = high - low
    if swing <= 0:
        raise MeasureError(f"settled swing is not positive ({swing:g})")
    return {"eye": height, "swing": swing, "ratio": height / swing, "phase": phase, "high": high, "low": low}


def pattern_phase(time, value, bits, start, unit, steps=64, span=2):
    """Sampling phase, in bits, that opens a pattern most: mean of its ones less mean of its zeros."""
    bits = np.array(bits)
    if set(bits) != {0, 1}:
        raise MeasureError("the pattern needs ones and zeros")
    best = None
    for phase in (np.arange(steps * span) + 0.5) / steps:
        samples = sample(time, value, start + unit * (np.arange(len(bits)) + phase))
        opening = samples[bits == 1].mean() - samples[bits == 0].mean()
        if best is None or opening > best[0]:
            best = (opening, phase)
    return best[1]


def last_unsettled(time, value, bits, start, unit, phase, tolerance=0.05, reference=20):
    """Time of the last bit whose level lies outside `tolerance` of the settled swing.

    The settled levels are the means of the ones and of the zeros among the
    last `reference` bits, and every one of those bits must itself lie within
    `tolerance` of its level. Each bit is sampled at `phase` of its interval and
    compared with the settled level of its own value, so a baseline that
    still drifts is caught as well as a swing that still grows. Returns the
    sample time of that bit, or `start` when every bit is inside."""
    bits = np.array(bits)
    if len(bits) <= reference or set(bits[-reference:]) != {0, 1}:
        raise MeasureError("too few bits for the settled reference")
    instants = start + unit * (np.arange(len(bits)) + phase)
    samples = sample(time, value, instants)
    tail, tail_bits = samples[-reference:], bits[-reference:]
    high, low = tail[tail_bits == 1].mean(), tail[tail_bits == 0].mean()
    swing = high - low
    if swing <= 0:
        raise MeasureError(f"settled swing is not positive ({swing:g})")
    target = np.where(bits == 1, high, low)
    error = np.abs(samples - target) / swing
    if error[-reference:].max() > tolerance:
        count = int(np.sum(error[-reference:] > tolerance))
        raise MeasureError(f"{count} of the {reference} reference bits lie outside {tolerance:g} of the settled swing, "
                           f"up to {error[-reference:].max():.3g} of it")
    outside = np.flatnonzero(error > tolerance)
    return (instants[outside[-1]] if outside.size else start), swing, high, low


def ready_margin(t_ready, t_last):
    """Time from the last unsettled bit to READY, negative when READY comes first."""
    return t_ready - t_last


def first_whole_bit(instant, start, unit):
    """Index of the first bit of a pattern from `start` that begins at or after `instant`."""
    if instant < start:
        raise MeasureError(f"the pattern starts at {start:g} s, after {instant:g} s")
    return int(math.ceil((instant - start) / unit - 1e-6))


def dark_ratio(low, swing):
    """Level of the zeros over the settled swing, either sign counted."""
    if not swing > 0:
        raise MeasureError(f"settled swing is not positive ({swing:g})")
    return abs(low) / swing


def supply_current(time, currents, window):
    """Mean current that the supplies deliver over `window`.

    The currents are ngspice's source branch currents, which are negative
    while a source delivers. A mean that comes out negative means a supply
    takes current back, which no bench here allows, so it fails."""
    begin, end = window
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(f"the window {begin:g} to {end:g} s lies outside the run")
    total = -np.sum(currents, axis=0)
    inside = (time > begin) & (time < end)
    grid = np.concatenate(([begin], time[inside], [end]))
    mean = np.trapezoid(np.interp(grid, time, total), grid) / (end - begin)
    if not mean > 0:
        raise MeasureError(f"the supplies deliver {mean:g} A on average")
    return float(mean)


def supply_power(time, currents, vdd, window):
    """Mean power from supplies at `vdd` over `window`."""
    return vdd * supply_current(time, currents, window)


def wake_worst(delays, margins):
    """The latest READY and the least READY margin over the enables.

    A margin that could not be measured (nan) leaves the least margin unknown, so it is nan too."""
    latest = worst(delays, "max")[1]
    if not margins or all(map(math.isfinite, margins.values())):
        return latest, worst(margins, "min")[1]
    return latest, math.nan


def enable_and_ready(time, enable, ready, vdd):
    """Times at which EN rises and then READY rises, both at half the supply."""
    t_enable = crossing(time, enable, vdd / 2)
    return t_enable, crossing(time, ready, vdd / 2, after=t_enable)


def received(time, differential, t_ready, light_start, unit, bits=127, available=None):
    """Eye of `bits` PRBS7 bits from the first whole bit after READY.

    Bit k of the light occupies [light_start + k*unit, light_start + (k+1)*unit).
    Returns the figures and the window that they were judged over."""
    first = first_whole_bit(t_ready, light_start, unit)
    if available is not None and first + bits > available:
        raise MeasureError(f"the analysis needs bit {first + bits}, past the {available} bits of the stimulus")
    start = light_start + first * unit
    result = eye(time, differential, prbs7(first + bits)[first:], start, unit, span=2)
    figures = {
        "eye_ratio": result["ratio"],
        "eye_mv": 1e3 * result["eye"],
        "swing_mv": 1e3 * result["swing"],
        "one_mv": 1e3 * result["high"],
        "zero_mv": 1e3 * result["low"],
        "dark_ratio": dark_ratio(result["low"], result["swing"]),
    }
    return figures, (start, start + bits * unit)


def woken(time, differential, t_enable, t_ready, unit, reference=20, tolerance=0.05, span=2):
    """Settling of a 1010 light, lit on even bits from time zero, after one enable.

    Judges every whole bit from EN to the end of the run. The last
    `reference` bits set the settled levels and must lie wholly after READY.
    Returns the READY margin, swing, one and zero levels."""
    first = first_whole_bit(t_enable, 0.0, unit)
    end = int(math.floor(time[-1] / unit + 1e-6)) - span
    if (end - reference) * unit < t_ready:
        raise MeasureError(f"the run ends {1e9 * (time[-1] - t_ready):.3g} ns after READY, "
                           f"too soon for {reference} reference bits")
    bits = [1 - index % 2 for index in range(first, end)]
    phase = pattern_phase(time, differential, bits[-reference:], (end - reference) * unit, unit, span=span)
    t_last, swing, high, low = last_unsettled(time, differential, bits, first * unit, unit, phase,
                                              tolerance=tolerance, reference=reference)
    return ready_margin(t_ready, t_last), swing, high, low


def noise_average(frequency, density, low, high):
    """rms average of a noise density over [low, high]: sqrt(integral of d^2 df / (high - low))."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("the noise density is empty or not finite")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(f"the density covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g}")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(grid, frequency, density ** 2)
    return math.sqrt(np.trapezoid(power, grid) / (high - low))


def noise_integrated(frequency, density, high):
    """rms of a noise density integrated from its first frequency to `high`."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("the noise density is empty or not finite")
    if frequency[0] >= high or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(f"the density covers {frequency[0]:g} to {frequency[-1]:g} Hz, not up to {high:g}")
    inside = frequency < high
    grid = np.concatenate((frequency[inside], [high]))
    return math.sqrt(np.trapezoid(np.interp(grid, frequency, density ** 2), grid))


def noise_ratio(whole, core):
    """Noise of the whole front end over the core's, both referred to the input."""
    if not (whole > 0 and core > 0):
        raise MeasureError(f"noise averages must be positive ({whole:g}, {core:g})")
    return whole / core


def referred_to_input(frequency, output_per_source, transimpedance, at):
    """Output per unit of a source, over the transimpedance, at the frequencies `at` (log interpolation)."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.abs(np.asarray(output_per_source, dtype=complex))
    transimpedance = np.abs(np.asarray(transimpedance, dtype=complex))
    if frequency.size < 2 or not np.all(np.isfinite(gain)) or not np.all(np.isfinite(transimpedance)):
        raise MeasureError("the responses are empty or not finite")
    if np.any(transimpedance <= 0):
        raise MeasureError("the transimpedance is zero somewhere")
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.min() < frequency[0] * (1 - 1e-6) or at.max() > frequency[-1] * (1 + 1e-6):
        raise MeasureError(f"the responses cover {frequency[0]:g} to {frequency[-1]:g} Hz, not {at.min():g} to {at.max():g}")
    ratio = np.log(gain / transimpedance)
    return np.exp(np.interp(np.log(at), np.log(frequency), ratio))


def double_injection(voltage, current):
    """Return ratio from Middlebrook's double injection: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti).

    A probe source sits between the driving node y and the cut terminal x.
    `voltage` is v(x) in the run with v(x) = v(y) + 1, and `current` is the
    part of a unit current injected into x that flows on into y."""
    voltage = np.asarray(voltage, dtype=complex)
    current = np.asarray(current, dtype=complex)
    by_voltage = -(voltage - 1) / voltage
    by_current = current / (1 - current)
    return (by_voltage * by_current - 1) / (by_voltage + by_current + 2)


def phase_margin(frequency, loop):
    """Least phase margin over the unity-gain crossings of a negative loop, and its frequency.

    A loop whose gain stays under one everywhere gives 180 degrees and no frequency."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    crossings = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if magnitude.max() < 1:
        return 180.0, None
    if crossings.size == 0:
        raise MeasureError("the loop gain never falls below one")
    margins = []
    for index in crossings:
        share = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
        margins.append((180 + phase[index] + share * (phase[index + 1] - phase[index]),
                        frequency[index] * (frequency[index + 1] / frequency[index]) ** share))
    return min(margins)


def worst(figures, sense):
    """The worst of named figures: the least for sense 'min', the greatest for 'max'."""
    if not figures:
        raise MeasureError("nothing to pick the worst of")
    for name, figure in figures.items():
        if figure is None or not math.isfinite(figure):
            raise MeasureError(f"{name} has no value")
    pick = min if sense == "min" else max if sense == "max" else None
    if pick is None:
        raise MeasureError(f"unknown sense {sense!r}")
    name = pick(figures, key=figures.get)
    return name, figures[name]


def crossing_ratio(figures, numerator, denominator):
    """One loop's unity-gain crossing over another's; a loop that never crosses has no ratio."""
    for name in (numerator, denominator):
        value = figures.get(name)
        if value is None or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} has no crossing to compare")
    return figures[numerator] / figures[denominator]


def report(figures):
    for name, figure in figures.items():
        print(f"{name} = {figure:.6g}")


def final_value(time, value, span, tolerance):
    """Mean of the last `span` seconds of a run, which must drift by no more than `tolerance` over them."""
    if time[-1] - time[0] <= span:
        raise MeasureError(f"the run is shorter than {span:g} s")
    tail = value[time >= time[-1] - span]
    if np.ptp(tail) > tolerance:
        raise MeasureError(f"still moving by {np.ptp(tail):g} over the last {span:g} s")
    return float(np.mean(tail))


def last_outside(time, value, final, band, after):
    """Last time after `after` at which `value` lies more than `band` from `final`, or `after` if never."""
    window = time >= after
    outside = np.flatnonzero(np.abs(value[window] - final) > band)
    return float(time[window][outside[-1]]) if outside.size else float(after)


def decisions(time, value, bits, start, unit, steps=64, span=3):
    """A sampler that decides on the sign of `value`, at every phase over `span` bits.

    Bit k occupies [start + k*unit, start + (k+1)*unit) at the input. The
    horizontal eye is the longest run of phases with no wrong decision, and the
    sampler sits at its centre; with no such phase it sits where the fewest bits
    go wrong and the eye is zero. The margin is the least distance of a bit's
    level from zero on the side of its own value, negative for a wrong one."""
    bits = np.array(list(bits))
    if set(bits.tolist()) != {0, 1}:
        raise MeasureError("the pattern needs ones and zeros")
    sign = 2 * bits - 1
    phases = (np.arange(steps * span) + 0.5) / steps
    levels = _levels_by_phase(time, value, bits, start, unit, phases)
    errors = np.array([int(np.sum(sign * level <= 0)) for level in levels])
    best_run, best_end, run = 0, None, 0
    for index, count in enumerate(errors):
        run = run + 1 if count == 0 else 0
        if run > best_run:
            best_run, best_end = run, index
    if best_run:
        chosen = best_end - best_run // 2
    else:
        chosen = int(np.argmin(errors))
    level = levels[chosen]
    high_level, low_level = settled_levels(level, bits.tolist())
    return {
        "errors": int(errors[chosen]),
        "eye_ui": best_run / steps,
        "phase": float(phases[chosen]),
        "margin": float(np.min(sign * level)),
        "swing": high_level - low_level,
    }
