#!/usr/bin/env python3
"""Device and inverter tables"""

import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"
WORK = OUT / "work"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# Corners
CORNERS = {
    "tt": {"fet": "tt", "res": "nom", "cap": "nom", "rescap": "res_typical__cap_typical", "vdd": 1.8, "temp": 27},
    "ss_cold": {"fet": "ss", "res": "high", "cap": "high", "rescap": "res_high__cap_high", "vdd": 1.62, "temp": 0},
    "ss_cold_low_r": {"fet": "ss", "res": "low", "cap": "low", "rescap": "res_low__cap_low", "vdd": 1.62, "temp": 0},
    "ss_hot": {"fet": "ss", "res": "high", "cap": "high", "rescap": "res_high__cap_high", "vdd": 1.62, "temp": 85},
    "ff_cold": {"fet": "ff", "res": "low", "cap": "low", "rescap": "res_low__cap_low", "vdd": 1.98, "temp": 0},
}

RATIOS = (1.5, 2.0, 2.5, 3.0)
WIDTH = 1.0

# Device flavours: model suffix, swept lengths and the inverter's lengths
# pfet_01v8_lvt has no bin below L 0.35 um.
FLAVOURS = {
    "svt": {"suffix": "", "lengths": {"n": (0.15, 0.25, 0.5), "p": (0.15, 0.25, 0.5)},
            "inverter": {"n": 0.15, "p": 0.15}},
    "lvt": {"suffix": "_lvt", "lengths": {"n": (0.15, 0.25, 0.5), "p": (0.35, 0.5, 1.0)},
            "inverter": {"n": 0.15, "p": 0.35}},
}
SWEEP_STEP = 0.01
VTC_STEP = 0.0005
FANOUT = 4
GMID_POINTS = (8.0, 12.0, 16.0)
CGG_TOLERANCE = 0.05
FAILURE_WORDS = ("error", "singular", "timestep too small", "failed", "aborted")


class TableError(RuntimeError):
    pass


def corner_header(name):
    corner = CORNERS[name]
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    continuous = PDK / "continuous"
    for part in (f"fet_{corner['fet']}", f"res_{corner['res']}", f"cap_{corner['cap']}"):
        lines.append(f".include {continuous / f'parameters_{part}.spice'}")
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous / f'models_{part}.spice'}")
    lines.append(f".include {PDK / 'corners' / (corner['fet'] + '.spice')}")
    lines.append(f".include {PDK / 'corners' / corner['fet'] / 'specialized_cells.spice'}")
    lines.append(f".include {PDK / 'rescap' / (corner['rescap'] + '.spice')}")
    lines.append(f".include {PDK / 'rescap' / (corner['rescap'] + '__lin.spice')}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    for line in lines:
        if line.startswith(".include") and not Path(line.split(None, 1)[1]).is_file():
            raise TableError(f"model file missing: {line.split(None, 1)[1]}")
    return lines


def junctions(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def tag(length):
    return f"{round(length * 100):d}"


def model(kind, flavour):
    return f"sky130_fd_pr__{kind}fet_01v8{FLAVOURS[flavour]['suffix']}"


def device_name(kind, length, flavour):
    return f"m.x{kind}{tag(length)}.m{model(kind, flavour)}"


DEVICE_PARAMETERS = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo")


def device_vectors(kind, length, flavour):
    name = device_name(kind, length, flavour)
    return [f"@{name}[{parameter}]" for parameter in DEVICE_PARAMETERS]


def build_deck(name, flavour):
    vdd = CORNERS[name]["vdd"]
    lengths = FLAVOURS[flavour]["lengths"]
    inverter = FLAVOURS[flavour]["inverter"]
    lines = [f"nahrix tables {name} {flavour}"]
    lines += corner_header(name)
    lines.append("")

    # Place single devices with source and bulk grounded
    lines.append("* single devices")
    for length in lengths["n"]:
        t = tag(length)
        lines.append(f"xn{t} dn{t} gn{t} 0 0 {model('n', flavour)} w={WIDTH} l={length} {junctions(WIDTH)}")
        lines.append(f"vdn{t} dn{t} 0 {vdd / 2:.4f}")
        lines.append(f"vgn{t} gn{t} 0 dc {vdd / 2:.4f} ac 1")
    for length in lengths["p"]:
        t = tag(length)
        lines.append(f"xp{t} dp{t} gp{t} 0 0 {model('p', flavour)} w={WIDTH} l={length} {junctions(WIDTH)}")
        lines.append(f"vdp{t} dp{t} 0 {-vdd / 2:.4f}")
        lines.append(f"vgp{t} gp{t} 0 dc {-vdd / 2:.4f} ac 1")
    lines.append("")

    # Define the inverter
    lines.append(".subckt inverter in out supply wp=2")
    lines.append(f"xn out in 0 0 {model('n', flavour)} w={WIDTH} l={inverter['n']} {junctions(WIDTH)}")
    lines.append(f"xp out in supply supply {model('p', flavour)} w={{wp}} l={inverter['p']} "
                 "ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}")
    lines.append(".ends")
    lines.append("")

    # Add transfer-curve inverters, each on its own supply
    lines.append("* transfer curves")
    lines.append("vin vin 0 0")
    for index, ratio in enumerate(RATIOS):
        lines.append(f"vsupply{index} supply{index} 0 {vdd}")
        lines.append(f"xdc{index} vin vtc{index} supply{index} inverter wp={ratio * WIDTH}")
    lines.append("")

    # Add fan-out-of-4 chains, measured on stage 3 (b to c)
    lines.append("* fan-out-of-4 chains")
    lines.append(f"vchain chain 0 {vdd}")
    lines.append(f"vpulse pulse 0 pulse(0 {vdd} 0.2n 50p 50p 1n 2.4n)")
    for index, ratio in enumerate(RATIOS):
        wp = ratio * WIDTH
        stages = ["pulse", f"a{index}", f"b{index}", f"c{index}", f"d{index}"]
        for stage in range(4):
            lines.append(f"xs{index}_{stage} {stages[stage]} {stages[stage + 1]} chain inverter wp={wp}")
        for stage in range(1, 5):
            dummies = FANOUT if stage == 4 else FANOUT - 1
            for dummy in range(dummies):
                lines.append(f"xl{index}_{stage}_{dummy} {stages[stage]} l{index}_{stage}_{dummy} chain inverter wp={wp}")
    lines.append("")

    # Write the analyses
    saves = []
    for kind in "np":
        for length in lengths[kind]:
            saves += device_vectors(kind, length, flavour) + [f"i(vg{kind}{tag(length)})"]
    saves += ["v(vin)"] + [f"v(vtc{index})" for index in range(len(RATIOS))]
    saves += [f"i(vsupply{index})" for index in range(len(RATIOS))]
    for index in range(len(RATIOS)):
        saves += [f"v(b{index})", f"v(c{index})"]
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    for start in range(0, len(saves), 8):
        lines.append("save " + " ".join(saves[start:start + 8]))
    lines.append("ac lin 1 1e6 1e6")
    lines.append("wrdata gate_ac.dat " + " ".join(
        f"imag(i(vg{kind}{tag(length)}))" for kind in "np" for length in lengths[kind]))
    for length in lengths["n"]:
        t = tag(length)
        lines.append(f"dc vgn{t} 0 {vdd} {SWEEP_STEP}")
        lines.append(f"wrdata n{t}.dat " + " ".join(device_vectors("n", length, flavour)))
    for length in lengths["p"]:
        t = tag(length)
        lines.append(f"dc vgp{t} 0 {-vdd} {-SWEEP_STEP}")
        lines.append(f"wrdata p{t}.dat " + " ".join(device_vectors("p", length, flavour)))
    lines.append(f"dc vin 0 {vdd} {VTC_STEP}")
    lines.append("wrdata vtc.dat " + " ".join(
        [f"v(vtc{index})" for index in range(len(RATIOS))] + [f"i(vsupply{index})" for index in range(len(RATIOS))]))
    lines.append("tran 1p 2.6n 0 2p")
    lines.append("wrdata fo4.dat " + " ".join(f"v(b{index}) v(c{index})" for index in range(len(RATIOS))))
    lines.append("echo tables finished")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def read_table(path, columns, minimum_rows=2):
    if not path.is_file():
        raise TableError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise TableError(f"{path}: {error}") from error
    if len(names) != data.shape[1] or data.shape[0] < minimum_rows:
        raise TableError(f"{path}: {len(names)} names, data {data.shape}")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: non-finite values")
    result = {}
    for wanted in columns:
        if wanted not in names:
            raise TableError(f"{path}: vector {wanted} missing (have {' '.join(names)})")
        result[wanted] = data[:, names.index(wanted)]
    result["scale"] = data[:, 0]
    return result


def simulate(name, flavour):
    folder = WORK / f"{name}_{flavour}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.dat"):
        stale.unlink()
    deck = folder / "tables.sp"
    deck.write_text(build_deck(name, flavour))
    name = f"{name} {flavour}"
    print(f"{name}: ngspice started", flush=True)
    start = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text().lower()
    if result.returncode != 0:
        raise TableError(f"{name}: ngspice exit status {result.returncode}, see {folder / 'ngspice.log'}")
    for word in FAILURE_WORDS:
        if word in text:
            raise TableError(f"{name}: '{word}' in {folder / 'ngspice.log'}")
    if "tables finished" not in text:
        raise TableError(f"{name}: control block did not finish, see {folder / 'ngspice.log'}")
    print(f"{name}: ngspice finished in {time.monotonic() - start:.1f} s", flush=True)
    return folder


def device_table(folder, kind, vdd, flavour):
    rows = []
    lengths = FLAVOURS[flavour]["lengths"]
    gate = read_table(folder / "gate_ac.dat",
                      [f"imag(i(vg{k}{tag(length)}))" for k in "np" for length in lengths[k]], minimum_rows=1)
    for length in lengths[kind]:
        vectors = device_vectors(kind, length, flavour)
        data = read_table(folder / f"{kind}{tag(length)}.dat", vectors)
        vgs = np.abs(data["scale"])
        current = np.abs(data[vectors[0]])
        gm, gds = data[vectors[1]], data[vectors[2]]
        cgg = sum(data[vector] for vector in vectors[3:])
        if np.any(gm <= 0) or np.any(gds <= 0) or np.any(cgg <= 0) or np.any(current <= 0):
            raise TableError(f"{kind}fet L {length}: non-positive gm, gds, Cgg or Id")

        # Check the device Cgg against the AC gate current at vdd/2
        measured = -gate[f"imag(i(vg{kind}{tag(length)}))"][0] / (2 * math.pi * 1e6)
        expected = float(np.interp(vdd / 2, vgs, cgg))
        if abs(measured / expected - 1) > CGG_TOLERANCE:
            raise TableError(f"{kind}fet L {length}: Cgg {expected:.4g} F from the device, "
                             f"{measured:.4g} F from the AC gate current")

        for index in range(len(vgs)):
            rows.append((length, vgs[index], current[index], gm[index], gds[index], cgg[index],
                         gm[index] / current[index], gm[index] / gds[index],
                         gm[index] / (2 * math.pi * cgg[index])))
    return np.array(rows)


def crossing(times, values, level, rising, after):
    above = values > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    for index in edges:
        if times[index + 1] <= after or bool(above[index + 1]) != rising:
            continue
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        return times[index] + fraction * (times[index + 1] - times[index])
    raise TableError("no crossing found in the fan-out-of-4 transient")


def inverter_table(folder, vdd):
    names = [f"v(vtc{index})" for index in range(len(RATIOS))] + \
        [f"i(vsupply{index})" for index in range(len(RATIOS))]
    vtc = read_table(folder / "vtc.dat", names)
    chain = read_table(folder / "fo4.dat", [f"v({node}{index})" for index in range(len(RATIOS)) for node in "bc"])
    vin = vtc["scale"]
    times = chain["scale"]
    rows = []
    for index, ratio in enumerate(RATIOS):
        vout = vtc[f"v(vtc{index})"]
        current = -vtc[f"i(vsupply{index})"]

        # Interpolate the crossover, where vout equals vin
        difference = vout - vin
        sign = np.nonzero((difference[:-1] > 0) & (difference[1:] <= 0))[0]
        if len(sign) != 1:
            raise TableError(f"ratio {ratio}: {len(sign)} crossovers in the transfer curve")
        k = sign[0]
        fraction = difference[k] / (difference[k] - difference[k + 1])
        crossover = vin[k] + fraction * VTC_STEP
        slope = np.gradient(vout, vin)
        gain = -float(np.interp(crossover, vin, slope))
        supply = float(np.interp(crossover, vin, current))

        # Measure stage 3 at half supply
        b, c = chain[f"v(b{index})"], chain[f"v(c{index})"]
        b_rise = crossing(times, b, vdd / 2, True, 0.0)
        c_fall = crossing(times, c, vdd / 2, False, b_rise - 1e-10)
        b_fall = crossing(times, b, vdd / 2, False, b_rise)
        c_rise = crossing(times, c, vdd / 2, True, b_fall - 1e-10)
        fall, rise = c_fall - b_rise, c_rise - b_fall
        if not (0 < fall < 1e-9 and 0 < rise < 1e-9):
            raise TableError(f"ratio {ratio}: delays {fall:.3g} s and {rise:.3g} s out of range")
        rows.append((ratio, ratio * WIDTH, crossover, gain, supply, fall, rise, (fall + rise) / 2))
    return np.array(rows)


def write_csv(path, header, rows, formats, corner):
    with open(path, "w") as handle:
        handle.write(f"# generated by tools/tables.py for corner {corner}, do not edit\n")
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(format(value, fmt) for value, fmt in zip(row, formats)) + "\n")


DEVICE_HEADER = ("l_um", "vgs_v", "id_a", "gm_s", "gds_s", "cgg_f", "gm_id_per_v", "gm_gds", "ft_hz")
DEVICE_FORMATS = (".2f", ".3f") + (".5e",) * 7
INVERTER_HEADER = ("pn_ratio", "wp_um", "crossover_v", "gain", "current_a", "tphl_s", "tplh_s", "fo4_s")
INVERTER_FORMATS = (".1f", ".2f", ".4f", ".3f", ".5e", ".4e", ".4e", ".4e")


def at_gm_id(table, length, target):
    rows = table[np.isclose(table[:, 0], length)]
    gm_id = rows[:, 6]

    # Walk down from strong inversion to the last peak, because leakage lifts gm/ID near zero bias
    start = len(gm_id) - 1
    while start > 0 and gm_id[start - 1] >= gm_id[start]:
        start -= 1
    falling = rows[start:]
    if not (falling[-1, 6] <= target <= falling[0, 6]):
        return None
    order = np.argsort(falling[:, 6])
    return {name: float(np.interp(target, falling[order, 6], falling[order, column]))
            for name, column in (("vgs", 1), ("id", 2), ("gain", 7), ("ft", 8))}


def summary_lines(results):
    lines = ["Nahrix device and inverter tables (generated by tools/tables.py)", ""]
    lines.append(f"Devices: W {WIDTH} um, |Vds| = vdd/2, Cgg includes the overlap capacitances.")
    lines.append("")
    lines.append(f"{'corner':14} {'device':10} {'L um':>5} {'gm/ID':>6} {'|Vgs| V':>8} {'ID uA':>8} "
                 f"{'gm/gds':>7} {'fT GHz':>7}")
    for (name, flavour), (nfet, pfet, _) in results.items():
        for kind, table in (("n", nfet), ("p", pfet)):
            device = f"{kind}fet{FLAVOURS[flavour]['suffix']}"
            for length in FLAVOURS[flavour]["lengths"][kind]:
                for target in GMID_POINTS:
                    point = at_gm_id(table, length, target)
                    if point is None:
                        lines.append(f"{name:14} {device:10} {length:5.2f} {target:6.1f} {'out of range':>8}")
                        continue
                    lines.append(f"{name:14} {device:10} {length:5.2f} {target:6.1f} {point['vgs']:8.3f} "
                                 f"{point['id'] * 1e6:8.2f} {point['gain']:7.1f} {point['ft'] / 1e9:7.2f}")
    lines.append("")
    lines.append(f"Inverters: nfet {WIDTH} um, gain and current at the crossover, "
                 "fan-out-of-4 delay as the mean of both edges.")
    lines.append("")
    lines.append(f"{'corner':14} {'flavour':7} {'L n/p':>9} {'P/N':>4} {'Vm V':>7} {'gain':>6} {'I uA':>7} "
                 f"{'FO4 ps':>7}")
    for (name, flavour), (_, _, inverter) in results.items():
        lengths = FLAVOURS[flavour]["inverter"]
        for row in inverter:
            lines.append(f"{name:14} {flavour:7} {lengths['n']:4.2f}/{lengths['p']:4.2f} {row[0]:4.1f} "
                         f"{row[2]:7.4f} {row[3]:6.2f} {row[4] * 1e6:7.1f} {row[7] * 1e12:7.1f}")
    lines.append("")
    return lines


def process(name, flavour):
    folder = simulate(name, flavour)
    vdd = CORNERS[name]["vdd"]
    nfet = device_table(folder, "n", vdd, flavour)
    pfet = device_table(folder, "p", vdd, flavour)
    inverter = inverter_table(folder, vdd)
    stem = f"{name}_{flavour}"
    write_csv(OUT / f"{stem}_nfet.csv", DEVICE_HEADER, nfet, DEVICE_FORMATS, name)
    write_csv(OUT / f"{stem}_pfet.csv", DEVICE_HEADER, pfet, DEVICE_FORMATS, name)
    write_csv(OUT / f"{stem}_inverter.csv", INVERTER_HEADER, inverter, INVERTER_FORMATS, name)
    print(f"{name} {flavour}: wrote {stem}_nfet.csv, {stem}_pfet.csv, {stem}_inverter.csv", flush=True)
    return nfet, pfet, inverter


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    jobs = [(name, flavour) for name in CORNERS for flavour in FLAVOURS]
    print(f"tables: {len(CORNERS)} corners, {len(FLAVOURS)} device flavours, 2 ngspice runs at a time", flush=True)
    results = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {job: pool.submit(process, *job) for job in jobs}
        try:
            for job, future in futures.items():
                results[job] = future.result()
        except (TableError, subprocess.TimeoutExpired, OSError) as error:
            for future in futures.values():
                future.cancel()
            print(f"tables: FAILED: {error}", file=sys.stderr, flush=True)
            return 1
    text = "\n".join(summary_lines(results)) + "\n"
    (OUT / "summary.txt").write_text(text)
    print(text, end="")
    print(f"tables: wrote {OUT / 'summary.txt'} in {time.monotonic() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
