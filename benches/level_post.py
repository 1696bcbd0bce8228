#!/usr/bin/env python3
# Bitline level and swing figures from the level run

import sys
from pathlib import Path

import numpy as np

import measure

PERIOD = 5e-9
FRAMES = [16] * 17 + [8] * 2
COUNTS = list(range(17)) + [8] * 2
LEAD = 20e-12


def strobe_times(time, strobe, vdd):
    """Sample times 20 ps ahead of each rising strobe."""
    edges = measure.crossings(time, strobe, vdd / 2, True)
    if not edges.size:
        raise measure.MeasureError("the comparator was never strobed")
    return edges - LEAD


def frame_ranges(time, low_pulse, high_pulse, strobes, vdd):
    """Range of each frame from the pulse on rows 0 to 7: one period in the 16-row range, two in the 8-row range.

    Rows 8 to 15 must have pulsed in a 16-row frame and must not have pulsed in an 8-row frame.
    """
    rises = measure.crossings(time, low_pulse, vdd / 2, True)
    falls = measure.crossings(time, low_pulse, vdd / 2, False)
    high_rises = measure.crossings(time, high_pulse, vdd / 2, True)
    ranges = []
    previous = time[0]
    for strobe in strobes:
        start = rises[(rises > previous) & (rises < strobe)]
        end = falls[(falls > previous) & (falls < strobe)]
        if start.size != 1 or end.size != 1 or end[0] < start[0]:
            raise measure.MeasureError(f"the frame strobed at {strobe * 1e9:.2f} ns has no single wordline pulse")
        periods = (end[0] - start[0]) / PERIOD
        rows = 16 if periods < 1.5 else 8
        if abs(periods - 16 / rows) > 0.2:
            raise measure.MeasureError(f"the pulse before {strobe * 1e9:.2f} ns lasts {periods:.2f} periods")
        if np.any((high_rises > previous) & (high_rises < strobe)) != (rows == 16):
            raise measure.MeasureError(f"rows 8 to 15 do not follow the {rows}-row range before {strobe * 1e9:.2f} ns")
        ranges.append(rows)
        previous = strobe
    return ranges


def true_counts(ranges):
    """Counts of the run's frames: 0 to 16 in the 16-row range, then count 8 in the 8-row range."""
    if list(ranges) != FRAMES:
        raise measure.MeasureError(f"{len(ranges)} frames in the ranges {ranges}, not {FRAMES}")
    return COUNTS


def level_errors(bitline, reference, vdd, rows, counts):
    """Bitline level in counts of the span from vdd to the reference, less the true count."""
    bitline, reference = np.asarray(bitline, float), np.asarray(reference, float)
    rows, counts = np.asarray(rows, float), np.asarray(counts, float)
    span = vdd - reference
    if np.any(span <= 0):
        raise measure.MeasureError("the reference is not below vdd at a strobe")
    return (vdd - bitline) / span * rows - counts


def worst(errors):
    errors = np.asarray(errors, float)
    if not errors.size:
        raise measure.MeasureError("no level error to judge")
    return float(errors[np.argmax(np.abs(errors))])


def figures(folder, vdd):
    table = measure.read_table(Path(folder) / "level.dat")
    time = measure.column(table, "time")
    strobes = strobe_times(time, measure.column(table, "v(cmp_clk)"), vdd)
    ranges = frame_ranges(time, measure.column(table, "v(read_lo)"), measure.column(table, "v(read_hi)"), strobes, vdd)
    counts = true_counts(ranges)
    ranges, counts = np.array(ranges), np.array(counts)

    bitline = measure.sample(time, measure.column(table, "v(bl)"), strobes)
    replica = measure.sample(time, measure.column(table, "v(blr)"), strobes)
    full = measure.sample(time, measure.column(table, "v(vfull)"), strobes)
    replica_errors = level_errors(bitline, replica, vdd, ranges, counts)
    full_errors = level_errors(bitline, full, vdd, ranges, counts)
    for rows, count, error, other in zip(ranges, counts, replica_errors, full_errors):
        print(f"rows {rows} count {count:2d}: {error:+.3f} against blr, {other:+.3f} against vfull", file=sys.stderr)

    wide = ranges == 16
    narrow = ranges == 8
    swing16 = float(np.mean(vdd - replica[wide]))
    swing8 = float(np.mean(vdd - replica[narrow]))
    at = {count: replica_errors[wide & (counts == count)][0] for count in (0, 8, 16)}
    return {
        "level_error_max_count": abs(worst(replica_errors[wide])),
        "level_error_0_count": at[0],
        "level_error_8_count": at[8],
        "level_error_16_count": at[16],
        "level_error8_max_count": abs(worst(replica_errors[narrow])),
        "level_error_vfull_max_count": abs(worst(full_errors[wide])),
        "level_error_vfull_0_count": full_errors[wide & (counts == 0)][0],
        "level_error_vfull_16_count": full_errors[wide & (counts == 16)][0],
        "swing16_mv": swing16 * 1e3,
        "swing8_mv": swing8 * 1e3,
        "swing_ratio_pct": abs(swing8 / swing16 - 1) * 100,
    }


if __name__ == "__main__":
    sys.exit(measure.report(figures))
