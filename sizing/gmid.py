"""gm/ID and delay tables of sg13_lv MOS at the typical corner, made with ngspice on the kit.

Writes build/tables/{nmos,pmos}.csv with one row a (L, VGS) point at |VDS| = 0.6 V, W = 10 um:
l_um, vgs, id_a, gm_s, gds_s, cgg_f, gm_id, id_w (A/um), gain, ft_hz.
"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

LENGTHS = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0]
WIDTH = 10e-6
VDS = 0.6


def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(kind, length, out):
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    sign = 1 if kind == "nmos" else -1
    dev = f"@n.x1.nsg13_lv_{kind}"
    return f"""gmid {kind} {length}
.lib {models}/cornerMOSlv.lib mos_tt
.temp 27
vd d 0 {sign * VDS}
vg g 0 0
x1 d g 0 0 sg13_lv_{kind} w={WIDTH} l={length * 1e-6}
.control
save {dev}[ids] {dev}[gm] {dev}[gds] {dev}[cgg]
dc vg 0 {sign * 1.2} {sign * 0.01}
wrdata {out} {dev}[ids] {dev}[gm] {dev}[gds] {dev}[cgg]
.endc
.end
"""


def table(kind, folder):
    rows = []
    for length in LENGTHS:
        out = folder / f"{kind}_{length}.dat"
        path = folder / f"{kind}_{length}.sp"
        path.write_text(deck(kind, length, out))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        if done.returncode or not out.exists():
            sys.exit(f"ngspice failed for {kind} L={length}: {done.stdout[-500:]}{done.stderr[-500:]}")
        data = np.loadtxt(out)
        vgs = np.abs(data[:, 0])
        ids, gm, gds, cgg = (np.abs(data[:, k]) for k in (1, 3, 5, 7))
        keep = ids > 1e-12
        for v, i, g, o, c in zip(vgs[keep], ids[keep], gm[keep], gds[keep], cgg[keep]):
            rows.append((length, v, i, g, o, c, g / i, i / (WIDTH * 1e6), g / o, g / (2 * np.pi * c)))
    return np.array(rows)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/tables").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    header = "l_um,vgs,id_a,gm_s,gds_s,cgg_f,gm_id,id_w,gain,ft_hz"
    for kind in ("nmos", "pmos"):
        np.savetxt(folder / f"{kind}.csv", table(kind, folder), delimiter=",", header=header, comments="", fmt="%.6g")


if __name__ == "__main__":
    main()
