#!/usr/bin/env python3
# Enable-to-count figures from the wake run

import sys
from pathlib import Path

import counts_post
import measure
from counts_post import final_levels


def figures(folder, rows, vdd):
    expected, table, time, rises, codes = counts_post.read_run(folder, "wake", rows, vdd)
    truth = expected["codes"]
    if len(codes) != len(truth):
        raise measure.MeasureError(f"{len(codes)} conversions were read where {len(truth)} were expected")

    levels = final_levels(Path(folder) / "run.log", "qm") + final_levels(Path(folder) / "run.log", "qr")
    flips = measure.flipped_cells(levels, expected["weights"] + [1] * 16, vdd)
    if flips:
        raise measure.MeasureError(f"{flips} storage nodes lost their weight across power-down")

    # find the first conversion after enable from which every code is right
    wake = expected["wake_ns"] * 1e-9
    after = [index for index, rise in enumerate(rises) if rise > wake]
    if not after:
        raise measure.MeasureError("no conversion came after enable")
    good = [index for index in after if all(codes[later] == truth[later] for later in range(index, len(codes)))]
    if not good:
        raise measure.MeasureError("the last conversion after enable is wrong")
    sleeping = [index for index in range(len(codes)) if expected["sleep_edge_ns"] * 1e-9 - 1e-9 < rises[index] < expected["sleep_edge_ns"] * 1e-9 + 1e-9]
    if len(sleeping) != 1:
        raise measure.MeasureError("the count of the frame that completed at power-down was not delivered")
    last = sleeping[0]
    rail = measure.column(table, "v(xdut.vwl)")
    return {
        "enable_to_count_ns": (rises[good[0]] - wake) * 1e9,
        "wrong_after_enable": sum(codes[index] != truth[index] for index in after),
        "last_count_error": abs(codes[last] - truth[last]),
        "vwl_at_enable_mv": float(measure.sample(time, rail, wake)[0]) * 1e3,
        "retained_flips": flips,
    }


if __name__ == "__main__":
    sys.exit(counts_post.main(figures))
