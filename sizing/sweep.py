#!/usr/bin/env python3
"""gm/ID and inverter delay tables swept from the SG13G2 MOS models with ngspice."""

import argparse
import csv
import math
import os
import re
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt",
           "vdd": 1.20, "temp": 25},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "dio": "dio_ss",
             "vdd": 1.14, "temp": 125},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs", "dio": "dio_ff",
             "vdd": 1.26, "temp": -40},
}

DEVICES = {
    "sg13_lv_nmos": (0.13, 0.26, 0.5, 1.0),
    "sg13_lv_pmos": (0.13, 0.26, 0.5, 1.0),
    "sg13_hv_nmos": (0.45, 0.9),
    "sg13_hv_pmos": (0.45, 0.9),
}

FIELD = re.compile(r"[-+]?\d\.\d{7}e[-+]\d{2,3}")

QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth")

SWEEP_WIDTH_UM = 5.0
DIFFUSION_UM = 0.34
VGS_STEP = 0.01

INVERTER_NMOS_UM = 1.0
INVERTER_PMOS_UM = 2.0
INVERTER_LENGTHS_UM = (0.13, 0.26)
LOADS_FF = (2, 5, 10, 20, 50, 100, 200)
INPUT_EDGE_PS = 20
HALF_PERIOD_NS = 4.0

OSDI_MODELS = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


class SweepError(RuntimeError):
    pass


def kit_folder():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (root / "models" / "cornerMOSlv.lib").is_file():
        raise SweepError(f"SG13G2 ngspice models not found under {root}")
    return root


def spiceinit(kit):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI_MODELS:
        lines.append(f"osdi {kit / 'osdi' / name}")
    return "\n".join(lines) + "\n"


def model_lines(kit, corner):
    settings = CORNERS[corner]
    models = kit / "models"
    return "\n".join([
        f".lib {models / 'cornerMOSlv.lib'} {settings['mos']}",
        f".lib {models / 'cornerMOShv.lib'} {settings['mos']}",
        f".lib {models / 'cornerRES.lib'} {settings['res']}",
        f".lib {models / 'cornerCAP.lib'} {settings['cap']}",
        f".lib {models / 'cornerHBT.lib'} {settings['hbt']}",
        f".lib {models / 'cornerDIO.lib'} {settings['dio']}",
    ])


def junctions(width_um):
    area = width_um * DIFFUSION_UM
    perimeter = 2 * (width_um + DIFFUSION_UM)
    return f"ad={area:.4g}p as={area:.4g}p pd={perimeter:.4g}u ps={perimeter:.4g}u"


def instance_name(device, length):
    return f"x{device.split('_', 1)[1]}_{round(length * 1000)}"


def vector_name(device, length, quantity):
    return f"@n.{instance_name(device, length)}.n{device}[{quantity}]"


def sweep_vectors():
    names = []
    for device, lengths in DEVICES.items():
        for length in lengths:
            names.extend(vector_name(device, length, q) for q in QUANTITIES)
    return names


def sweep_points(corner):
    return int(round(CORNERS[corner]["vdd"] / VGS_STEP)) + 1


def sweep_deck(kit, corner):
    vdd = CORNERS[corner]["vdd"]
    lines = [
        f"gm/id sweep, corner {corner}",
        model_lines(kit, corner),
        f".temp {CORNERS[corner]['temp']}",
        f"vdn dn 0 {vdd / 2:.4f}",
        f"vdp dp 0 {-vdd / 2:.4f}",
        "vgs gn 0 0",
        "egp gp 0 gn 0 -1",
    ]
    for device, lengths in DEVICES.items():
        drain, gate = ("dp", "gp") if device.endswith("pmos") else ("dn", "gn")
        for length in lengths:
            lines.append(f"{instance_name(device, length)} {drain} {gate} 0 0 {device} "
                         f"w={SWEEP_WIDTH_UM}u l={length}u ng=1 {junctions(SWEEP_WIDTH_UM)}")
    vectors = sweep_vectors()
    lines += [
        ".control",
        "save " + " ".join(vectors),
        f"dc vgs 0 {vdd:.4f} {VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata sweep.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def delay_deck(kit, corner):
    vdd = CORNERS[corner]["vdd"]
    edge = INPUT_EDGE_PS * 1e-12
    half = HALF_PERIOD_NS * 1e-9
    lines = [
        f"inverter delay, corner {corner}",
        model_lines(kit, corner),
        f".temp {CORNERS[corner]['temp']}",
        ".subckt sweep_inverter a y vdd vss length=0.13",
        f"xn y a vss vss sg13_lv_nmos w={INVERTER_NMOS_UM}u l={{length*1u}} ng=1 {junctions(INVERTER_NMOS_UM)}",
        f"xp y a vdd vdd sg13_lv_pmos w={INVERTER_PMOS_UM}u l={{length*1u}} ng=1 {junctions(INVERTER_PMOS_UM)}",
        ".ends",
        f"vdd vdd 0 {vdd}",
        f"vin in 0 pwl(0 0 100p 0 {100e-12 + edge:.4g} {vdd} {100e-12 + half:.4g} {vdd} "
        f"{100e-12 + half + edge:.4g} 0)",
    ]
    measures = []
    threshold = vdd / 2
    low, high = 0.2 * vdd, 0.8 * vdd
    for i, length in enumerate(INVERTER_LENGTHS_UM):
        for j, load in enumerate(LOADS_FF):
            tag = f"{i}_{j}"
            lines += [
                f"xdrive_{tag} in mid_{tag} vdd 0 sweep_inverter length={length}",
                f"xdut_{tag} mid_{tag} out_{tag} vdd 0 sweep_inverter length={length}",
                f"cload_{tag} out_{tag} 0 {load}f",
            ]
            measures += [
                f".meas tran tphl_{tag} trig v(mid_{tag}) val={threshold:.4f} rise=1 "
                f"targ v(out_{tag}) val={threshold:.4f} fall=1",
                f".meas tran tplh_{tag} trig v(mid_{tag}) val={threshold:.4f} fall=1 "
                f"targ v(out_{tag}) val={threshold:.4f} rise=1",
                f".meas tran tfall_{tag} trig v(out_{tag}) val={high:.4f} fall=1 "
                f"targ v(out_{tag}) val={low:.4f} fall=1",
                f".meas tran trise_{tag} trig v(out_{tag}) val={low:.4f} rise=1 "
                f"targ v(out_{tag}) val={high:.4f} rise=1",
            ]
    lines += measures
    lines += [
        ".option method=trap",
        f".tran 1p {2 * half + 100e-12:.4g}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def delay_measures():
    names = []
    for i in range(len(INVERTER_LENGTHS_UM)):
        for j in range(len(LOADS_FF)):
            names += [f"{kind}_{i}_{j}" for kind in ("tphl", "tplh", "tfall", "trise")]
    return names


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(deck, folder, name):
    (folder / ".spiceinit").write_text(spiceinit(kit_folder()))
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    except FileNotFoundError as error:
        raise SweepError("ngspice is not installed") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SweepError(f"ngspice exited with {result.returncode} on {name}; see {folder / name}.log")
    for line in log.splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE):
            raise SweepError(f"ngspice error on {name}: {line.strip()}")
    return log


def parse_wrdata(text, names, points):
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise SweepError("sweep output is empty")
    header = lines[0].split()
    if header != ["v-sweep", *names]:
        raise SweepError(f"sweep output header does not list the expected vectors: {lines[0][:120]}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SweepError(f"sweep output line {number} has {len(fields)} fields, expected {len(header)}")
        # a line cut inside its last field still parses as a float, so every field must be whole
        if not all(FIELD.fullmatch(field) for field in fields):
            raise SweepError(f"sweep output line {number} is not numeric or is cut short")
        rows.append([float(field) for field in fields])
    if len(rows) != points:
        raise SweepError(f"sweep output has {len(rows)} points, expected {points}")
    return {name: [row[k] for row in rows] for k, name in enumerate(header)}


def parse_measures(log, names):
    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1).lower() in names:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise SweepError(f"measure {match.group(1)} failed: {line.strip()}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise SweepError(f"measures missing from ngspice output: {', '.join(missing[:5])}")
    return values


def device_rows(data, device, length):
    rows = []
    for k, vgs in enumerate(data["v-sweep"]):
        value = {q: data[vector_name(device, length, q)][k] for q in QUANTITIES}
        current = abs(value["ids"])
        gm = abs(value["gm"])
        gds = abs(value["gds"])
        gate = value["cgg"] + value["cgsol"] + value["cgdol"]
        rows.append([
            length,
            round(vgs, 4),
            current / SWEEP_WIDTH_UM * 1e6,
            gm / current if current > 0 else math.nan,
            gm / gds if gds > 0 else math.nan,
            gm / (2 * math.pi * gate) / 1e9 if gate > 0 else math.nan,
            gate / SWEEP_WIDTH_UM * 1e15,
            abs(value["vth"]),
        ])
    return rows


def write_table(path, notes, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        for note in notes:
            handle.write(f"# {note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{x:.6g}" if isinstance(x, float) else x for x in row])


def generated_note(corner):
    return (f"generated by sizing/sweep.py (python3 sizing/sweep.py --corner {corner} --out sizing/tables) "
            f"from ngspice runs of the kit models; do not edit")


def corner_note(corner):
    settings = CORNERS[corner]
    return (f"corner {corner}: {settings['mos']}, {settings['vdd']:.2f} V, {settings['temp']} C, "
            f"{settings['res']}, {settings['cap']}")


def sweep_corner(corner, out):
    kit = kit_folder()
    vdd = CORNERS[corner]["vdd"]
    with tempfile.TemporaryDirectory(prefix=f"sweep_{corner}_") as scratch:
        folder = Path(scratch)
        start = child_cpu_seconds()
        run_ngspice(sweep_deck(kit, corner), folder, "sweep")
        sweep_cpu = child_cpu_seconds() - start
        output = folder / "sweep.txt"
        if not output.is_file():
            raise SweepError("ngspice wrote no sweep output")
        data = parse_wrdata(output.read_text(), sweep_vectors(), sweep_points(corner))

        columns = ["l_um", "vgs_v", "id_per_w_ua_um", "gm_id_per_v", "gm_gds", "ft_ghz", "cgg_ff_um", "vth_v"]
        for device, lengths in DEVICES.items():
            rows = []
            for length in lengths:
                rows += device_rows(data, device, length)
            notes = [
                generated_note(corner),
                corner_note(corner),
                f"w {SWEEP_WIDTH_UM} um, ng 1, |vds| {vdd / 2:.3f} V, source and bulk tied; vgs_v, currents "
                f"and vth are magnitudes; cgg includes the gate overlaps; ft = gm / (2 pi cgg)",
            ]
            write_table(out / corner / f"{device}.csv", notes, columns, rows)

        start = child_cpu_seconds()
        log = run_ngspice(delay_deck(kit, corner), folder, "delay")
        delay_cpu = child_cpu_seconds() - start
        values = parse_measures(log, delay_measures())

    rows = []
    for i, length in enumerate(INVERTER_LENGTHS_UM):
        for j, load in enumerate(LOADS_FF):
            tag = f"{i}_{j}"
            rows.append([length, load] + [values[f"{kind}_{tag}"] * 1e12
                                          for kind in ("tphl", "tplh", "tfall", "trise")])
    notes = [
        generated_note(corner),
        corner_note(corner),
        f"sg13_lv inverter, nmos w {INVERTER_NMOS_UM} um, pmos w {INVERTER_PMOS_UM} um, driven by an equal "
        f"inverter from a {INPUT_EDGE_PS} ps ramp; delays at vdd/2, transitions 20 to 80 %",
    ]
    write_table(out / corner / "inverter_delay.csv", notes,
                ["l_um", "load_ff", "tphl_ps", "tplh_ps", "tfall_ps", "trise_ps"], rows)
    return sweep_cpu, delay_cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", choices=sorted(CORNERS), required=True)
    parser.add_argument("--out", type=Path, default=Path("sizing/tables"))
    args = parser.parse_args(argv)

    for corner in args.corner:
        start = time.process_time()
        try:
            sweep_cpu, delay_cpu = sweep_corner(corner, args.out)
        except SweepError as error:
            print(f"sweep {corner}: {error}", file=sys.stderr)
            return 1
        print(f"sweep {corner}: gm/id {sweep_cpu:.2f} s, inverter {delay_cpu:.2f} s ngspice cpu, "
              f"{time.process_time() - start:.2f} s python cpu")
    return 0


if __name__ == "__main__":
    sys.exit(main())
