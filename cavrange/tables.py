# =============================================================================
# cavrange/tables.py
# gm/ID and delay tables of the sg13_lv devices
# =============================================================================

"""python3 -m cavrange.tables [FOLDER] sweeps the devices in ngspice and writes
gmid_nmos.csv, gmid_pmos.csv and delay.csv (default folder build/tables)."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import records

LENGTHS = [0.13, 0.25, 0.5, 1.0, 2.0]
WIDTH = 10.0
DRAIN = 0.6
SUPPLY = 1.2
CORNERS = {"tt": ("mos_tt", 1.2, 27), "ss_hot": ("mos_ss", 1.08, 85),
           "ss_cold": ("mos_ss", 1.08, -20), "ff_hot": ("mos_ff", 1.32, 85)}
QUANTITIES = ["ids", "gm", "gds", "cgg"]


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise SystemExit("PDK_ROOT must name the folder that holds ihp-sg13g2")
    return Path(root, "ihp-sg13g2", "libs.tech", "ngspice")


def junctions(width):
    return f"as={width * 0.34:.4g}p ad={width * 0.34:.4g}p ps={2 * (width + 0.34):.4g}u pd={2 * (width + 0.34):.4g}u"


def run(folder, name, deck):
    models = kit()
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {models}/osdi/psp103.osdi\nosdi {models}/osdi/r3_cmc.osdi\n")
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"}, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "error" in done.stdout.lower():
        raise SystemExit(f"ngspice failed on {name}, see {folder / name}.log")


def gmid(folder, kind):
    models = kit()
    devices, probes = [], []
    for index, length in enumerate(LENGTHS):
        if kind == "nmos":
            devices.append(f"xm{index} d g 0 0 sg13_lv_nmos w={WIDTH}u l={length}u {junctions(WIDTH)}")
        else:
            devices.append(f"xm{index} dp gp s s sg13_lv_pmos w={WIDTH}u l={length}u {junctions(WIDTH)}")
        probes += [f"@n.xm{index}.nsg13_lv_{kind}[{quantity}]" for quantity in QUANTITIES]
    deck = "\n".join([
        f"* gm/ID sweep of sg13_lv_{kind}",
        f".lib {models}/models/cornerMOSlv.lib mos_tt",
        f"vs s 0 {SUPPLY}", f"vd d 0 {DRAIN}", f"vdp dp 0 {SUPPLY - DRAIN}",
        "vg g 0 0", f"egp gp s g 0 -1",
        *devices,
        ".options num_threads=1",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "save " + " ".join(probes) + " v(g)",
        "dc vg 0.05 1.0 0.01",
        f"wrdata gmid_{kind}.txt " + " ".join(probes),
        ".endc", ".end", ""])
    run(folder, f"gmid_{kind}", deck)
    record = records.read(folder / f"gmid_{kind}.txt", probes, scale="v-sweep")
    gate = record["v-sweep"]
    rows = []
    for index, length in enumerate(LENGTHS):
        ids, gm, gds, cgg = (np.abs(record[probe]) for probe in probes[4 * index: 4 * index + 4])
        for vgs, current, transconductance, output, capacitance in zip(gate, ids, gm, gds, cgg):
            if current > 1e-9:
                rows.append((length, vgs, current / WIDTH, transconductance / current,
                             transconductance / output, transconductance / (2 * np.pi * capacitance)))
    header = "l_um,vgs_v,id_per_um_a,gm_over_id_per_v,intrinsic_gain,ft_hz"
    np.savetxt(folder / f"gmid_{kind}.csv", np.array(rows), delimiter=",", header=header, comments="", fmt="%.6g")


def delay(folder):
    """Fan-out-of-four inverter delay at each corner, 1/2 um inverter at minimum length."""
    models = kit()
    rows = []
    for corner, (section, supply, temperature) in CORNERS.items():
        inverter = (f"xp{{n}} {{o}} {{i}} vdd vdd sg13_lv_pmos w=2u l=0.13u {junctions(2)}\n"
                    f"xn{{n}} {{o}} {{i}} 0 0 sg13_lv_nmos w=1u l=0.13u {junctions(1)}")
        stages = [inverter.format(n=1, i="a", o="b"), inverter.format(n=2, i="b", o="c")]
        stages += [inverter.format(n=10 + k, i="c", o=f"l{k}") for k in range(4)]
        deck = "\n".join([
            f"* inverter delay at {corner}",
            f".lib {models}/models/cornerMOSlv.lib {section}",
            f".temp {temperature}", f"vdd vdd 0 {supply}",
            f"vin a 0 pulse(0 {supply} 1n 50p 50p 2n 4n)",
            *stages,
            ".options num_threads=1",
            ".tran 2p 6n",
            f".meas tran fall when v(c)={supply / 2} fall=1",
            f".meas tran start when v(b)={supply / 2} rise=1",
            ".meas tran fo4 param='fall-start'",
            ".end", ""])
        run(folder, f"delay_{corner}", deck)
        text = (folder / f"delay_{corner}.log").read_text()
        value = [line.split("=")[1] for line in text.splitlines() if line.split("=")[0].strip() == "fo4"]
        if not value:
            raise SystemExit(f"no delay was measured at {corner}")
        rows.append(f"{corner},{supply},{temperature},{float(value[0]) * 1e12:.2f}")
    (folder / "delay.csv").write_text("corner,vdd_v,temp_c,fo4_delay_ps\n" + "\n".join(rows) + "\n")


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/tables").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    gmid(folder, "nmos")
    gmid(folder, "pmos")
    delay(folder)
    print(f"tables written to {folder}")


if __name__ == "__main__":
    main(sys.argv)
