#!/usr/bin/env python3
# =============================================================================
# gmid.py    gm/ID tables of the sg13_hv MOS devices
# =============================================================================

import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent
TABLES = ROOT / "tables"

CORNER = "tt"
TEMP_C = 27
WIDTH_UM = 10.0
VDS_V = 1.0
VGS_START, VGS_STOP, VGS_STEP = 0.3, 2.0, 0.05

# Minimum lengths are 0.45 um (nmos) and 0.40 um (pmos) in the kit's PCells
DEVICES = {
    "nmos": {"model": "sg13_hv_nmos", "lengths_um": [0.45, 1.0, 2.0, 4.0], "sign": 1},
    "pmos": {"model": "sg13_hv_pmos", "lengths_um": [0.4, 0.5, 1.0, 2.0, 4.0], "sign": -1},
}

OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
QUANTITIES = ["ids", "gm", "gds", "cgg"]


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("gmid.py: PDK_ROOT is not set")
    kit = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not kit.is_dir():
        sys.exit(f"gmid.py: no ngspice models under {kit}")
    return kit


def instance_name(index):
    return f"xm{index}"


def deck_text(kind, kit):
    device = DEVICES[kind]
    sign = device["sign"]
    models = kit / "models"
    lines = [
        f"* gm/ID sweep of {device['model']}",
        f".lib {models}/cornerMOShv.lib mos_{CORNER}",
        f".temp {TEMP_C}",
        f"vg g 0 0",
        f"vd d 0 {sign * VDS_V}",
    ]

    # Junction areas for one finger, as the kit's own formula gives them
    area = WIDTH_UM * 0.34
    perimeter = 2 * (WIDTH_UM + 0.34)
    saves = []
    for index, length in enumerate(device["lengths_um"]):
        name = instance_name(index)
        lines.append(
            f"{name} d g 0 0 {device['model']} w={WIDTH_UM}u l={length}u "
            f"as={area:.4f}p ad={area:.4f}p ps={perimeter:.4f}u pd={perimeter:.4f}u"
        )
        inner = f"n.{name}.n{device['model']}"
        saves += [f"@{inner}[{quantity}]" for quantity in QUANTITIES]

    start, stop, step = (sign * VGS_START, sign * VGS_STOP, sign * VGS_STEP)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        f"dc vg {start} {stop} {step}",
        "wrdata sweep.dat " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spiceinit_text(kit):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / 'osdi' / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def simulate(kind, kit):
    with tempfile.TemporaryDirectory(prefix=f"gmid_{kind}_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(spiceinit_text(kit))
        (folder / "sweep.sp").write_text(deck_text(kind, kit))
        result = subprocess.run(
            ["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True
        )
        log = result.stdout + result.stderr
        data = folder / "sweep.dat"
        if result.returncode != 0 or "error" in log.lower() or not data.is_file():
            sys.exit(f"gmid.py: ngspice failed on {kind}\n{log}")
        rows = [line.split() for line in data.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        sys.exit(f"gmid.py: ngspice wrote no sweep for {kind}")
    return rows[0], [[float(value) for value in row] for row in rows[1:]]


def table_rows(kind, header, data):
    device = DEVICES[kind]
    column = {name: index for index, name in enumerate(header)}
    rows = []
    for index, length in enumerate(device["lengths_um"]):
        inner = f"@n.{instance_name(index)}.n{device['model']}"
        for row in data:
            vgs = abs(row[0])
            ids = abs(row[column[f"{inner}[ids]"]])
            gm = abs(row[column[f"{inner}[gm]"]])
            gds = abs(row[column[f"{inner}[gds]"]])
            cgg = abs(row[column[f"{inner}[cgg]"]])
            if ids <= 0 or gds <= 0 or cgg <= 0:
                sys.exit(f"gmid.py: {kind} L = {length} um has a zero at VGS = {vgs:.3f} V")
            rows.append([
                f"{length:g}",
                f"{vgs:.3f}",
                f"{gm / ids:.3f}",
                f"{ids / WIDTH_UM * 1e6:.5g}",
                f"{gm / gds:.1f}",
                f"{gm / (2 * 3.141592653589793 * cgg) / 1e6:.4g}",
            ])
    return rows


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def write_table(kind, rows):
    TABLES.mkdir(exist_ok=True)
    path = TABLES / f"gmid_{kind}.csv"
    with path.open("w", newline="") as handle:
        handle.write(
            f"# generated by sizing/gmid.py: {DEVICES[kind]['model']}, {CORNER}, "
            f"{TEMP_C} C, |VDS| = {VDS_V} V, VSB = 0\n"
        )
        writer = csv.writer(handle)
        writer.writerow(["l_um", "vgs_v", "gm_id_per_v", "id_w_ua_per_um", "gm_gds", "ft_mhz"])
        writer.writerows(rows)
    return path


def main():
    kit = kit_root()
    for kind in DEVICES:
        header, data = simulate(kind, kit)
        path = write_table(kind, table_rows(kind, header, data))
        print(f"{path.relative_to(ROOT.parent)}: {len(data)} points per length")


if __name__ == "__main__":
    main()
