#!/usr/bin/env python3
"""gm/ID tables for sg13_lv_nmos and sg13_lv_pmos"""

import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LENGTHS_UM = [0.13, 0.25, 0.5, 1.0, 2.0]
WIDTH_UM = 1.0
VDS = 0.6
VGS_STOP = 1.2
VGS_STEP = 0.005
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
QUANTITIES = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth"]
TABLE_COLUMNS = ["vgs", "id", "gm_id", "id_w", "gm_gds", "ft_hz", "vth"]


def instance_name(kind, index):
    return f"x{kind}{index}"


def vector_name(kind, index, quantity):
    return f"@n.{instance_name(kind, index)}.n{DEVICES[kind]}[{quantity}]"


def junctions(width_um):
    area = width_um * 0.34
    perimeter = 2 * (width_um + 0.34)
    return f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u"


def write_deck(folder, corner, temp):
    lines = [
        "gm/ID sweep of sg13_lv devices",
        f".lib cornerMOSlv.lib mos_{corner}",
        f".temp {temp}",
        "",
        "* nmos biased from the sweep, pmos mirrored to negative voltages",
        "vgs gn 0 0",
        f"vdsn dn 0 {VDS}",
        f"vdsp dp 0 {-VDS}",
        "egp gp 0 gn 0 -1",
    ]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"{instance_name('nmos', index)} dn gn 0 0 sg13_lv_nmos "
                     f"w={WIDTH_UM}u l={length}u ng=1 {junctions(WIDTH_UM)}")
        lines.append(f"{instance_name('pmos', index)} dp gp 0 0 sg13_lv_pmos "
                     f"w={WIDTH_UM}u l={length}u ng=1 {junctions(WIDTH_UM)}")
    vectors = [vector_name(kind, index, quantity)
               for kind in DEVICES for index in range(len(LENGTHS_UM)) for quantity in QUANTITIES]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        f"dc vgs 0 {VGS_STOP} {VGS_STEP}",
        "wrdata sweep.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    deck = folder / "gmid_sweep.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, vectors


def run_ngspice(folder, deck):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("error: PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        sys.exit(f"error: no ngspice init file at {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    # drop the last sweep so that a failed run cannot leave stale data behind
    (folder / "sweep.dat").unlink(missing_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / "gmid_sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "sweep.dat").is_file():
        sys.exit(f"error: ngspice failed, see {folder / 'gmid_sweep.log'}")


def read_sweep(path, vectors):
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    expected = ["v-sweep"] + vectors
    if len(header) != len(expected) or data.shape[1] != len(expected):
        raise ValueError(f"{path}: expected {len(expected)} columns, found {len(header)}")
    if not np.all(np.isfinite(data)) or data.shape[0] < 10:
        raise ValueError(f"{path}: sweep is empty or holds non-numbers")
    return {name: data[:, column] for column, name in enumerate(expected)}


def build_table(sweep, kind, index):
    def value(quantity):
        return sweep[vector_name(kind, index, quantity)]

    drain_current = np.abs(value("ids"))
    gm = np.abs(value("gm"))
    gds = np.abs(value("gds"))
    gate_capacitance = np.abs(value("cgg")) + np.abs(value("cgsol")) + np.abs(value("cgdol"))
    with np.errstate(divide="ignore", invalid="ignore"):
        table = np.column_stack([
            sweep["v-sweep"],
            drain_current,
            gm / drain_current,
            drain_current / WIDTH_UM,
            gm / gds,
            gm / (2 * math.pi * gate_capacitance),
            np.abs(value("vth")),
        ])
    # keep the points above leakage, where gm/ID is physical
    valid = drain_current > 1e-12
    return table[valid]


def check_table(table, kind, length):
    gm_id = table[:, 2]
    # weak inversion cannot beat 1/(n UT) with n >= 1
    if np.nanmax(gm_id) > 40 or np.nanmin(gm_id) < 0.5:
        raise ValueError(f"{kind} L={length}u: gm/ID out of range")
    if np.any(np.diff(table[:, 1]) <= 0):
        raise ValueError(f"{kind} L={length}u: drain current is not rising with VGS")


def interpolate_at(table, gm_id_target):
    gm_id = table[:, 2]
    # gm/ID falls with VGS above weak inversion, so use that branch
    peak = int(np.argmax(gm_id))
    branch = table[peak:]
    if gm_id_target > branch[0, 2] or gm_id_target < branch[-1, 2]:
        return None
    order = np.argsort(branch[:, 2])
    return [np.interp(gm_id_target, branch[order, 2], branch[order, column])
            for column in range(table.shape[1])]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gmid")
    args = parser.parse_args()

    folder = args.out
    folder.mkdir(parents=True, exist_ok=True)
    deck, vectors = write_deck(folder, args.corner, args.temp)
    print(f"gmid: sweeping {len(DEVICES)} devices at {len(LENGTHS_UM)} lengths, "
          f"{args.corner}, {args.temp:g} C, |VDS| = {VDS} V")
    run_ngspice(folder, deck)
    print("gmid: ngspice finished, building tables")
    sweep = read_sweep(folder / "sweep.dat", vectors)

    # write one table per device and length
    summary = []
    for kind in DEVICES:
        for index, length in enumerate(LENGTHS_UM):
            table = build_table(sweep, kind, index)
            check_table(table, kind, length)
            name = f"{DEVICES[kind]}_l{length:g}u_{args.corner}_{args.temp:g}c.csv"
            np.savetxt(folder / name, table, delimiter=",", header=",".join(TABLE_COLUMNS),
                       comments="", fmt="%.6g")
            print(f"gmid: wrote {folder / name}")
            for target in (5, 10, 15, 20, 25):
                point = interpolate_at(table, target)
                if point is not None:
                    summary.append((kind, length, target, point))

    # print the sizing summary
    print()
    print(f"{'device':6} {'L um':>5} {'gm/ID':>6} {'|VGS| V':>8} {'ID/W A/um':>10} "
          f"{'gm/gds':>7} {'fT Hz':>9} {'|VTH| V':>8}")
    for kind, length, target, point in summary:
        print(f"{kind:6} {length:5.2f} {target:6.0f} {point[0]:8.3f} {point[3]:10.3e} "
              f"{point[4]:7.1f} {point[5]:9.3e} {point[6]:8.3f}")


if __name__ == "__main__":
    main()
