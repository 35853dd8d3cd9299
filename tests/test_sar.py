import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sar.sv"
BENCH = ROOT / "benches" / "logic" / "sar_tb.sv"


def tool(name):
    path = shutil.which(name)
    if not path:
        pytest.fail(f"{name} is not installed, so the logic bench can't run")
    return path


def run_bench(folder, *sources, defines=()):
    image = folder / "sar_tb.vvp"
    subprocess.run([tool("iverilog"), "-g2012", *defines, "-o", str(image), str(BENCH), *map(str, sources)],
                   check=True, capture_output=True, text=True, timeout=120)
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\d+)$", result.stdout))
    assert set(figures) == {"cases", "failures", "unknown_outputs"}, result.stdout
    return {name: int(value) for name, value in figures.items()}, result.stdout


def test_rtl_passes_the_bench(tmp_path):
    figures, log = run_bench(tmp_path, RTL)
    assert figures["failures"] == 0, log
    assert figures["unknown_outputs"] == 0, log
    assert figures["cases"] >= 32


# Each edit is a slip the bench must catch.
@pytest.mark.parametrize("original, slip", [
    ("6'd5;", "6'd4;"),
    ("result + 5'd2", "result + 5'd1"),
    ("retried <= 1'b1;", "retried <= 1'b0;"),
    ("localparam logic [5:0] SETTLE_LAST = 6'd21;", "localparam logic [5:0] SETTLE_LAST = 6'd22;"),
    ("localparam logic [5:0] WAIT_LAST = 6'd33;", "localparam logic [5:0] WAIT_LAST = 6'd34;"),
    ("localparam logic [4:0] READY_HELD = 5'd20;", "localparam logic [4:0] READY_HELD = 5'd19;"),
    ("else if (!ready_sync[1])            ready_count <= 5'd0;\n", "\n"),
    ("ready_sync <= {ready_sync[0], ready};", "ready_sync <= {ready_sync[0], 1'b1};"),
    ("cal_fail <= 1'b0;\n", "\n"),
    ("boost <= 1'b0;\n", "\n"),
    ("always_ff @(negedge clk or negedge rst_n)\n        if (!rst_n) det_sample",
     "always_ff @(posedge clk or negedge rst_n)\n        if (!rst_n) det_sample"),
])
def test_bench_catches_a_slip(tmp_path, original, slip):
    text = RTL.read_text()
    assert original in text
    wrong = tmp_path / "sar.sv"
    wrong.write_text(text.replace(original, slip, 1))
    figures, _ = run_bench(tmp_path, wrong)
    assert figures["failures"] + figures["unknown_outputs"] > 0


def test_gate_netlist_passes_the_bench(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    if not (kit / "sg13g2_stdcell.v").exists():
        pytest.fail(f"no cell models under {kit}")
    environment = dict(os.environ, TMPDIR="/tmp", SAR_OUT=str(tmp_path))
    subprocess.run([tool("yosys"), "-q", "-c", "flow/sar_synth.tcl"], cwd=ROOT, env=environment,
                   check=True, capture_output=True, text=True, timeout=300)
    figures, log = run_bench(tmp_path, tmp_path / "sar_syn.v", kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v",
                             defines=["-DFUNCTIONAL"])
    assert figures["failures"] == 0, log
    assert figures["unknown_outputs"] == 0, log


def test_only_the_synchroniser_reads_det(tmp_path):
    environment = dict(os.environ, TMPDIR="/tmp", SAR_OUT=str(tmp_path))
    subprocess.run([tool("yosys"), "-q", "-c", "flow/sar_synth.tcl"], cwd=ROOT, env=environment,
                   check=True, capture_output=True, text=True, timeout=300)
    module = json.loads((tmp_path / "sar_syn.json").read_text())["modules"]["sar"]
    det = module["ports"]["det"]["bits"][0]
    readers = [(cell["type"], pin) for cell in module["cells"].values()
               for pin, bits in cell["connections"].items() if det in bits]
    assert readers == [("sg13g2_dfrbpq_1", "D")]


HYSTERESIS_BENCH = ROOT / "benches" / "logic" / "sar_hysteresis_tb.sv"


def search_with_band(folder, tenths):
    image = folder / "sar_hysteresis_tb.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(HYSTERESIS_BENCH), str(RTL)],
                   check=True, capture_output=True, text=True, timeout=120)
    result = subprocess.run([tool("vvp"), "-n", str(image), f"+band_tenths={tenths}"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", result.stdout)}
    assert set(figures) == {"band_tenths", "positions", "cal_fail", "code_off"}, result.stdout
    assert figures["band_tenths"] == tenths and figures["positions"] == 250, result.stdout
    return figures


def test_search_without_hysteresis_lands_on_its_code(tmp_path):
    figures = search_with_band(tmp_path, 0)
    assert figures["cal_fail"] == 0 and figures["code_off"] == 0


# The re-test at result - 1 and result + 2 tolerates less than a step of hysteresis. Both bands are
# printed for the record (pytest -s), not judged.
@pytest.mark.parametrize("tenths", [5, 13])
def test_search_with_hysteresis_is_printed(tmp_path, tenths):
    figures = search_with_band(tmp_path, tenths)
    print(f"hysteresis {tenths / 10} steps: of {figures['positions']} trip positions, "
          f"cal_fail in {figures['cal_fail']}, final code off its trip + 4 in {figures['code_off']}")
