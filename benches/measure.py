# imacol bench measurements

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# Reporting

def setting(name):
    """A corner setting that signoff passes in the environment; a run without it must not be judged."""
    value = os.environ.get(name)
    if value is None:
        raise MeasureError(f"{name} is not set, so the run's corner is unknown")
    return float(value)


def report(figures):
    """Print figures(folder, vdd) for the run in SIGNOFF_DIR, or the folder named on the command line."""
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = setting("SIGNOFF_VDD")
        for name, value in figures(folder, vdd).items():
            print(f"{name} = {value:.6g}")
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}")
        return 1
    return 0


# Tables written by ngspice wrdata

def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number} has {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number} is not numeric: {' '.join(words)[:80]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name}; there are {', '.join(list(table)[:12])}") from None


# Edges and samples

def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level in one direction, interpolated."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    above = wave >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = wave[index], wave[index + 1]
    fraction = (level - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, wave, at):
    time = np.asarray(time, float)
    at = np.atleast_1d(np.asarray(at, float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("a sample time lies outside the simulated interval")
    return np.interp(at, time, wave)


# Conversions

def conversions(time, valid, bits, vdd):
    """Codes read in the middle of each valid pulse; bits are the count outputs, LSB first."""
    rises = crossings(time, valid, vdd / 2, True)
    falls = crossings(time, valid, vdd / 2, False)
    codes = []
    for rise in rises:
        later = falls[falls > rise]
        if not later.size:
            raise MeasureError(f"valid rose at {rise * 1e9:.2f} ns and never fell")
        middle = (rise + later[0]) / 2
        levels = [float(sample(time, wave, middle)[0]) for wave in bits]
        if any(0.2 * vdd < level < 0.8 * vdd for level in levels):
            raise MeasureError(f"a count bit is between levels at {middle * 1e9:.2f} ns")
        codes.append(sum(1 << weight for weight, level in enumerate(levels) if level > vdd / 2))
    return np.array(rises), codes


def _paired(codes, expected):
    if len(codes) != len(expected):
        raise MeasureError(f"{len(codes)} conversions were read where {len(expected)} were expected")
    if not len(codes):
        raise MeasureError("no conversion was read")
    return np.asarray(codes, float), np.asarray(expected, float)


def count_error(codes, expected):
    codes, expected = _paired(codes, expected)
    return float(np.max(np.abs(codes - expected)))


def nonmonotonic(codes, expected):
    """Pairs of conversions whose codes are in the opposite order to their true counts."""
    codes, expected = _paired(codes, expected)
    lower = expected[:, None] < expected[None, :]
    return int(np.sum(lower & (codes[:, None] > codes[None, :])))


def flipped_cells(levels, weights, vdd):
    """Storage nodes q (low for weight 1) that do not hold their written weight."""
    levels = np.asarray(levels, float)
    if len(levels) != len(weights) or not len(levels):
        raise MeasureError(f"{len(levels)} storage nodes for {len(weights)} written weights")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("a storage node level is not finite")
    held = [(level < 0.3 * vdd) if weight else (level > 0.7 * vdd) for level, weight in zip(levels, weights)]
    return int(len(held) - sum(held))


def decision_margin(time, strobe, top, bitline, count_volts, vdd, lead=20e-12):
    """Smallest |top - bl| just before a strobe edge, in counts."""
    if count_volts <= 0:
        raise MeasureError("the count step must be positive")
    edges = crossings(time, strobe, vdd / 2, True) - lead
    if not edges.size:
        raise MeasureError("the comparator was never strobed")
    difference = sample(time, top, edges) - sample(time, bitline, edges)
    return float(np.min(np.abs(difference)) / count_volts)


def level_error(time, strobes, bitline, reference, frames, counts, rows, vdd, lead=20e-12):
    """Held bitline level in counts of the DAC span, less the true count, at each frame's first strobe."""
    strobes = np.asarray(strobes, float)
    if len(frames) != len(counts) or not len(frames):
        raise MeasureError(f"{len(frames)} conversion frames for {len(counts)} counts")
    errors = []
    for start, count in zip(frames, counts):
        later = strobes[strobes > start]
        if not later.size:
            raise MeasureError(f"no strobe follows the frame at {start * 1e9:.2f} ns")
        at = later[0] - lead
        held, low = (float(sample(time, wave, at)[0]) for wave in (bitline, reference))
        if vdd - low <= 0:
            raise MeasureError(f"the DAC span is not positive at {at * 1e9:.2f} ns")
        errors.append((vdd - held) / (vdd - low) * rows - count)
    return np.array(errors)


# SAR register

def levels_before(time, wave, edges, vdd, lead=50e-12):
    """Logic levels of a wave just before each edge; a level between the rails is an error."""
    values = sample(time, wave, np.asarray(edges, float) - lead)
    if np.any((values > 0.2 * vdd) & (values < 0.8 * vdd)):
        raise MeasureError("a logic level is between the rails where it is read")
    return [int(value > vdd / 2) for value in values]


def settled_levels(time, wave, edges, vdd, lead=50e-12):
    """Levels of a wave just before each edge: 1 or 0, or -1 where it is still between the rails."""
    values = sample(time, wave, np.asarray(edges, float) - lead)
    return [1 if value >= 0.8 * vdd else 0 if value <= 0.2 * vdd else -1 for value in values]


def capture_slack(decisions, probes, delays):
    """Smallest extra delay on D that the register still tolerates, over every trial that changed a flop.

    decisions[i] is trial i's decision and probes[i][k] what probe flop k took at trial i, probe k seeing dec
    delays[k] later. The flops start at 0. Returns the delay of the last probe of the unbroken run from probe 0
    that took the decision, minus one step if even probe 0 missed it.
    """
    delays = np.asarray(delays, float)
    if len(delays) < 2 or np.any(np.diff(delays) <= 0):
        raise MeasureError("the probe delays must rise")
    if len(probes) != len(decisions):
        raise MeasureError(f"{len(probes)} probe samples for {len(decisions)} trials")
    worst, previous, changed = None, 0, 0
    for decision, taken in zip(decisions, probes):
        if len(taken) != len(delays):
            raise MeasureError(f"{len(taken)} probes for {len(delays)} delays")
        if decision != previous:
            changed += 1
            held = 0
            while held < len(taken) and taken[held] == decision:
                held += 1
            slack = delays[held - 1] if held else delays[0] - (delays[1] - delays[0])
            worst = slack if worst is None else min(worst, slack)
        previous = decision
    if not changed:
        raise MeasureError("no trial changed the probe flops, so the capture was never timed")
    return float(worst)


# Read margin by the loop-gain method

def _holds(vin, first, second, noise, iterations=400):
    """Whether the state with the node driven by first low survives noise in series with both nodes."""
    low = 0.0
    for _ in range(iterations):
        other = np.interp(low + noise, vin, second)
        new = float(np.interp(other - noise, vin, first))
        if abs(new - low) < 1e-7:
            break
        low = new
    return low < vin[-1] / 2


def noise_margin(vin, first, second, resolution=1e-4):
    """Noise voltage at which the loop gain of one stored state reaches 1.

    first is the transfer curve of the half whose output holds the low node, second the other half's,
    both sampled on the input grid vin. Negative where the state does not survive without noise.
    """
    vin, first, second = (np.asarray(values, float) for values in (vin, first, second))
    if not (len(vin) == len(first) == len(second)) or len(vin) < 10:
        raise MeasureError("the transfer curves need one common input grid of ten points or more")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))) or np.any(np.diff(vin) <= 0):
        raise MeasureError("a transfer curve is not finite or its input grid is not rising")
    span = vin[-1]
    low, high = -span, span
    if not _holds(vin, first, second, low):
        return low
    if _holds(vin, first, second, high):
        return high
    while high - low > resolution:
        middle = (low + high) / 2
        if _holds(vin, first, second, middle):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def state_margins(vin, left, right):
    """Margins of the two stored states: q low (weight 1) first, then q high; left maps qb to q."""
    return noise_margin(vin, left, right), noise_margin(vin, right, left)


def cell_margin(vin, left, right):
    """The weaker state of a cell."""
    return min(state_margins(vin, left, right))


# Statistics

def _checked(values, least=2):
    values = np.asarray(values, float)
    if values.size < least:
        raise MeasureError(f"{values.size} values, {least} or more needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return values


def mean_minus_sigma(values, k=4.0):
    values = _checked(values)
    return float(values.mean() - k * values.std(ddof=1))


def anderson_darling(values):
    """A*2 against a normal with estimated mean and variance (Stephens' small-sample factor)."""
    values = np.sort(_checked(values, 3))
    sigma = values.std(ddof=1)
    if sigma == 0:
        raise MeasureError("every value is the same")
    n = len(values)
    z = (values - values.mean()) / sigma
    cdf = np.array([0.5 * math.erfc(-x / math.sqrt(2)) for x in z])
    cdf = np.clip(cdf, 1e-300, 1 - 1e-16)
    index = np.arange(1, n + 1)
    a2 = -n - np.sum((2 * index - 1) * (np.log(cdf) + np.log(1 - cdf[::-1]))) / n
    return float(a2 * (1 + 0.75 / n + 2.25 / n ** 2))
