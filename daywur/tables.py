import argparse
import csv
import math
from pathlib import Path

from daywur import spice

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.2, "temp": 27},
    "ss_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.08, "temp": 0},
    "ff_hot": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.32, "temp": 70},
}
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTHS_UM = (0.13, 0.5, 1.0, 2.0, 4.0)
WIDTH_UM = 1.0
STEP_V = 0.01
CURRENTS_NA = (1.0, 2.0, 3.4, 5.0)
LOADS_FF = (5.0, 10.0, 15.0, 20.0)
BOLTZMANN_OVER_Q = 8.617333e-5

GM_ID_COLUMNS = ["corner", "device", "l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz", "inversion"]
DELAY_COLUMNS = ["corner", "current_na", "load_ff", "delay_us", "switching_v"]


def header(corner):
    settings = CORNERS[corner]
    models = spice.kit_root() / "libs.tech" / "ngspice" / "models"
    return (f"* {corner}\n"
            f".lib {models}/cornerMOSlv.lib {settings['mos']}\n"
            f".lib {models}/cornerRES.lib {settings['res']}\n"
            f".lib {models}/cornerCAP.lib {settings['cap']}\n"
            f".temp {settings['temp']}\n"
            f".option reltol=1e-4 method=gear\n")


def junctions(width_um):
    return (f"as={width_um * 0.34:.4g}p ad={width_um * 0.34:.4g}p "
            f"ps={2 * (width_um + 0.34):.4g}u pd={2 * (width_um + 0.34):.4g}u")


def gm_id_deck(corner):
    vdd = CORNERS[corner]["vdd"]
    lines = [header(corner), f"vsupply vdd 0 {vdd}", f"vdrain mid 0 {vdd / 2}", "vgate g 0 0",
             "egate gp vdd g 0 -1"]
    vectors = []
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xn{index} mid g 0 0 sg13_lv_nmos w={WIDTH_UM}u l={length}u {junctions(WIDTH_UM)}")
        lines.append(f"xp{index} mid gp vdd vdd sg13_lv_pmos w={WIDTH_UM}u l={length}u {junctions(WIDTH_UM)}")
        for kind, name in (("n", "nsg13_lv_nmos"), ("p", "nsg13_lv_pmos")):
            for quantity in ("ids", "gm", "gds", "cgg"):
                vectors.append(f"@n.x{kind}{index}.{name}[{quantity}]")
    lines += [".control", "set num_threads=1", "save " + " ".join(vectors),
              f"dc vgate 0 {vdd} {STEP_V}", "wrdata gm_id.txt " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines), len(vectors)


def delay_deck(corner):
    vdd = CORNERS[corner]["vdd"]
    lines = [header(corner), f"vsupply vdd 0 {vdd}",
             f"vdet det 0 pwl(0 0 1u 0 1.005u {vdd})", f"vdet_b det_b 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)"]
    names = []
    for i, current in enumerate(CURRENTS_NA):
        for j, load in enumerate(LOADS_FF):
            stage = f"s{i}_{j}"
            lines += [
                f"iref_{stage} ref_{stage} 0 {current}n",
                f"xref_{stage} ref_{stage} ref_{stage} vdd vdd sg13_lv_pmos w=1u l=4u {junctions(1)}",
                f"xswitch_{stage} tail_{stage} det_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u {junctions(0.15)}",
                f"xmirror_{stage} ramp_{stage} ref_{stage} tail_{stage} vdd sg13_lv_pmos w=1u l=4u {junctions(1)}",
                f"xreset1_{stage} ramp_{stage} det_b mid_{stage} 0 sg13_lv_nmos w=0.15u l=0.13u {junctions(0.15)}",
                f"xreset2_{stage} mid_{stage} det_b 0 0 sg13_lv_nmos w=0.15u l=0.13u {junctions(0.15)}",
                f"cload_{stage} ramp_{stage} 0 {load}f",
                f"xup_{stage} out_{stage} ramp_{stage} vdd vdd sg13_lv_pmos w=0.3u l=0.5u {junctions(0.3)}",
                f"xdown_{stage} out_{stage} ramp_{stage} 0 0 sg13_lv_nmos w=0.15u l=0.5u {junctions(0.15)}",
            ]
            names.append(stage)
    horizon = 1.0 + 1.5 * max(LOADS_FF) * 1e-15 * vdd / (min(CURRENTS_NA) * 1e-9) * 1e6
    lines += [".control", "set num_threads=1", "save " + " ".join(f"out_{n} ramp_{n}" for n in names),
              f"tran 20n {horizon:.1f}u 0 10n"]
    for stage in names:
        lines += [f"meas tran cross_{stage} when v(out_{stage})={vdd / 2} fall=1",
                  f"meas tran level_{stage} find v(ramp_{stage}) when v(out_{stage})={vdd / 2} fall=1",
                  f"let delay_{stage} = (cross_{stage} - 1.0025e-6)*1e6",
                  f"echo \"delay_{stage} = $&delay_{stage}\"",
                  f"echo \"level_{stage} = $&level_{stage}\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def slope_factor(rows, device, corner):
    """Weak-inversion slope factor n = 1 / (Vt max gm/ID), from the longest device."""
    length = max(row["l_um"] for row in rows if row["device"] == device and row["corner"] == corner)
    peak = max(row["gm_id"] for row in rows
               if row["device"] == device and row["corner"] == corner and row["l_um"] == length)
    thermal = BOLTZMANN_OVER_Q * (CORNERS[corner]["temp"] + 273.15)
    return 1.0 / (thermal * peak)


def inversion_level(gm_id, slope, thermal):
    """Inversion coefficient from gm/ID by the EKV interpolation."""
    ratio = min(gm_id * slope * thermal, 0.999999)
    return ((2.0 / ratio - 1.0) ** 2 - 1.0) / 4.0


def build_gm_id(corner, runner=spice.run):
    deck, count = gm_id_deck(corner)
    _, files = runner(deck, ["gm_id.txt"])
    table = spice.read_columns(files["gm_id.txt"], count)
    rows = []
    for sample in table:
        gate = sample[0]
        values = sample[1:]
        for index, length in enumerate(LENGTHS_UM):
            for offset, device in ((0, "nmos"), (4, "pmos")):
                ids, gm, gds, cgg = values[8 * index + offset: 8 * index + offset + 4]
                ids, gm, gds = abs(ids), abs(gm), abs(gds)
                if ids < 1e-15 or gm <= 0 or gds <= 0 or cgg <= 0:
                    continue
                rows.append({"corner": corner, "device": device, "l_um": length, "vgs": gate,
                             "id_per_w": ids / WIDTH_UM, "gm_id": gm / ids, "gm_gds": gm / gds,
                             "ft_hz": gm / (2 * math.pi * cgg)})
    if not rows:
        raise spice.SimulationError(f"no usable gm/ID points at {corner}")
    thermal = BOLTZMANN_OVER_Q * (CORNERS[corner]["temp"] + 273.15)
    for device in DEVICES:
        slope = slope_factor(rows, device, corner)
        for row in rows:
            if row["device"] == device:
                row["inversion"] = inversion_level(row["gm_id"], slope, thermal)
    return rows


def build_delay(corner, runner=spice.run):
    deck, names = delay_deck(corner)
    log, _ = runner(deck, [])
    figures = spice.read_figures(log, [f"delay_{n}" for n in names] + [f"level_{n}" for n in names])
    rows = []
    for i, current in enumerate(CURRENTS_NA):
        for j, load in enumerate(LOADS_FF):
            delay = figures[f"delay_s{i}_{j}"]
            if not delay > 0:
                raise spice.SimulationError(f"delay_s{i}_{j} is not positive at {corner}")
            rows.append({"corner": corner, "current_na": current, "load_ff": load,
                         "delay_us": delay, "switching_v": figures[f"level_s{i}_{j}"]})
    return rows


def write(rows, columns, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def build(out, corners=tuple(CORNERS), runner=spice.run):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners:
        gm_id_path = out / f"gm_id_{corner}.csv"
        delay_path = out / f"delay_{corner}.csv"
        write(build_gm_id(corner, runner), GM_ID_COLUMNS, gm_id_path)
        write(build_delay(corner, runner), DELAY_COLUMNS, delay_path)
        written += [gm_id_path, delay_path]
    return written


def main():
    parser = argparse.ArgumentParser(description="gm/ID and starved-stage delay tables")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    arguments = parser.parse_args()
    for path in build(arguments.out, arguments.corner or tuple(CORNERS)):
        print(path)


if __name__ == "__main__":
    main()
