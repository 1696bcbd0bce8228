#!/usr/bin/env python3
# Enable-to-count figures from the wake run

import json
import os
import sys
from pathlib import Path

import numpy as np

import measure
from counts_post import final_levels, frames_in_step

HERE = Path(__file__).parent


def figures(folder, rows, vdd):
    expected = json.loads((HERE / "stimulus_expected.json").read_text())["wake"][str(rows)]
    table = measure.read_table(Path(folder) / "wake.dat")
    time = measure.column(table, "time")
    frames_in_step(time, measure.column(table, "v(fsync)"), [edge * 1e-9 for edge in expected["frame_edges_ns"]], vdd)

    bits = [measure.column(table, f"v(count{bit})") for bit in range(5)]
    rises, codes = measure.conversions(time, measure.column(table, "v(valid)"), bits, vdd)
    truth = expected["codes"]
    print(f"codes {codes}", file=sys.stderr)
    print(f"true  {truth}", file=sys.stderr)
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


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        rows = int(float(os.environ.get("SIGNOFF_ROWS", "16")))
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        if rows not in (8, 16):
            raise measure.MeasureError(f"rows is {rows}, not 8 or 16")
        for name, value in figures(folder, rows, vdd).items():
            print(f"{name} = {value:.6g}")
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
