#!/usr/bin/env python3
"""Sizing tables for the kit devices."""

import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

KIT_LIB = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/combined/sky130.lib.spice")
SUPPLY = {"tt": 1.8, "ss": 1.62, "ff": 1.98, "sf": 1.62, "fs": 1.98}
TEMPERATURE = {"tt": 25, "ss": -20, "ff": 85, "sf": -20, "fs": 85}

DEVICES = {
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", +1, [0.15, 0.35, 0.5, 1.0, 2.0]),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", -1, [0.15, 0.35, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": ("sky130_fd_pr__pfet_01v8_lvt", -1, [0.35, 0.5, 1.0, 2.0]),
}
WIDTH = 2.0
INVERTER_WIDTHS = [0.42, 1.0, 2.0, 4.0]
INVERTER_LOADS_FF = [2, 10, 50, 200]


def junctions(w):
    return f"ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"


def run_ngspice(deck, workdir, name):
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    failed = result.returncode != 0 or "rror" in result.stdout + result.stderr
    if failed:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise RuntimeError(f"ngspice failed on {name}")
    return result.stdout


def sweep_deck(corner, model, sign, lengths, data_file):
    vdd = SUPPLY[corner]
    columns = []
    lines = []
    for index, length in enumerate(lengths):
        inst = f"m.xdut{index}.m{model}"
        columns += [f"@{inst}[{p}]" for p in ("id", "gm", "gds", "cgg")]
        lines.append(f"xdut{index} d g 0 0 {model} w={WIDTH} l={length} {junctions(WIDTH)}")
    devices = "\n".join(lines)
    params = " ".join(columns)
    return f"""gmid sweep {model}
.lib {KIT_LIB} {corner}
.temp {TEMPERATURE[corner]}
vd d 0 {sign * vdd / 2}
vg g 0 0
{devices}
.control
set num_threads=1
set wr_singlescale
save {params}
dc vg 0 {sign * vdd} {sign * 0.01}
wrdata {data_file} {params}
.endc
.end
"""


def write_device_tables(corner, out, workdir):
    written = []
    for short, (model, sign, lengths) in DEVICES.items():
        print(f"  sweeping {short} at l = {lengths} um", flush=True)
        data_file = os.path.join(workdir, f"{short}.dat")
        run_ngspice(sweep_deck(corner, model, sign, lengths, data_file), workdir, short)
        raw = np.atleast_2d(np.loadtxt(data_file))
        if raw.shape[0] < 10 or raw.shape[1] != 1 + 4 * len(lengths):
            raise RuntimeError(f"empty or short sweep for {short}")
        vgs = np.abs(raw[:, 0])
        rows = []
        for index, length in enumerate(lengths):
            drain, gm, gds, cgg = (np.abs(raw[:, 1 + 4 * index + k]) for k in range(4))
            keep = (drain > 1e-12) & (gds > 0) & (cgg > 0)
            for v, i, g, o, c in zip(vgs[keep], drain[keep], gm[keep], gds[keep], cgg[keep]):
                rows.append((length, v, g / i, i / WIDTH, g / o, g / (2 * np.pi * c)))
        if not rows:
            raise RuntimeError(f"empty table for {short}")
        path = os.path.join(out, f"{short}_{corner}.csv")
        np.savetxt(path, np.array(rows), delimiter=",", fmt="%.6g",
                   header="l_um,vgs_v,gm_id_per_v,id_w_a_per_um,gm_gds,ft_hz", comments="")
        print(f"  wrote {path} ({len(rows)} rows)", flush=True)
        written.append(path)
    return written


def inverter_deck(corner):
    vdd = SUPPLY[corner]
    lines = []
    meas = []
    for width in INVERTER_WIDTHS:
        wp = 2 * width
        for load in INVERTER_LOADS_FF:
            node = f"o_{width}_{load}".replace(".", "p")
            lines.append(f"xn_{node} {node} in 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 {junctions(width)}")
            lines.append(f"xp_{node} {node} in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 {junctions(wp)}")
            lines.append(f"c_{node} {node} 0 {load}f")
            meas.append(f"meas tran f_{node} trig v(in) val={vdd / 2} rise=1 targ v({node}) val={vdd / 2} fall=1")
            meas.append(f"meas tran r_{node} trig v(in) val={vdd / 2} fall=1 targ v({node}) val={vdd / 2} rise=1")
            meas.append(f"echo result {width} {load} $&f_{node} $&r_{node}")
    devices = "\n".join(lines)
    measures = "\n".join(meas)
    return f"""inverter delay table
.lib {KIT_LIB} {corner}
.temp {TEMPERATURE[corner]}
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 0.1n 20p 20p 3n 6n)
{devices}
.control
set num_threads=1
tran 2p 6.2n
{measures}
.endc
.end
"""


def write_inverter_table(corner, out, workdir):
    print(f"  inverters wn = {INVERTER_WIDTHS} um, loads = {INVERTER_LOADS_FF} fF", flush=True)
    text = run_ngspice(inverter_deck(corner), workdir, "inverter")
    rows = []
    for line in text.splitlines():
        if line.startswith("result"):
            width, load, tphl, tplh = (float(x) for x in line.split()[1:5])
            rows.append((width, 2 * width, load, tphl * 1e12, tplh * 1e12, (tphl + tplh) * 0.5e12))
    if len(rows) != len(INVERTER_WIDTHS) * len(INVERTER_LOADS_FF):
        raise RuntimeError("inverter delay table is incomplete")
    path = os.path.join(out, "inverter_delay.csv")
    np.savetxt(path, np.array(rows), delimiter=",", fmt="%.6g",
               header="wn_um,wp_um,load_ff,tphl_ps,tplh_ps,tpd_ps", comments="")
    print(f"  wrote {path} ({len(rows)} rows)", flush=True)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(SUPPLY))
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    if not os.path.isfile(KIT_LIB):
        print(f"error: no kit library at {KIT_LIB}; set PDK_ROOT", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    try:
        with tempfile.TemporaryDirectory() as workdir:
            print(f"device sweeps at {args.corner}", flush=True)
            write_device_tables(args.corner, args.out, workdir)
            print(f"inverter delays at {args.corner}", flush=True)
            write_inverter_table(args.corner, args.out, workdir)
    except (RuntimeError, OSError, ValueError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    print("done", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
