#!/usr/bin/env python3
# Host stimulus generator for the whole-column benches

import argparse
import json
import random
from pathlib import Path

PERIOD = 5e-9
FRAME = 8 * PERIOD
RESET_RELEASE = 11e-9
# first edge of the first frame after reset, and after en rises; both follow from the logic's synchroniser
FIRST_EDGE = 27.5e-9
WAKE_EDGE = 19e-9
PINS = ["rst_n", "en", "range16", *[f"act{row}" for row in range(16)], "we", *[f"waddr{bit}" for bit in range(4)], "wdata"]
HERE = Path(__file__).parent
MIXED = [1, 0, 1, 1, 0, 1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 1]


class Host:
    """Pin levels over time, with frames counted from the first edge of the set-up frame."""

    def __init__(self, rows, weights):
        self.rows = rows
        self.levels = {pin: [(0.0, 0)] for pin in PINS}
        self.levels["en"] = [(0.0, 1)]
        self.levels["range16"] = [(0.0, int(rows == 16))]
        self.set(RESET_RELEASE, rst_n=1)
        self.weights = list(weights)
        self.initial = list(weights)
        self.edge = FIRST_EDGE
        self.edges, self.codes, self.valid_times, self.writes, self.log = [], [], [], [], []

    def set(self, time, **values):
        for pin, value in values.items():
            if self.levels[pin][-1][1] != value:
                self.levels[pin].append((time, value))

    def frame(self, we=0, waddr=0, wdata=0, act=0):
        """Present one frame's inputs half a frame before its first edge."""
        self.edge += FRAME
        change = self.edge - FRAME / 2 + 1e-9
        self.set(change, we=we, wdata=wdata, **{f"act{row}": act >> row & 1 for row in range(16)},
                 **{f"waddr{bit}": waddr >> bit & 1 for bit in range(4)})
        self.edges.append(self.edge)
        self.log.append((we, waddr, wdata, act))
        if we:
            self.writes.append(len(self.edges) - 1)
            self.weights[waddr] = wdata
        else:
            self.codes.append(sum(self.weights[row] for row in range(self.rows) if act >> row & 1))
            self.valid_times.append(self.edge + FRAME)

    def sleep(self):
        """Drop en in cycle 4 of the frame in progress; the last result comes at the next first edge."""
        self.set(self.edge + 4 * PERIOD + 1e-9, en=0)
        self.sleep_edge = self.edge + FRAME

    def wake(self, time):
        self.set(time, en=1)
        self.wake_time = time
        self.edge = time + WAKE_EDGE - FRAME

    def expected(self, stop):
        return {"codes": self.codes, "initial": self.initial, "weights": self.weights, "stop_s": stop,
                "frame_edges_ns": [round(edge * 1e9, 3) for edge in self.edges], "write_frames": self.writes,
                "valid_ns": [round(time * 1e9, 3) for time in self.valid_times]}


def counts(rows):
    """Every count of the range once, each from its own rows and in shuffled order, around three writes.

    The weights start as ones by .ic with one row at zero. That row is written to 1, the counts that need
    every weight run, two rows are written to 0, and the rest run with both zero-weight rows active against
    the low bitline. Count 0 and count 1 are one-hot conversions that read a 0 and a 1 back.
    """
    order = random.Random(rows).sample
    filled, zeros = 3, ((5, 10) if rows == 16 else (2, 5))
    weights = [int(row != filled) for row in range(16)]
    host = Host(rows, weights)

    # Write the missing 1, then convert the counts that need all weights
    host.frame(we=1, waddr=filled, wdata=1)
    before = [rows, rows - 1, *order(range(2, rows - 1), 2)]
    remaining = [count for count in range(rows + 1) if count not in before]
    ones = list(range(rows))
    for count in order(before, len(before)):
        host.frame(act=sum(1 << row for row in order(ones, count)))

    # Write two zeros, then convert with them active
    for row in zeros:
        host.frame(we=1, waddr=row, wdata=0)
    ones = [row for row in range(rows) if row not in zeros]
    for count in order(remaining, len(remaining)):
        if count == 0:
            act = 1 << zeros[0]
        elif count == 1:
            act = 1 << order(ones, 1)[0]
        else:
            act = sum(1 << row for row in [*order(ones, count), *zeros])
        host.frame(act=act)
    return host, host.edge + FRAME + 8e-9


def activation(weights, rows, count):
    """Activate count rows of weight 1 and two rows of weight 0."""
    ones = [row for row in range(rows) if weights[row]][:count]
    zeros = [row for row in range(rows) if not weights[row]][:2]
    return sum(1 << row for row in ones + zeros)


def wake(rows):
    host = Host(rows, MIXED)
    before = activation(MIXED, rows, 6 if rows == 16 else 4)
    after = [activation(MIXED, rows, count) for count in ((7, 3) if rows == 16 else (3, 1))]

    # power down in the middle of the first conversion
    host.frame(act=before)
    host.sleep()

    # stay down long enough for the rail to discharge, then wake on a high clock phase
    down = host.sleep_edge + 60e-9
    wake_time = down - (down - 2.5e-9) % PERIOD + 1e-9
    host.wake(wake_time)
    for act in after:
        host.frame(act=act)
    return host, host.edge + FRAME + 8e-9


def power(rows):
    host = Host(rows, [1] * 16)
    for _ in range(3):
        host.frame(act=0xFFFF)
    host.window = (host.edges[1], host.edges[1] + 2 * FRAME)
    return host, host.edge + FRAME + 8e-9


def standby():
    host = Host(16, MIXED)
    host.frame(act=0x0F0F)
    host.sleep()
    host.window = (host.sleep_edge + 100e-9, host.sleep_edge + 150e-9)
    return host, host.sleep_edge + 150.5e-9


def pwl(points, edge=50e-12):
    """Inverted levels, because each pin is driven through a kit inverter."""
    words = []
    for time, value in points:
        level = "0" if value else "{vdd}"
        if words:
            words.append(f"{time:.7e} {previous}")
            time += edge
        words.append(f"{time:.7e} {level}")
        previous = level
    return " ".join(words)


def storage_node(column, row, side):
    """A storage node of the extracted column, whose flat netlist names it xc{row}_{side}.

    signoff renames such paths only below an instance in the deck itself, and the columns sit inside xdut.
    """
    return f"v(xdut.{column}.xc{row}_{side})"


def storage(initial, replica):
    """Power-up levels of every storage node, and their levels at the end of the run."""
    lines = ["* power-up state of the storage nodes (q low holds weight 1)"]
    for column, weights in (("xmain", initial), ("xrep", [replica] * 16)):
        for row, weight in enumerate(weights):
            low, high = ("0", "{vdd}") if weight else ("{vdd}", "0")
            lines.append(f".ic {storage_node(column, row, 'q')}={low} {storage_node(column, row, 'qb')}={high}")
    lines += ["", "* storage nodes at the end of the run"]
    for prefix, column in (("qm", "xmain"), ("qr", "xrep")):
        lines += [f".meas tran {prefix}{row} find {storage_node(column, row, 'q')} at={{stop - 0.1n}}" for row in range(16)]
        lines.append(".save " + " ".join(storage_node(column, row, "q") for row in range(16)))
    return lines + [""]


def write(out, name, runs, replica=1):
    """One stimulus file; with two runs a B source picks the one that the rows parameter asks for."""
    lines = [f"* imacol {name} stimulus", "* Generated by benches/make_stimulus.py; edit the generator, not this file.", ""]
    expected = {}
    for rows, (host, stop) in runs.items():
        expected[str(rows)] = host.expected(stop)
        if hasattr(host, "wake_time"):
            expected[str(rows)] |= {"wake_ns": round(host.wake_time * 1e9, 3), "sleep_edge_ns": round(host.sleep_edge * 1e9, 3)}
        elif hasattr(host, "sleep_edge"):
            expected[str(rows)] |= {"sleep_edge_ns": round(host.sleep_edge * 1e9, 3)}
        suffix = f"_{rows}" if len(runs) > 1 else "_src"
        lines.append(f"* host inputs, {rows}-row run")
        lines += [f"v{pin}{suffix} {pin}{suffix} 0 pwl({pwl(host.levels[pin])})" for pin in PINS]
        lines.append("")
    hosts = [host for host, _ in runs.values()]
    if hasattr(hosts[0], "window"):
        starts, ends = [f"{host.window[0]:.7e}" for host in hosts], [f"{host.window[1]:.7e}" for host in hosts]
        if len(runs) > 1:
            lines.append(f".param window_from={{rows > 12 ? {starts[0]} : {starts[1]}}} window_to={{rows > 12 ? {ends[0]} : {ends[1]}}}")
        else:
            lines.append(f".param window_from={starts[0]} window_to={ends[0]}")
    if len(runs) > 1:
        lines.append("* pick the run that the rows parameter asks for")
        lines.append(".param pick16={rows > 12 ? 1 : 0} pick8={rows > 12 ? 0 : 1}")
        for pin in PINS:
            lines.append(f"b{pin} {pin}_src 0 v = pick16 * v({pin}_16) + pick8 * v({pin}_8)")
        lines.append(f".param stop={{rows > 12 ? {runs[16][1]:.7e} : {runs[8][1]:.7e}}}")
    else:
        lines.append(f".param stop={next(iter(runs.values()))[1]:.7e}")
    # Both runs start from one set of storage levels, since .ic cannot follow the rows parameter
    initial = {tuple(host.initial) for host, _ in runs.values()}
    if len(initial) != 1:
        raise SystemExit(f"{name}: the runs start from different weights, which one .ic cannot set")
    lines += ["", *storage(next(iter(runs.values()))[0].initial, replica)]
    (out / f"{name}_stimulus.sp").write_text("\n".join(lines) + "\n")
    return expected


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=HERE, help="folder for the stimulus files")
    out = parser.parse_args().out
    out.mkdir(parents=True, exist_ok=True)
    expected = {"generator": "benches/make_stimulus.py", "first_edge_ns": FIRST_EDGE * 1e9, "wake_edge_ns": WAKE_EDGE * 1e9}
    expected["counts"] = write(out, "counts", {16: counts(16), 8: counts(8)}, replica=0)
    expected["wake"] = write(out, "wake", {16: wake(16), 8: wake(8)})
    expected["power"] = write(out, "power", {16: power(16), 8: power(8)})
    expected["standby"] = write(out, "standby", {16: standby()})
    (out / "stimulus_expected.json").write_text(json.dumps(expected, indent=1) + "\n")
    for name in ("counts", "wake", "power", "standby"):
        for rows, run in expected[name].items():
            if rows != "generator":
                print(f"{name}, {rows} rows: {len(run['frame_edges_ns'])} frames, {len(run['codes'])} conversions, stop {run['stop_s'] * 1e9:.1f} ns")


if __name__ == "__main__":
    main()
