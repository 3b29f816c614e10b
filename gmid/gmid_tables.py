#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gmid_tables.py    gm/ID tables of the hv devices at three corners
# ---------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

GMID_DIR = Path(__file__).resolve().parent
ROOT = GMID_DIR.parent
SWEEP_DECK = GMID_DIR / "gmid_sweep.spice"

# ---------------------------------------------------------------------------
# Sweep settings
# ---------------------------------------------------------------------------
CORNERS = {
    "tt": ("mos_tt", 27),
    "ss": ("mos_ss", -20),
    "ff": ("mos_ff", 85),
}
DEVICES = ("nmos", "pmos")
LENGTHS = (("450n", 0.45), ("1u", 1.0), ("2u", 2.0), ("4u", 4.0), ("8u", 8.0))
WIDTH_UM = 10.0
VGS = np.round(np.arange(0.20, 2.5 + 1e-9, 0.01), 2)
GMID_TARGETS = (8, 10, 12, 15)

OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# The op-point gm is compared with the central difference of the swept
# current. At 10 mV steps the difference itself is off by up to
# (gm/ID * 10 mV)^2 / 6, about 1.4 % in weak inversion, hence the 3 % bound.
GM_TOLERANCE = 0.03
GM_CHECK_MIN_ID_PER_W = 1e-9


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("gmid: PDK_ROOT is not set")
    ngspice_dir = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    models = ngspice_dir / "models" / "cornerMOShv.lib"
    osdi = [ngspice_dir / "osdi" / name for name in OSDI_FILES]
    for path in [models, *osdi]:
        if not path.is_file():
            sys.exit(f"gmid: missing kit file {path}")
    return models, osdi


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
def run_corner(corner, run_dir, models, osdi):
    library, temperature = CORNERS[corner]
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in run_dir.glob("gmid_*.dat"):
        stale.unlink()

    spiceinit = ["set num_threads=1"] + [f"osdi '{path}'" for path in osdi]
    (run_dir / ".spiceinit").write_text("\n".join(spiceinit) + "\n")

    deck = [
        f"gm/ID sweep of the hv devices, corner {corner}",
        f".lib {models} {library}",
        f".temp {temperature}",
        f".include {SWEEP_DECK}",
        ".end",
    ]
    (run_dir / "gmid_run.spice").write_text("\n".join(deck) + "\n")

    with open(run_dir / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "gmid_run.spice"], cwd=run_dir,
                                stdout=log, stderr=subprocess.STDOUT)
    log_text = (run_dir / "ngspice.log").read_text()
    if result.returncode != 0:
        sys.exit(f"gmid: ngspice failed at {corner}, see {run_dir / 'ngspice.log'}")
    for line in log_text.splitlines():
        if line.lower().startswith("error"):
            sys.exit(f"gmid: ngspice reported '{line.strip()}' at {corner}")

    return {device: read_sweep(run_dir / f"gmid_{device}.dat", device, corner)
            for device in DEVICES}


def read_sweep(path, device, corner):
    if not path.is_file():
        sys.exit(f"gmid: {path} was not written")
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)

    expected = ["v-sweep"]
    for suffix, _ in LENGTHS:
        instance = f"@n.x{device}_{suffix}.nsg13_hv_{device}"
        expected += [f"i(vdrain_{device[0]}_{suffix})", f"{instance}[gm]", f"{instance}[gds]"]
    if header != expected:
        sys.exit(f"gmid: unexpected columns in {path}: {header}")
    if data.shape != (len(VGS), len(expected)):
        sys.exit(f"gmid: {path} holds {data.shape}, expected {(len(VGS), len(expected))}")
    if not np.all(np.isfinite(data)):
        sys.exit(f"gmid: {path} holds non-finite values")
    if not np.allclose(data[:, 0], VGS, atol=1e-6):
        sys.exit(f"gmid: {path} does not follow the VGS grid")

    sweeps = {}
    for index, (suffix, length) in enumerate(LENGTHS):
        current = np.abs(data[:, 1 + 3 * index])
        gm = data[:, 2 + 3 * index]
        gds = data[:, 3 + 3 * index]
        if np.any(current <= 0) or np.any(gm <= 0) or np.any(gds <= 0):
            sys.exit(f"gmid: {device} L = {length} um at {corner} has a zero or negative value")
        check_gm(current, gm, device, corner, length)
        sweeps[length] = {
            "id_per_w": current / WIDTH_UM,
            "gm_id": gm / current,
            "gm_gds": gm / gds,
        }
    return sweeps


def check_gm(current, gm, device, corner, length):
    numeric = np.gradient(current, VGS)
    valid = current / WIDTH_UM > GM_CHECK_MIN_ID_PER_W
    valid[[0, -1]] = False
    error = np.abs(numeric[valid] / gm[valid] - 1)
    if error.size == 0 or error.max() > GM_TOLERANCE:
        worst = error.max() if error.size else float("nan")
        sys.exit(f"gmid: op-point gm of {device} L = {length} um at {corner} "
                 f"differs from dI/dVGS by {worst:.1%}")


# ---------------------------------------------------------------------------
# Tables and summary
# ---------------------------------------------------------------------------
def write_table(path, sweeps):
    lines = ["l_um,vgs,id_per_w,gm_id,gm_gds"]
    for length, sweep in sweeps.items():
        for k, vgs in enumerate(VGS):
            lines.append(f"{length:g},{vgs:.2f},{sweep['id_per_w'][k]:.4e},"
                         f"{sweep['gm_id'][k]:.4g},{sweep['gm_gds'][k]:.4g}")
    path.write_text("\n".join(lines) + "\n")


def at_gmid(sweep, target):
    """VGS and ID/W where gm/ID falls through target above its peak."""
    gm_id = sweep["gm_id"]
    peak = int(np.argmax(gm_id))
    for k in range(peak, len(VGS) - 1):
        if gm_id[k] >= target > gm_id[k + 1]:
            fraction = (gm_id[k] - target) / (gm_id[k] - gm_id[k + 1])
            vgs = VGS[k] + fraction * (VGS[k + 1] - VGS[k])
            log_id = np.log(sweep["id_per_w"][k]) + fraction * (
                np.log(sweep["id_per_w"][k + 1]) - np.log(sweep["id_per_w"][k]))
            return vgs, float(np.exp(log_id))
    return None


def summary_lines(results):
    header = "device        corner  l_um" + "".join(
        f"   gm/ID={target:<2d} vgs  id_per_w" for target in GMID_TARGETS)
    lines = [header]
    for device in DEVICES:
        for corner in CORNERS:
            for length, sweep in results[corner][device].items():
                row = f"sg13_hv_{device}  {corner:6s}  {length:4g}"
                for target in GMID_TARGETS:
                    point = at_gmid(sweep, target)
                    if point is None:
                        row += f"   {'not reached':>21s}"
                    else:
                        row += f"   {point[0]:10.3f}  {point[1]:.3e}"
                lines.append(row)
    return lines


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of sg13_hv_nmos and sg13_hv_pmos")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "gmid",
                        help="folder for the ngspice runs")
    parser.add_argument("--output", type=Path, default=GMID_DIR,
                        help="folder for the CSV tables and the summary")
    args = parser.parse_args()

    models, osdi = kit_paths()
    results = {}
    for corner in CORNERS:
        results[corner] = run_corner(corner, args.build / corner, models, osdi)

    args.output.mkdir(parents=True, exist_ok=True)
    for corner, by_device in results.items():
        for device, sweeps in by_device.items():
            write_table(args.output / f"sg13_hv_{device}_{corner}.csv", sweeps)

    lines = summary_lines(results)
    (args.output / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
