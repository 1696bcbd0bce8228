#!/usr/bin/env python3
# SAR sequence figures

import sys
from pathlib import Path

import numpy as np

import measure

# Trial decisions and final codes of the two chains, from the levels the bench sets
EXPECTED = {"a": ([0, 1, 0, 0, 0], 4), "b": ([1, 0, 1, 1, 0], 11)}
PROBES = 16
STEP = 60e-12


def chain(table, time, strobes, name, vdd):
    dec = measure.column(table, f"v(dec_{name})")
    reads = list(strobes[1:]) + [time[-1] - 0.1e-9]
    decisions = measure.levels_before(time, dec, reads, vdd)
    bits = [measure.levels_before(time, measure.column(table, f"v({bit}_{name})"), [time[-1] - 0.1e-9], vdd)[0]
            for bit in ("q3", "q2", "q1", "q0", "top_bit")]
    # A probe flop still between the rails at the read went metastable, so it counts as a miss at its delay
    probes = np.array([measure.settled_levels(time, measure.column(table, f"v(p_{name}_{k})"), reads, vdd)
                       for k in range(PROBES)]).T

    # Time the first tap against dec itself
    tap = measure.column(table, f"v(d_{name}_0)")
    start = strobes[0]
    moves = [measure.crossings(time, wave, vdd / 2, rising)
             for wave in (dec, tap) for rising in (True, False)]
    first = [edges[edges > start] for edges in moves]
    if not all(edges.size for edges in first):
        raise measure.MeasureError(f"dec_{name} and its first tap do not both move after the first strobe")
    dec_edge = min(first[0][0], first[1][0])
    tap_edge = min(first[2][0], first[3][0])
    base = tap_edge - dec_edge
    if not 0 <= base < STEP:
        raise measure.MeasureError(f"the first tap of dec_{name} lags it by {base * 1e12:.1f} ps")
    delays = base + STEP * np.arange(PROBES)

    expected, code = EXPECTED[name]
    wrong = sum(d != e for d, e in zip(decisions, expected))
    missed = sum(b != d for b, d in zip(bits, decisions))
    read = 8 * bits[0] + 4 * bits[1] + 2 * bits[2] + bits[3] + 16 * bits[4] * (bits[:4] == [1, 1, 1, 1])
    print(f"chain {name}: decisions {decisions}, register {bits}, code {read} for {code}", file=sys.stderr)
    return wrong, missed, measure.capture_slack(decisions, probes, delays), read


def figures(folder, vdd):
    table = measure.read_table(Path(folder) / "sar.dat")
    time = measure.column(table, "time")
    strobes = measure.crossings(time, measure.column(table, "v(cmp_clk)"), vdd / 2, True)
    if len(strobes) != 5:
        raise measure.MeasureError(f"{len(strobes)} strobes where a conversion has 5")
    results = [chain(table, time, strobes, name, vdd) for name in EXPECTED]
    return {
        "wrong_decisions": sum(result[0] for result in results),
        "capture_errors": sum(result[1] for result in results),
        "capture_slack_ps": min(result[2] for result in results) * 1e12,
        "code_errors": sum(result[3] != EXPECTED[name][1] for name, result in zip(EXPECTED, results)),
    }


if __name__ == "__main__":
    sys.exit(measure.report(figures))
