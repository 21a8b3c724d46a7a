#!/usr/bin/env python3
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "tables"
WORK = ROOT / "build" / "tables"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = {
    "tt": {"vdd": 1.8, "temp": 27},
    "ss": {"vdd": 1.71, "temp": 105},
    "ff": {"vdd": 1.89, "temp": -40},
}

# the lvt pfet has no model bin below l = 0.35 um
DEVICES = {
    "nfet_01v8": [0.15, 0.3, 0.5, 1.0],
    "pfet_01v8": [0.15, 0.3, 0.5, 1.0],
    "nfet_01v8_lvt": [0.15, 0.3, 0.5, 1.0],
    "pfet_01v8_lvt": [0.35, 0.5, 1.0],
}
VGS_STEP = 0.025
GMID_WIDTH = 1.0

SIZES = [0.42, 0.84, 1.68, 3.36, 6.72]
LOADS = [2, 5, 10, 20, 50, 100]
LENGTH = 0.15
PERIOD = 10e-9

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def mos(name, drain, gate, source, bulk, device, width, length):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (
        f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{device} "
        f"w={width:g} l={length:g} nf=1 ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
    )


def header(process):
    corner = CORNERS[process]
    return [
        f".lib {LIBRARY} {process}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        "",
    ]


def operating_vectors(instance, device):
    node = f"@m.{instance}.msky130_fd_pr__{device}"
    return [f"{node}[{name}]" for name in ("id", "gm", "gds", "cgg")]


def gmid_deck(process):
    vdd = CORNERS[process]["vdd"]
    lines = [f"gm/id sweep, {process}"] + header(process)
    lines += [
        "vg g 0 dc 0",
        "vdn dn 0 dc {vdd/2}",
        "vdp g dp dc {vdd/2}",
        "",
    ]

    # nmos source at ground, pmos source on the swept node
    columns = []
    for device, lengths in DEVICES.items():
        for index, length in enumerate(lengths):
            instance = f"x{device}_{index}"
            if device.startswith("n"):
                lines.append(mos(instance, "dn", "g", "0", "0", device, GMID_WIDTH, length))
            else:
                lines.append(mos(instance, "dp", "0", "g", "g", device, GMID_WIDTH, length))
            columns.append((device, length, operating_vectors(instance, device)))

    vectors = [vector for _, _, group in columns for vector in group]
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "save " + " ".join(vectors),
        f"dc vg 0 {vdd + 1e-6:.6f} {VGS_STEP}",
        "wrdata gmid.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", columns


def delay_deck(process):
    lines = [f"inverter and transmission gate delay, {process}"] + header(process)
    lines += [
        "vsup vdd 0 dc {vdd}",
        f"vin in 0 pulse(0 {{vdd}} 0.2n 40p 40p {PERIOD / 2 - 40e-12:.4g} {PERIOD:.4g})",
        "",
    ]

    vdd = CORNERS[process]["vdd"]
    half, low, high = (f"{fraction * vdd:.4f}" for fraction in (0.5, 0.2, 0.8))

    # each stage is driven by an inverter of its own size
    measures = []
    for i, wn in enumerate(SIZES):
        wp = 2 * wn
        for j, load in enumerate(LOADS):
            tag = f"{i}_{j}"
            lines += [
                mos(f"xinv_dp{tag}", f"ia{tag}", "in", "vdd", "vdd", "pfet_01v8", wp, LENGTH),
                mos(f"xinv_dn{tag}", f"ia{tag}", "in", "0", "0", "nfet_01v8", wn, LENGTH),
                mos(f"xinv_up{tag}", f"iy{tag}", f"ia{tag}", "vdd", "vdd", "pfet_01v8", wp, LENGTH),
                mos(f"xinv_un{tag}", f"iy{tag}", f"ia{tag}", "0", "0", "nfet_01v8", wn, LENGTH),
                f"cinv{tag} iy{tag} 0 {load}f",
                mos(f"xtg_dp{tag}", f"ta{tag}", "in", "vdd", "vdd", "pfet_01v8", wp, LENGTH),
                mos(f"xtg_dn{tag}", f"ta{tag}", "in", "0", "0", "nfet_01v8", wn, LENGTH),
                mos(f"xtg_n{tag}", f"ty{tag}", "vdd", f"ta{tag}", "0", "nfet_01v8", wn, LENGTH),
                mos(f"xtg_p{tag}", f"ty{tag}", "0", f"ta{tag}", "vdd", "pfet_01v8", wn, LENGTH),
                f"ctg{tag} ty{tag} 0 {load}f",
                "",
            ]
            for kind, source, output in (("inv", f"ia{tag}", f"iy{tag}"), ("tg", f"ta{tag}", f"ty{tag}")):
                inverting = kind == "inv"
                rise_in = "fall" if inverting else "rise"
                fall_in = "rise" if inverting else "fall"
                measures += [
                    f"meas tran {kind}_rise_delay_{tag} trig v({source}) val={half} {rise_in}=1 targ v({output}) val={half} rise=1",
                    f"meas tran {kind}_fall_delay_{tag} trig v({source}) val={half} {fall_in}=1 targ v({output}) val={half} fall=1",
                    f"meas tran {kind}_rise_{tag} trig v({output}) val={low} rise=1 targ v({output}) val={high} rise=1",
                    f"meas tran {kind}_fall_{tag} trig v({output}) val={high} fall=1 targ v({output}) val={low} fall=1",
                ]

    lines += [".control", f"tran 2p {PERIOD + 0.2e-9:.4g} 0 5p"] + measures + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(process, kind):
    folder = WORK / f"{kind}_{process}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    if kind == "gmid":
        deck, columns = gmid_deck(process)
    else:
        deck, columns = delay_deck(process), None
    (folder / "deck.sp").write_text(deck)

    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"],
        cwd=folder,
        capture_output=True,
        text=True,
        env=dict(os.environ, OMP_NUM_THREADS="1"),
    )
    (folder / "deck.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        raise RuntimeError(f"ngspice failed for {kind} {process}, see {folder / 'deck.log'}")

    if kind == "gmid":
        write_gmid(process, folder, columns)
    else:
        write_delay(process, result.stdout)
    return kind, process


def write_table(path, comment, names, rows):
    text = [f"# generated by tables/generate.py, {comment}", "\t".join(names)]
    text += ["\t".join(f"{value:.4g}" for value in row) for row in rows]
    path.write_text("\n".join(text) + "\n")


def write_gmid(process, folder, columns):
    data = [[float(x) for x in line.split()] for line in (folder / "gmid.txt").read_text().splitlines() if line.strip()]
    width = 1 + 4 * len(columns)
    if not data or any(len(row) != width for row in data):
        raise RuntimeError(f"gm/id output for {process} cannot be read")

    vdd = CORNERS[process]["vdd"]
    temp = CORNERS[process]["temp"]
    for device in DEVICES:
        rows = []
        for index, (name, length, _) in enumerate(columns):
            if name != device:
                continue

            base = 1 + 4 * index
            for row in data:
                vgs = row[0]
                current, gm, gds, cgg = (abs(row[base + k]) for k in range(4))
                if current <= 0 or gds <= 0 or cgg <= 0:
                    raise RuntimeError(f"non-physical operating point for {device} at {process}")
                rows.append(
                    (
                        length,
                        vgs,
                        current / GMID_WIDTH * 1e6,
                        gm / current,
                        gm / (2 * math.pi * cgg) / 1e9,
                        gm / gds,
                    )
                )
        write_table(
            TABLES / f"gmid_{device}_{process}.tsv",
            f"sky130_fd_pr__{device}, {process}, vdd {vdd} V, {temp} C, w {GMID_WIDTH:g} um, "
            f"|vds| {vdd / 2:g} V, bulk tied to source, |vgs| given",
            ["l_um", "vgs_v", "id_ua_per_um", "gm_over_id_per_v", "ft_ghz", "gm_over_gds"],
            rows,
        )


def write_delay(process, log):
    values = {name.lower(): float(value) for name, value in re.findall(rf"^(\w+)\s*=\s*({NUMBER})", log, re.M)}
    vdd = CORNERS[process]["vdd"]
    temp = CORNERS[process]["temp"]
    for kind, title in (("inv", "inverter"), ("tg", "tgate")):
        rows = []
        for i, wn in enumerate(SIZES):
            for j, load in enumerate(LOADS):
                tag = f"{i}_{j}"
                names = [f"{kind}_fall_delay_{tag}", f"{kind}_rise_delay_{tag}", f"{kind}_rise_{tag}", f"{kind}_fall_{tag}"]
                missing = [name for name in names if name not in values]
                if missing:
                    raise RuntimeError(f"measures missing at {process}: {', '.join(missing)}")
                wp = 2 * wn if kind == "inv" else wn
                rows.append((wn, wp, load) + tuple(values[name] * 1e12 for name in names))
        if kind == "inv":
            columns = ["wn_um", "wp_um", "load_ff", "tphl_ps", "tplh_ps", "rise_20_80_ps", "fall_80_20_ps"]
            comment = "cmos inverter driven by an inverter of its own size"
        else:
            columns = ["wn_um", "wp_um", "load_ff", "fall_delay_ps", "rise_delay_ps", "rise_20_80_ps", "fall_80_20_ps"]
            comment = "transmission gate (on) driven by an inverter with wn, 2 wn"
        write_table(
            TABLES / f"{title}_delay_{process}.tsv",
            f"{comment}, {process}, vdd {vdd} V, {temp} C, l {LENGTH} um, 50% delays from the stage input",
            columns,
            rows,
        )


def main():
    if shutil.which("ngspice") is None:
        sys.exit("ngspice is not on PATH")
    start = time.monotonic()
    jobs = [(process, kind) for process in CORNERS for kind in ("delay", "gmid")]

    # three ngspice processes at most, one thread each
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        for kind, process in pool.map(lambda job: run(*job), jobs):
            print(f"{kind} {process} done")
    print(f"elapsed {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    main()
