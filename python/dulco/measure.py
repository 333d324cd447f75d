"""Figures of the Dulco benches, from sampled values."""

import dataclasses
import math

import numpy as np

from .waves import WaveError


class MeasureFailed(Exception):
    """The circuit did not do what the figure measures, so there is no figure."""


@dataclasses.dataclass
class Fit:
    gain: float
    offset: float
    error_pct: float


def _pairs(xs, ys, least, what):
    """Two equal float arrays of at least `least` finite points."""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    if xs.ndim != 1 or xs.shape != ys.shape:
        raise WaveError(f"{what}: needs two lists of equal length")
    if len(xs) < least:
        raise WaveError(f"{what}: needs at least {least} points, got {len(xs)}")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise WaveError(f"{what}: holds a value that is not a finite number")
    return xs, ys


def transfer_fit(charge, output):
    """Least-squares line of output against charge, and the worst deviation as a percent of the fitted span."""
    charge, output = _pairs(charge, output, 3, "transfer fit")
    if np.ptp(charge) <= 0:
        raise WaveError("transfer fit: every charge is the same")

    # Fit the line
    gain, offset = np.polyfit(charge, output, 1)
    if not gain > 0:
        raise MeasureFailed(f"the fitted gain is {gain:.4g} V/C, not positive")

    # Take the worst deviation
    span = gain * np.ptp(charge)
    worst = np.max(np.abs(output - (gain * charge + offset)))
    return Fit(float(gain), float(offset), float(100 * worst / span))


def _worst_deviation(charge, output):
    gain, offset = np.polyfit(charge, output, 1)
    return gain, float(np.max(np.abs(output - (gain * charge + offset))))


def linear_range(charge, output, within_pct=2.0):
    """The widest fitted output span from the dark point whose worst deviation stays within the share of that span."""
    charge, output = _pairs(charge, output, 3, "linear range")
    order = np.argsort(charge, kind="stable")
    charge, output = charge[order], output[order]

    # Grow the range from the dark end
    best = 0.0
    for end in range(3, len(charge) + 1):
        part_charge, part_output = charge[:end], output[:end]
        if np.ptp(part_charge) <= 0:
            continue
        gain, worst = _worst_deviation(part_charge, part_output)
        span = gain * np.ptp(part_charge)
        if span > 0 and worst <= within_pct / 100 * span:
            best = max(best, float(span))
    return best


def linearity_error(charge, output, window=0.2):
    """Worst deviation from the best-fit line over the points within `window` volts of the dark output, as a percent of the window."""
    charge, output = _pairs(charge, output, 3, "linearity error")
    order = np.argsort(charge, kind="stable")
    charge, output = charge[order], output[order]

    # Keep the first window of output
    inside = output - output[0] <= window
    if inside.sum() < 3:
        raise MeasureFailed(f"only {int(inside.sum())} points lie within {window * 1e3:g} mV of the dark output")
    gain, worst = _worst_deviation(charge[inside], output[inside])
    if not gain > 0:
        raise MeasureFailed(f"the fitted gain over the first {window * 1e3:g} mV is {gain:.4g} V/C, not positive")
    return 100 * worst / window


def sample_error(normal, settled):
    """Worst absolute difference between held samples and their settled values, pair by pair."""
    normal, settled = _pairs(normal, settled, 1, "sample error")
    return float(np.max(np.abs(normal - settled)))


def periods(rises):
    """Intervals between successive rising edges."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or len(rises) < 2:
        raise MeasureFailed(f"a period needs two rising edges, got {rises.size}")
    steps = np.diff(rises)
    if np.any(steps <= 0):
        raise WaveError("rising edges must be in time order")
    return steps


def average(time, values, start, end):
    """Time average of a sampled signal over [start, end], interpolating at both ends."""
    time, values = _pairs(time, values, 2, "average")
    if not time[0] <= start < end <= time[-1]:
        raise WaveError(f"average: the window {start:.6g} s to {end:.6g} s does not lie inside the run")

    # Integrate over the window
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2) / (end - start))


def swing(time, values, start, end):
    """Peak-to-peak change of a sampled signal over [start, end], interpolating at both ends."""
    time, values = _pairs(time, values, 2, "swing")
    if not time[0] <= start < end <= time[-1]:
        raise WaveError(f"swing: the window {start:.6g} s to {end:.6g} s does not lie inside the run")

    # Collect the points of the window
    inside = (time > start) & (time < end)
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.ptp(levels))


def noise_sum(parts):
    """Root sum of squares of rms values, each counted as many times as it is sampled: {name: (rms, count)}."""
    if not parts:
        raise WaveError("noise sum: no parts given")
    total = 0.0
    for name, (rms, count) in parts.items():
        rms = float(rms)
        if not math.isfinite(rms) or rms < 0:
            raise WaveError(f"noise sum: {name} is {rms}, not a finite rms value")
        if count < 1 or int(count) != count:
            raise WaveError(f"noise sum: {name} is counted {count} times")
        total += count * rms**2
    return math.sqrt(total)
