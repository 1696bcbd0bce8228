#!/usr/bin/env python3
# Read margin figures from the half-cell sweeps

import os
import sys
from pathlib import Path

import numpy as np

import measure


def margins(folder):
    files = sorted(Path(folder).glob("margin*.dat"))
    if not files:
        raise measure.MeasureError(f"no margin*.dat in {folder}")
    found = []
    for path in files:
        table = measure.read_table(path)
        vin = measure.column(table, "v-sweep")
        cells = sorted({int(name[4:-1]) for name in table if name.startswith("v(ql")})
        if not cells:
            raise measure.MeasureError(f"{path} holds no half-cell curves")
        for cell in cells:
            left = measure.column(table, f"v(ql{cell})")
            right = measure.column(table, f"v(qr{cell})")
            found.append(measure.state_margins(vin, left, right))
        print(f"read {len(cells)} cells from {path.name}", file=sys.stderr)
    return np.array(found).reshape(-1, 2)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        states = margins(folder) * 1e3
        values = states.min(axis=1)
        print(f"margin_m4s_mv = {measure.mean_minus_sigma(values, 4.0):.4f}")
        print(f"margin_mean_mv = {values.mean():.4f}")
        print(f"margin_sigma_mv = {values.std(ddof=1):.4f}")
        print(f"margin_min_mv = {values.min():.4f}")
        print(f"margin_cells = {len(values)}")
        print(f"ad_statistic = {measure.anderson_darling(values):.4f}")

        # Report each state apart, since the minimum of two close normals is skewed
        for index, state in enumerate(("weight1", "weight0")):
            print(f"margin_m4s_{state}_mv = {measure.mean_minus_sigma(states[:, index], 4.0):.4f}")
            print(f"ad_statistic_{state} = {measure.anderson_darling(states[:, index]):.4f}")
    except measure.MeasureError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
