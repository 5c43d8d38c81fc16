"""Three-level eye, decision and error count of a duobinary waveform."""

import dataclasses
import math
from pathlib import Path

import numpy as np

from .duobinary import symbols


class WaveformError(Exception):
    pass


def read_waveform(path):
    """Time and voltage columns of a text file; '#' starts a comment line."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    times, volts = [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != 2:
                raise ValueError
            time, volt = float(words[0]), float(words[1])
        except ValueError:
            raise WaveformError(f"{path}:{number}: expected two numbers, found {line.strip()[:60]!r}") from None
        if not (math.isfinite(time) and math.isfinite(volt)):
            raise WaveformError(f"{path}:{number}: value is not finite")
        times.append(time)
        volts.append(volt)
    if len(times) < 10:
        raise WaveformError(f"{path}: only {len(times)} samples")
    times, volts = np.array(times), np.array(volts)
    if np.any(np.diff(times) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return times, volts


def three_levels(samples, rounds=50):
    """Centres of three clusters of samples, lowest first."""
    samples = np.sort(np.asarray(samples, dtype=float))
    centres = np.array([samples[0], np.median(samples), samples[-1]])
    for _ in range(rounds):
        edges = (centres[:-1] + centres[1:]) / 2
        groups = np.digitize(samples, edges)
        moved = np.array([samples[groups == index].mean() if np.any(groups == index) else centres[index] for index in range(3)])
        if np.allclose(moved, centres):
            break
        centres = moved
    return centres


def openings(samples, expected):
    """Upper and lower sub-eye openings in percent of their level spacing, and the three level means.

    expected holds -1, 0 and +1 in the order that makes +1 the highest level.
    """
    groups = [samples[expected == level] for level in (-1, 0, 1)]
    if any(len(group) == 0 for group in groups):
        raise ValueError("a level never occurs in the expected symbols")
    low, middle, high = (group.mean() for group in groups)
    upper = _opening(groups[2].min() - groups[1].max(), high - middle)
    lower = _opening(groups[1].min() - groups[0].max(), middle - low)
    return upper, lower, (low, middle, high)


def _opening(gap, spacing):
    """Gap over spacing in percent. Levels whose means lie in the wrong order count as worse than shut."""
    if spacing <= 0:
        return -100 - abs(gap / spacing) * 100 if spacing else -math.inf
    return gap / spacing * 100


def best_phase(upper, lower):
    """Index of the phase that best opens the worse sub-eye."""
    return int(np.argmax(np.minimum(np.asarray(upper), np.asarray(lower))))


@dataclasses.dataclass
class Eye:
    errors: int
    bits: int
    upper_pct: float
    lower_pct: float
    swing: float
    crossing_pct: float
    delay: float
    levels: tuple


def _crossing(times, volts, moments, period, before, after, ideal, spacing):
    """Level where the mean rising and falling edges between two levels cross, in percent of spacing off ideal."""
    offsets = np.linspace(-period / 2, period / 2, 81)
    rising = [np.interp(moment + period / 2 + offsets, times, volts) for moment, pair in zip(moments, zip(before, after)) if pair == (0, 1)]
    falling = [np.interp(moment + period / 2 + offsets, times, volts) for moment, pair in zip(moments, zip(before, after)) if pair == (1, 0)]
    if not rising or not falling:
        raise ValueError("no rising or falling edge between these levels")
    gap = np.mean(rising, axis=0) - np.mean(falling, axis=0)
    signs = np.nonzero(np.diff(np.sign(gap)))[0]
    if len(signs) == 0:
        raise ValueError("the mean edges never cross")
    index = signs[np.argmin(np.abs(offsets[signs]))]
    share = gap[index] / (gap[index] - gap[index + 1])
    level = np.mean(rising, axis=0)
    crossing = level[index] + share * (level[index + 1] - level[index])
    return abs(crossing - ideal) / spacing * 100


def measure(times, volts, bits, period, first, start, count, longest_delay, steps=64):
    """Fold the waveform at the bit period and judge bits first .. first+count-1.

    Bit k is launched at start + k * period. The delay through the channel is searched over
    0 .. longest_delay, and the phase kept is the one that best opens the worse sub-eye.
    Decisions slice the magnitude halfway between the middle and outer levels found in the samples.
    """
    bits = np.asarray(bits, dtype=np.int8)
    if first < 1 or first + count > len(bits):
        raise ValueError("the judged bits must lie inside the stream, after its first bit")
    expected = symbols(bits)[first:first + count]
    moments = start + np.arange(first, first + count) * period
    delays = np.arange(0, longest_delay, period / steps)
    if moments[-1] + delays[-1] + period > times[-1] or moments[0] < times[0]:
        raise ValueError("the waveform is shorter than the judged bits and the delay searched")
    uppers, lowers, signs = [], [], []
    for delay in delays:
        samples = np.interp(moments + delay, times, volts)
        sign = 1 if np.dot(samples - samples.mean(), expected) >= 0 else -1
        upper, lower, _ = openings(samples, sign * expected)
        uppers.append(upper)
        lowers.append(lower)
        signs.append(sign)
    index = best_phase(uppers, lowers)
    delay, sign = delays[index], signs[index]
    samples = np.interp(moments + delay, times, volts)
    upper, lower, (low, middle, high) = openings(samples, sign * expected)

    centres = three_levels(samples)
    decided = ((samples > (centres[1] + centres[2]) / 2) | (samples < (centres[0] + centres[1]) / 2)).astype(np.int8)
    errors = int(np.count_nonzero(decided != bits[first:first + count]))

    ordered = sign * expected
    previous = sign * symbols(bits)[first - 1:first + count - 1]
    instants = moments + delay - period
    # A closed eye can leave the mean edges uncrossed, and then the crossing is undefined.
    try:
        upper_cross = _crossing(times, volts, instants, period, previous, ordered, (middle + high) / 2, high - middle)
        lower_cross = _crossing(times, volts, instants, period, previous + 1, ordered + 1, (low + middle) / 2, middle - low)
        crossing = max(upper_cross, lower_cross)
    except ValueError:
        crossing = math.nan
    return Eye(errors, count, upper, lower, high - low, crossing, delay, (low, middle, high))


@dataclasses.dataclass
class Middle:
    offset_pct: float
    ripple_pct: float
    runs: int
    open_share_pct: float


def middle_runs(expected, shortest=3):
    """(first, last) index of every run of at least `shortest` middle symbols."""
    runs, first = [], None
    for index, level in enumerate(list(expected) + [1]):
        if level == 0 and first is None:
            first = index
        elif level != 0 and first is not None:
            if index - first >= shortest:
                runs.append((first, index - 1))
            first = None
    return runs


def middle(times, volts, bits, period, first, start, count, eye, steps=64):
    """Placement and flatness of the middle level, and the share of the bit with both sub-eyes half open.

    The share is the run of phases around the sampling instant over which each sub-eye's gap
    stays at least half the level spacing found at that instant.

    The offset is the middle level's distance from the midpoint of the outer levels, and the
    ripple the peak-to-peak voltage inside runs of three or more middle symbols with the first
    and last bit of each run left out, both in percent of the level spacing (half the outer
    levels' distance). Bit k is sampled at start + k * period + eye.delay.
    """
    low, centre, high = eye.levels
    spacing = (high - low) / 2
    if spacing <= 0:
        raise ValueError("the outer levels are not in order")
    expected = symbols(np.asarray(bits, dtype=np.int8))[first:first + count]
    moments = start + np.arange(first, first + count) * period + eye.delay
    runs = middle_runs(expected)
    if not runs:
        raise ValueError("no run of three middle symbols among the judged bits")
    ripple = 0.0
    for run_first, run_last in runs:
        inside = (times >= moments[run_first + 1] - period / 2) & (times <= moments[run_last - 1] + period / 2)
        if np.count_nonzero(inside) < 2:
            raise ValueError("a middle run holds too few samples")
        ripple = max(ripple, np.ptp(volts[inside]))

    # the run of phases around the sampling instant over which both sub-eyes stay half open
    sign = 1 if np.dot(np.interp(moments, times, volts) - np.mean(np.interp(moments, times, volts)), expected) >= 0 else -1

    ordered = sign * expected

    def half_open(offset):
        samples = np.interp(moments + offset, times, volts)
        upper_gap = samples[ordered == 1].min() - samples[ordered == 0].max()
        lower_gap = samples[ordered == 0].min() - samples[ordered == -1].max()
        return upper_gap >= 0.5 * (high - centre) and lower_gap >= 0.5 * (centre - low)

    step = period / steps
    phases = 0
    if half_open(0.0):
        phases = 1
        for direction in (1, -1):
            offset = direction * step
            while abs(offset) < period and half_open(offset):
                phases += 1
                offset += direction * step
    share = min(phases * step / period * 100, 100.0)
    return Middle(abs(centre - (low + high) / 2) / spacing * 100, ripple / spacing * 100, len(runs), share)
