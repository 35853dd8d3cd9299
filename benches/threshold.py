"""Threshold after trim: det at every code on the transistors, the search's decisions from
rtl/sar.sv in Icarus, then the trip of the final code by a slow sweep of det_p.

Run by signoff as a command bench, once for each corner and mismatch sample.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from daywur import spice, threshold  # noqa: E402

HOLD_US = 4.0
EDGE_US = 0.01
SAMPLE_BEFORE_US = 0.1
PROBE_MV = 36.0
PROBE_OHM = 10e3
RAMP_US = 72.0
LIFT_MV = 27.0
SAME_UV = 10.0


# the first point of both runs, at code 0, shows that the sample's mismatch was kept
START = [
    "let start_pb = v(pb)[0]",
    "let start_reference = v(xcore.det_n)[0]",
    "echo start $&start_pb $&start_reference",
]
SAVE_START = "v(pb)"

# The supply is full from the start. Newton, gmin and source stepping find no operating point on the
# extracted core, and ngspice's default 10 us transient left vref unsettled, so a 500 us one stands in.
OPERATING_POINT = ["optran 0 0 0 100n 500u 0"]


def front_end(title):
    """The receiver's front end at rest, sar outputs replaced by code sources through 1 kohm."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        "",
        "* det's release on the slow ramp stopped both gear and trapezoidal steps with timestep too",
        "* small in some samples, at the default of 10 newton iterations a step",
        ".option reltol=1e-4 chgtol=1e-16 method=gear itl4=100",
        "",
        "vdd vdd 0 {vdd}",
        "* the coil itself, because its resistance alone on rf made a stiff node that stopped",
        "* trapezoidal steps at code changes",
        "lcoil 0 coil 4u",
        "rcoil coil rf 17.0",
        "xtank rf 0 tank",
        "xrect rf det_p pb boost vdd 0 rectifier",
        "vboost boost 0 0",
        "xclamp det_p 0 clamp",
        "iprobe 0 det_p dc 0",
        "vcode code 0 0",
        *[line for bit in range(5) for line in
          (f"bc{bit} c{bit} 0 v = {{vdd}}*floor(v(code)/{2 ** bit} + 0.01 - 2*floor(v(code)/{2 ** (bit + 1)} + 0.01/2))",
           f"rc{bit} c{bit} code{bit} 1k")],
        "* the core, with the delay line on det as in the receiver",
        "xcore det_p code4 code3 code2 code1 code0 det dly gap pb vdd 0 core",
        "",
    ]


def levels_deck():
    """Codes 0 to 31 in turn, each held as long as a trial of the search."""
    points = " ".join(f"{code * HOLD_US:g}u {max(code - 1, 0)} {code * HOLD_US + EDGE_US:g}u {code}"
                      for code in range(threshold.CODES))
    stop = threshold.CODES * HOLD_US
    samples = " ".join(f"{(code + 1) * HOLD_US - SAMPLE_BEFORE_US:g}u" for code in range(threshold.CODES))
    lines = front_end("threshold search, det at every code at rest")
    lines = [line if not line.startswith("vcode") else f"vcode code 0 pwl({points})" for line in lines]
    lines += [
        f".tran 20n {stop:g}u 0 100n",
        f".save v(det) v(xcore.det_n) v(det_p) v(code) {SAVE_START}",
        ".control",
        "set num_threads=1",
        *OPERATING_POINT,
        "run",
        *START,
        "compose at values " + samples,
        "let k = 0",
        "while k lt length(at)",
        "  let when = at[k]",
        "  meas tran level_det find v(det) at=$&when",
        "  meas tran level_ref find v(xcore.det_n) at=$&when",
        "  meas tran level_in find v(det_p) at=$&when",
        "  meas tran level_code find v(code) at=$&when",
        "  echo level $&level_code $&level_det $&level_ref $&level_in",
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def sweep_deck(code, vdd, rest):
    """det_p lifted and lowered slowly at the final code, from its own rest level."""
    lines = front_end(f"threshold search, det_p swept at code {code}")
    start = HOLD_US
    lines = [line if not line.startswith("vcode") else
             f"vcode code 0 pwl(0 0 {start:g}u 0 {start + EDGE_US:g}u {code})" for line in lines]
    # a voltage ramp, because the ladder's reverse current under mismatch held a current probe
    # under 27 mV in some samples
    top = rest + PROBE_MV * 1e-3
    lines = [line if not line.startswith("iprobe") else
             f"vprobe probe 0 pwl(0 {rest:.4e} {2 * start:g}u {rest:.4e} {2 * start + RAMP_US:g}u {top:.4e} "
             f"{2 * start + 2 * RAMP_US:g}u {rest:.4e})\nrprobe probe det_p {PROBE_OHM:g}" for line in lines]
    lines += [
        f".tran 20n {2 * start + 2 * RAMP_US:g}u 0 100n",
        f".save v(det) v(xcore.det_n) v(det_p) {SAVE_START}",
        ".control",
        "set num_threads=1",
        *OPERATING_POINT,
        "run",
        *START,
        f"meas tran reference find v(xcore.det_n) at={2 * start - SAMPLE_BEFORE_US:g}u",
        "meas tran top max v(det_p)",
        f"meas tran trip when v(det)={vdd / 2:g} rise=1 from={2 * start:g}u",
        f"meas tran release when v(det)={vdd / 2:g} fall=1 from=$&trip",
        "meas tran det_p_trip find v(det_p) at=$&trip",
        "meas tran det_p_release find v(det_p) at=$&release",
        "echo sweep $&reference $&top $&det_p_trip $&det_p_release",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def search(folder, mask):
    """The SAR's own decisions on the det levels, in Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise threshold.ThresholdError(f"{tool} is not on the path")
    image = folder / "search.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "benches" / "threshold_search.sv"),
                    str(ROOT / "rtl" / "sar.sv")], check=True, capture_output=True, text=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(image), f"+det_high={mask:08x}"],
                            capture_output=True, text=True, timeout=120)
    (folder / "search.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise threshold.ThresholdError(f"the search failed in Icarus\n{result.stdout[-1000:]}")
    return threshold.read_search(result.stdout)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    log, _ = spice.run(levels_deck(), folder=folder, name="levels.sp", timeout=1200)
    start = threshold.read_start(log)
    levels = threshold.read_levels(threshold.level_rows(log))
    mask = threshold.det_mask({code: row[0] for code, row in levels.items()}, vdd)
    rest = levels[0][2]

    final_code, cal_fail, visited = search(folder, mask)
    trip_code = final_code - 4

    log, _ = spice.run(sweep_deck(final_code, vdd, rest), folder=folder, name="sweep.sp", timeout=1200)
    reference, top, trip, release = threshold.read_sweep(log)
    if max(abs(a - b) for a, b in zip(threshold.read_start(log), start)) > SAME_UV * 1e-6:
        raise threshold.ThresholdError("the two runs differ at code 0, so the sample's mismatch was not kept")
    if top - rest < LIFT_MV * 1e-3:
        raise threshold.ThresholdError(f"the probe lifted det_p less than {LIFT_MV} mV above rest")

    for code in visited:
        print(f"visited code {code}: det {levels[code][0]:.3f} V, det_n {levels[code][1] * 1e3:.2f} mV")
    print(f"above_rest_mv = {(trip - rest) * 1e3:.3f}")
    print(f"rest_mv = {rest * 1e3:.4f}")
    print(f"final_code = {final_code}")
    print(f"trip_code = {trip_code}")
    print(f"offset_mv = {(reference - trip) * 1e3:.3f}")
    print(f"hysteresis_mv = {(trip - release) * 1e3:.3f}")
    print(f"step_mv = {(levels[31][1] - levels[0][1]) / 31 * 1e3:.3f}")
    print(f"cal_fail = {cal_fail}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, threshold.ThresholdError, subprocess.CalledProcessError, KeyError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        sys.exit(1)
