#!/usr/bin/env python3
# Count figures from the whole-column run

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

import measure

HERE = Path(__file__).parent
PERIOD = 5e-9


def final_levels(log, prefix):
    text = Path(log).read_text(errors="replace")
    found = {int(number): float(value) for number, value in re.findall(rf"(?m)^{prefix}(\d+)\s*=\s*(\S+)", text)}
    if sorted(found) != list(range(16)):
        raise measure.MeasureError(f"{log} holds {len(found)} of the 16 {prefix} storage levels")
    return [found[row] for row in range(16)]


def frames_in_step(time, fsync, edges, vdd):
    """Every host frame must start where the stimulus put its inputs, or the pattern means nothing."""
    falls = measure.crossings(time, fsync, vdd / 2, False)
    for edge in edges:
        if not falls.size or np.min(np.abs(falls - edge)) > 1.5e-9:
            raise measure.MeasureError(f"no frame starts at {edge * 1e9:.2f} ns: the stimulus is out of step with fsync")


def read_run(folder, bench, rows, vdd):
    """The stimulus's expectations, the run's table and its conversions, with frames checked against fsync."""
    expected = json.loads((HERE / "stimulus_expected.json").read_text())[bench][str(rows)]
    table = measure.read_table(Path(folder) / f"{bench}.dat")
    time = measure.column(table, "time")
    frames_in_step(time, measure.column(table, "v(fsync)"), [edge * 1e-9 for edge in expected["frame_edges_ns"]], vdd)

    bits = [measure.column(table, f"v(count{bit})") for bit in range(5)]
    rises, codes = measure.conversions(time, measure.column(table, "v(valid)"), bits, vdd)
    print(f"codes {codes}", file=sys.stderr)
    print(f"true  {expected['codes']}", file=sys.stderr)
    return expected, table, time, rises, codes


def figures(folder, rows, vdd):
    expected, table, time, _, codes = read_run(folder, "counts", rows, vdd)

    replica = measure.column(table, "v(xdut.blr)")
    strobe = measure.column(table, "v(xdut.cmp_clk)")
    edges = measure.crossings(time, strobe, vdd / 2, True)
    if not edges.size:
        raise measure.MeasureError("the comparator was never strobed")
    span = vdd - measure.sample(time, replica, edges - 20e-12)
    count_volts = float(np.median(span)) / rows
    bitline = measure.column(table, "v(xdut.bl)")
    margin = measure.decision_margin(time, strobe, measure.column(table, "v(xdut.top)"), bitline, count_volts, vdd)

    # the held bitline against the DAC span at each conversion's first strobe
    conversions = [edge * 1e-9 for index, edge in enumerate(expected["frame_edges_ns"]) if index not in expected["write_frames"]]
    level = measure.level_error(time, edges, bitline, measure.column(table, "v(xdut.vfull)"), conversions,
                                expected["codes"], rows, vdd)
    print("level error, count by count: " + " ".join(f"{code}:{error:+.2f}" for code, error in sorted(zip(expected["codes"], level))),
          file=sys.stderr)

    # the rail's highest lift over the run, and over the write frames alone, against its settled level
    rail = measure.column(table, "v(xdut.vwl)")
    settled = float(np.median(rail[time > 20e-9]))
    writing = np.zeros(time.size, bool)
    for frame in expected["write_frames"]:
        start = expected["frame_edges_ns"][frame] * 1e-9
        writing |= (time >= start) & (time < start + 8 * PERIOD)
    if not writing.any():
        raise measure.MeasureError("the run has no write frame")
    levels = final_levels(Path(folder) / "run.log", "qm") + final_levels(Path(folder) / "run.log", "qr")
    weights = expected["weights"] + [1] * 16
    return {
        "count_error": measure.count_error(codes, expected["codes"]),
        "nonmonotonic": measure.nonmonotonic(codes, expected["codes"]),
        "flipped_cells": measure.flipped_cells(levels, weights, vdd),
        "decision_margin_count": margin,
        "level_error_count": float(np.max(np.abs(level))),
        "conversions": len(codes),
        "swing_mv": float(np.median(span)) * 1e3,
        "vwl_mv": settled * 1e3,
        "vwl_lift_mv": (float(np.max(rail[time > 20e-9])) - settled) * 1e3,
        "vwl_write_lift_mv": (float(np.max(rail[writing])) - settled) * 1e3,
    }


def main(figures=figures):
    """Print the figures of the run in SIGNOFF_DIR, or the named folder; fail on anything unread."""
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        rows = int(measure.setting("SIGNOFF_ROWS"))
        vdd = measure.setting("SIGNOFF_VDD")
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
