"""Threshold after trim: the SAR's search replayed on the transistors at its own timing, the static
trip code by slow code steps with det_p at rest, then the trip of the final code by a slow sweep of
det_p once the decoder is released, in one run of each corner and mismatch sample.

Run by signoff as a command bench. The codes of the run follow the SAR's rules in the control
script, and rtl/sar.sv in Icarus then gets det as the run sampled it in each trial: its codes, final
code and cal_fail must be the run's, or the bench fails.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from daywur import spice, threshold  # noqa: E402

TRIAL_US = 4.0
SAMPLE_US = 3.5
TRIM_US = 1.0
RELEASE_US = 1.0
HOLD_US = 4.0
PROBE_MV = 40.0
PROBE_OHM = 10e3
RAMP_US = 80.0
LIFT_MV = 27.0
MAX_TRIALS = 14
CODE_HOLD_US = 10.0
MAX_STEPS = 2 * threshold.CODES
TRIM_STEPS = 4

# The supply is full from the start. Newton, gmin and source stepping find no operating point on the
# extracted core, and ngspice's default 10 us transient left vref unsettled, so a 200 us one stands
# in (500 us gave the same final codes and thresholds within 0.02 mV at tt, ss_cold and ff_hot).
OPERATING_POINT = "optran 0 0 0 100n 200u 0"


def deck(vdd):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    stop = TRIAL_US * (MAX_TRIALS + 1) + TRIM_US + HOLD_US + 2 * RAMP_US + CODE_HOLD_US * (MAX_STEPS + 1)
    ramp = f"(time - v(start)*1e-6)/{RAMP_US:g}u"
    lines = [
        "threshold search replayed at the sar's timing, then det_p swept at the final code",
        f".include {header}",
        f".include {netlist}",
        "",
        "* det's release on the slow ramp stopped both gear and trapezoidal steps with timestep too",
        "* small in some samples, at the default of 10 newton iterations a step",
        ".option reltol=1e-4 chgtol=1e-16 method=gear itl4=100",
        "",
        "vdd vdd 0 {vdd}",
        "* the coil itself, because its resistance alone on rf made a stiff node that stopped",
        "* trapezoidal steps at code changes. Its resistance comes first, so that the node inside",
        "* the coil holds no capacitance: with the inductance first and 1 pF on that node (a 17 ps",
        "* pole) gear stopped there during det's release in some tt mismatch samples. The 1 pF of",
        "* winding capacitance sits across the coil's ends.",
        "rcoil 0 coil 17.0",
        "lcoil coil rf 4u",
        "ccoil 0 rf 1p",
        "xtank rf 0 tank",
        "xrect rf det_p pb boost vdd 0 rectifier",
        "vboost boost 0 0",
        "xclamp det_p 0 clamp",
        "",
        "* code from the control script, each bit through the source resistance of a cell output",
        "vcode code 0 dc 0",
        *[line for bit in range(5) for line in
          (f"bc{bit} c{bit} 0 v = {{vdd}}*floor(v(code)/{2 ** bit} + 0.01 - 2*floor(v(code)/{2 ** (bit + 1)} + 0.01/2))",
           f"rc{bit} c{bit} code{bit} 1k")],
        "",
        "* probe at det_p's rest until the sweep, whose start the control script sets",
        "* A voltage ramp, because the ladder's reverse current under mismatch held a current probe",
        "* under 27 mV in some samples. The ladder still loads det_p with 39 to 53 kohm at 30 mV in",
        "* some ss_cold samples, so the ramp reaches 40 mV at 0.5 mV/us, because 31 mV through",
        "* 10 kohm lifted det_p less than 27 mV there. A 1 kohm probe stopped another ss_cold",
        "* sample with timestep too small at det's release.",
        "vrest rest 0 dc 0",
        "vstart start 0 dc 1e6",
        f"bprobe probe 0 v = v(rest) + {PROBE_MV:g}m*max(0, min({ramp}, 2 - {ramp}))",
        f"rprobe probe det_p {PROBE_OHM:g}",
        "",
        "* dec_rst_n low through the search, raised by the control script one clock after the trim",
        "vgate gate 0 dc 0",
        "brelease release 0 v = {vdd}*v(gate)",
        "rrelease release dec_rst_n 1k",
        "rreset rst_n vdd 1k",
        "",
        "* the core, with the delay line on det as in the receiver",
        "xcore det_p code4 code3 code2 code1 code0 dec_rst_n rst_n det dly gap pb ready vdd 0 core",
        "",
        f".tran 20n {stop:g}u 0 100n",
        ".save v(det) v(xcore.det_n) v(det_p) v(code) v(probe)",
        ".control",
        "set num_threads=1",
        OPERATING_POINT,
        f"let half = {vdd / 2:g}",
        "",
        "* settled at code 0, as after the sar's settling clocks",
        f"let begin = {TRIAL_US:g}u",
        "stop when time = $&begin",
        "run",
        "",
        "* search, then the re-test of result - 1 and result + 2, once more after a failed re-test",
        "let state = 1",
        "let bit = 16",
        "let result = 0",
        "let low_ok = 0",
        "let retried = 0",
        "let failed = 0",
        "let setting = 16",
        "let k = 0",
        "let finish = begin",
        "while state lt 4",
        f"  if k ge {MAX_TRIALS}",
        "    echo \"the search ran past its trials\"",
        "    quit 1",
        "  end",
        "  alter vcode dc = $&setting",
        f"  let finish = begin + (k + 1)*{TRIAL_US:g}u",
        "  stop when time = $&finish",
        "  resume",
        f"  let when = finish - {TRIAL_US - SAMPLE_US:g}u",
        "  let sampled = -1e3",
        "  let sampled_n = -1e3",
        "  meas tran sampled find v(det) at=$&when",
        "  meas tran sampled_n find v(xcore.det_n) at=$&when",
        "  if sampled lt -1 or sampled_n lt -1",
        "    echo \"det not read in trial $&k\"",
        "    quit 1",
        "  end",
        "  let high = sampled gt half",
        "  echo trial $&k $&setting $&sampled $&sampled_n",
        "  if state eq 1",
        "    if high",
        "      let result = setting",
        "    end",
        "    if bit eq 1",
        "      let state = 2",
        "      let setting = result - 1",
        "      if result eq 0",
        "        let setting = 0",
        "      end",
        "    else",
        "      let bit = bit/2",
        "      let setting = result + bit",
        "    end",
        "  else",
        "    if state eq 2",
        "      let low_ok = high",
        "      let state = 3",
        "      let setting = result + 2",
        "      if result gt 29",
        "        let setting = 31",
        "      end",
        "    else",
        "      let passed = low_ok and not high",
        "      if passed or retried",
        "        let state = 4",
        "        let failed = not passed",
        "      else",
        "        let state = 1",
        "        let retried = 1",
        "        let bit = 16",
        "        let result = 0",
        "        let setting = 16",
        "      end",
        "    end",
        "  end",
        "  let k = k + 1",
        "end",
        "",
        "* trim one clock after the last decision",
        "let setting = result + 5",
        "let over = setting gt 31",
        "if over",
        "  let setting = 31",
        "end",
        "let cal_fail = failed or (result eq 0) or over",
        f"let trim = finish + {TRIM_US:g}u",
        "stop when time = $&trim",
        "resume",
        "alter vcode dc = $&setting",
        "echo search $&setting $&cal_fail",
        "",
        "* The code steps run at reltol 3e-5, because they stopped with timestep too small at node coil",
        "* in ff_hot sample 8 at 1e-4 and in ss_cold samples 15 and 18 at 1e-5.",
        "option reltol=3e-5",
        "",
        "* static trip, det_p at rest and the dac's off groups still held, as in the search: codes",
        "* stepped down from the final code until det reads high, then up until it reads low, det",
        "* read at the end of each hold. With the groups released, a code step kicked pb and in an",
        "* ss_cold sample det_n sat 2 to 3 mV low for 10 us.",
        "let step_code = setting",
        "let going_up = 0",
        "let steps = 0",
        "let at = trim",
        "while steps ge 0",
        f"  if steps ge {MAX_STEPS}",
        "    echo \"the code steps ran past their count\"",
        "    quit 1",
        "  end",
        "  alter vcode dc = $&step_code",
        f"  let middle = at + {CODE_HOLD_US * 3 / 4:g}u",
        f"  let at = at + {CODE_HOLD_US:g}u",
        "  stop when time = $&at",
        "  resume",
        "  let now = length(time) - 1",
        "  if time[now] lt at - 1n",
        "    echo \"the transient stopped short of the hold at code $&step_code\"",
        "    quit 1",
        "  end",
        "  let step_det = v(det)[now]",
        "  let step_n = v(xcore.det_n)[now]",
        "  let middle_n = -1e3",
        "  meas tran middle_n find v(xcore.det_n) at=$&middle",
        "  if middle_n lt -1",
        "    echo \"det_n not read in step $&steps\"",
        "    quit 1",
        "  end",
        "  echo step $&steps $&step_code $&step_det $&step_n $&middle_n",
        "  let high = step_det gt half",
        "  let steps = steps + 1",
        "  if going_up eq 0 and high",
        "    let going_up = 1",
        "  end",
        "  if going_up eq 1 and not high",
        "    let steps = -1",
        "  else",
        "    let step_code = step_code + 2*going_up - 1",
        "    if step_code lt 0 or step_code gt 31",
        "      echo \"det read the same at every code from the final code to the end of the range\"",
        "      quit 1",
        "    end",
        "  end",
        "end",
        "alter vcode dc = $&setting",
        "",
        f"let armed = at + {RELEASE_US:g}u",
        "stop when time = $&armed",
        "resume",
        "alter vgate dc = 1",
        "",
        "* det_p lifted and lowered slowly from its rest at the final code",
        f"let sweep = at + {HOLD_US:g}u",
        "stop when time = $&sweep",
        "resume",
        "let now = length(time) - 1",
        "let rest_level = v(det_p)[now]",
        "let sweep_us = sweep*1e6",
        "alter vrest dc = $&rest_level",
        "alter vstart dc = $&sweep_us",
        "",
        "* The sweep runs at reltol 1e-5, because at 1e-4 det's release stopped with timestep too",
        "* small at node coil in a tt and an ss_cold sample, and 1000 newton iterations a step did",
        "* not help in one of them.",
        "option reltol=1e-5",
        f"let last = sweep + {2 * RAMP_US:g}u",
        "stop when time = $&last",
        "resume",
        "let now = length(time) - 1",
        "if time[now] lt last - 1n",
        "  echo \"the transient stopped short of the end of the sweep\"",
        "  quit 1",
        "end",
        "option reltol=1e-4",
        "let before = sweep - 100n",
        f"let top_time = sweep + {RAMP_US:g}u",
        "let reference = -1e3",
        "let top = -1e3",
        "let probe_top = -1e3",
        "let trip = -1",
        "let release = -1",
        "meas tran reference find v(xcore.det_n) at=$&before",
        "meas tran top max v(det_p) from=$&sweep",
        "meas tran probe_top find v(probe) at=$&top_time",
        "meas tran trip when v(det)=$&half rise=1 from=$&sweep",
        "if trip lt sweep or trip gt top_time",
        "  echo \"det did not trip on the rising sweep\"",
        "  quit 1",
        "end",
        "meas tran release when v(det)=$&half fall=1 from=$&top_time",
        "if release lt top_time",
        "  echo \"det did not release on the falling sweep\"",
        "  quit 1",
        "end",
        "let det_p_trip = -1e3",
        "let det_p_release = -1e3",
        "meas tran det_p_trip find v(det_p) at=$&trip",
        "meas tran det_p_release find v(det_p) at=$&release",
        "if reference lt -1 or top lt -1 or probe_top lt -1 or det_p_trip lt -1 or det_p_release lt -1",
        "  echo \"the sweep was not read\"",
        "  quit 1",
        "end",
        "echo rest_level $&rest_level",
        "echo sweep $&reference $&top $&probe_top $&det_p_trip $&det_p_release",
        "",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def replay(folder, trials):
    """rtl/sar.sv in Icarus, given det as the run sampled it in each trial."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise threshold.ThresholdError(f"{tool} is not on the path")
    sequence = sum(1 << k for k, (_, high) in enumerate(trials) if high)
    image = folder / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "benches" / "threshold_search.sv"),
                    str(ROOT / "rtl" / "sar.sv")], check=True, capture_output=True, text=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(image), f"+det_seq={sequence:x}", f"+trials={len(trials)}"],
                            capture_output=True, text=True, timeout=120)
    (folder / "replay.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise threshold.ThresholdError(f"the search failed in Icarus\n{result.stdout[-1000:]}")
    return threshold.read_search(result.stdout)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    log, _ = spice.run(deck(vdd), folder=folder, name="search.sp", timeout=1200)
    rows = threshold.trial_rows(log)
    trials = [(round(code), level > vdd / 2) for _, code, level, _ in rows]
    run_code, run_fail = threshold.read_run_search(log)
    rest = threshold.read_rest(log)
    reference, top, probe_top, trip, release = threshold.read_sweep(log)
    steps = threshold.code_steps(log)

    final_code, cal_fail, visited = replay(folder, trials)
    if visited != [code for code, _ in trials]:
        raise threshold.ThresholdError(f"the RTL visited {visited}, the run {[code for code, _ in trials]}")
    if (final_code, cal_fail) != (run_code, run_fail):
        raise threshold.ThresholdError(f"the RTL ended at code {final_code}, cal_fail {cal_fail}, "
                                       f"the run at code {run_code}, cal_fail {run_fail}")
    load_ohm = (top - rest) * PROBE_OHM / max(probe_top - top, 1e-9)
    if top - rest < LIFT_MV * 1e-3:
        raise threshold.ThresholdError(f"the probe lifted det_p {(top - rest) * 1e3:.2f} mV above rest, less than "
                                       f"{LIFT_MV} mV, against about {load_ohm / 1e3:.1f} kohm on det_p")
    trip_down, trip_up = threshold.static_trips(steps, final_code, vdd / 2)
    code_error = threshold.code_error(final_code, (trip_down, trip_up), TRIM_STEPS)
    settle = max(abs(level_n - middle_n) for _, _, _, level_n, middle_n in steps)

    for k, code, level, level_n in rows:
        print(f"trial {k:.0f} code {code:.0f}: det {level:.3f} V, det_n {level_n * 1e3:.2f} mV at {SAMPLE_US} us")
    print(f"above_rest_mv = {(trip - rest) * 1e3:.3f}")
    print(f"rest_mv = {rest * 1e3:.4f}")
    print(f"final_code = {final_code}")
    for k, code, level, level_n, _ in steps:
        print(f"step {k:.0f} code {code:.0f}: det {level:.3f} V, det_n {level_n * 1e3:.2f} mV after {CODE_HOLD_US:g} us")
    print(f"trip_code = {trip_down}")
    print(f"trip_code_down = {trip_down}")
    print(f"trip_code_up = {trip_up}")
    print(f"code_error = {code_error}")
    print(f"step_settle_mv = {settle * 1e3:.3f}")
    print(f"offset_mv = {(reference - trip) * 1e3:.3f}")
    print(f"hysteresis_mv = {(trip - release) * 1e3:.3f}")
    print(f"det_p_load_kohm = {load_ohm / 1e3:.1f}")
    print(f"cal_fail = {cal_fail}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, threshold.ThresholdError, subprocess.CalledProcessError, KeyError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        sys.exit(1)
