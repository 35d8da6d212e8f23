import math
import re

import numpy as np

UNIT = 1 / 1.5e9
# 128 points a bit put every sample of the phase search on the grid
POINTS = 128
# the raised cosine's peak, on the phase search's grid of 1/64 bit
PHASE = 51.5 / 64
VDD = 1.2


def write_wrdata(path, scale, *vectors):
    """A wrdata file as ngspice writes it, with the scale before every vector."""
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.17g")
    return path


def write_ac(path, frequency, *vectors):
    """A wrdata file of complex vectors: frequency, real and imaginary part of each."""
    columns = []
    for vector in vectors:
        vector = np.asarray(vector, dtype=complex)
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.17g")
    return path


def grid(stop, *instants):
    time = np.arange(int(stop / UNIT * POINTS) + 1) * (UNIT / POINTS)
    return np.union1d(time, instants)


def edge(time, at, vdd=VDD, width=100e-12):
    """A logic signal that rises through half the supply exactly at `at`."""
    return vdd * np.clip(0.5 + (time - at) / width, 0.0, 1.0)


def lit(time):
    """A 1010 light lit on even bits from time zero, 1 at the peak of a lit bit and 0 at a dark one."""
    return 0.5 + 0.5 * np.cos(math.pi * (time / UNIT - PHASE))


def wake(time, t_enable, swing, dark, error):
    """Differential output of a wake: zero before EN, then the light's swing over a dark level,
    with `error(time)` in units of the swing added on top."""
    after = time > t_enable
    return np.where(after, dark + swing * (lit(time) + error(np.where(after, time, t_enable))), 0.0)


def decay(t_enable, amplitude, tau):
    return lambda time: amplitude * np.exp(-(time - t_enable) / tau)


def bump(centre, height, width):
    """A triangle of `height`, `width` each side of `centre`."""
    return lambda time: height * np.clip(1 - np.abs(time - centre) / width, 0.0, None)


def last_unsettled_bit(t_enable, stop, error, tolerance=0.05, span=2):
    """Sample time of the last bit from EN whose error exceeds the tolerance, or EN's first bit if none.

    Fails when a bit lies so near the tolerance that the levels' own small errors could decide it."""
    first = math.ceil(t_enable / UNIT - 1e-6)
    end = math.floor(stop / UNIT + 1e-6) - span
    instants = (np.arange(first, end) + PHASE) * UNIT
    values = np.abs(error(instants))
    assert np.min(np.abs(values / tolerance - 1)) > 0.02, "a bit lies too near the tolerance"
    outside = np.flatnonzero(values > tolerance)
    return instants[outside[-1]] if outside.size else first * UNIT


def printed(text):
    """The figures of a post script's output; every other line is returned apart."""
    figures, others = {}, []
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            others.append(line)
            continue
        assert match.group(1) not in figures, f"{match.group(1)} printed twice"
        figures[match.group(1)] = float(match.group(2))
    return figures, others
