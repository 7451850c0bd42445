#!/usr/bin/env python3
"""Sweeps the kit's lv MOS devices into gm/ID tables and the PMOS diode's slope factor.

Writes build/sizing/{nmos,pmos}_{corner}.csv and build/sizing/pmos_diode_n.csv.
"""

import argparse
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
LENGTHS_UM = [0.13, 0.25, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 2.0
BOLTZMANN_OVER_Q = 8.617333e-5


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi"))]
    lines.append(f"setcs sourcepath = ( $sourcepath {KIT / 'models'} )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder):
    path = folder / "sweep.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"})
    if result.returncode or "Error" in result.stdout + result.stderr:
        sys.exit(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")


def read_columns(path, count):
    data = np.loadtxt(path)
    # wrdata repeats the sweep value before every vector
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def device_table(kind, corner, temp, folder):
    """gm/ID, ID/W, gm/gds and fT against VGS at |VDS| = 0.6 V for every length."""
    rows = []
    sign = 1 if kind == "nmos" else -1
    for length in LENGTHS_UM:
        inst = f"@n.xm.nsg13_lv_{kind}"
        deck = f"""sweep
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
vd d 0 {0.6 * sign}
vg g 0 0
xm d g 0 0 sg13_lv_{kind} w={WIDTH_UM}u l={length}u
.control
save i(vd) {inst}[gm] {inst}[gds] {inst}[cgg]
dc vg 0 {1.2 * sign} {0.01 * sign}
wrdata table.txt i(vd) {inst}[gm] {inst}[gds] {inst}[cgg]
.endc
.end
"""
        run(deck, folder)
        vgs, (current, gm, gds, cgg) = read_columns(folder / "table.txt", 4)
        current = np.abs(current)
        for k in range(len(vgs)):
            if current[k] < 1e-12:
                continue
            rows.append((length, abs(vgs[k]), current[k], gm[k] / current[k], current[k] / WIDTH_UM,
                         gm[k] / max(gds[k], 1e-15), gm[k] / (2 * math.pi * max(cgg[k], 1e-18))))
    return rows


def diode_slope(corner, temp, folder, width_um=8.0, length_um=0.5):
    """n of the detector's PMOS diode half unit from d ln(I)/d V_SG in weak inversion."""
    deck = f"""diode
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
vs s 0 1.2
id d 0 dc 1n
xm d d s s sg13_lv_pmos w={width_um}u l={length_um}u
.control
dc id 1n 1u 1n
wrdata diode.txt v(d)
.endc
.end
"""
    run(deck, folder)
    current, (drain,) = read_columns(folder / "diode.txt", 1)
    vsg = 1.2 - drain
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    # weak inversion: below a tenth of the specific current the slope is flat
    slope = np.gradient(np.log(current), vsg)
    window = (current > 5e-9) & (current < 50e-9)
    return float(np.median(1.0 / (thermal * slope[window]))), thermal


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        spiceinit(folder)
        for kind in ("nmos", "pmos"):
            for corner, temp in (("tt", 27), ("ss", 0), ("ff", 70)):
                rows = device_table(kind, corner, temp, folder)
                with open(out / f"{kind}_{corner}.csv", "w") as table:
                    table.write("l_um,vgs_v,id_a,gm_id_per_v,id_w_a_per_um,gm_gds,ft_hz\n")
                    for row in rows:
                        table.write(",".join(f"{value:.6g}" for value in row) + "\n")
        with open(out / "pmos_diode_n.csv", "w") as table:
            table.write("corner,temp_c,n,n_ut_mv,n_ut_ln5_mv\n")
            for corner, temp in (("tt", 0), ("tt", 27), ("tt", 70), ("ss", 0), ("ff", 70)):
                slope, thermal = diode_slope(corner, temp, folder)
                table.write(f"{corner},{temp},{slope:.4f},{slope * thermal * 1e3:.3f},{slope * thermal * math.log(5) * 1e3:.3f}\n")
    print((out / "pmos_diode_n.csv").read_text(), end="")


if __name__ == "__main__":
    main()
