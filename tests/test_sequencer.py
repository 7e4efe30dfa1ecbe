"""Tests of the wake-up sequencer's bench, reset test, flow figures and wake trace."""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from zamsense import sequencer_flow

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "sequencer"
SEQUENCER = ROOT / "logic" / "zam_wake_seq.sv"
FAULT = ROOT / "tests" / "faults" / "wake_count_one_edge_long.patch"


def bench(tmp_path, *arguments):
    """Run the sequencer's command bench into a scratch folder; return its exit code, output and figures."""
    print(f"running the sequencer bench {' '.join(map(str, arguments))}")
    result = subprocess.run([sys.executable, "-m", "zamsense.sequencer", "--folder", str(tmp_path / "run"),
                             *map(str, arguments)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE)}
    return result.returncode, output, figures


def test_bench_passes(tmp_path):
    # the committed sequencer meets the macro's wake-up contract
    code, output, figures = bench(tmp_path)
    assert code == 0, output
    assert figures == {"failures": 0, "unknown_outputs": 0}, output
    assert output.count("first access at edge 2 after PD fell") == 2
    assert len(re.findall(r"first data valid (\d+\.\d+) ns after PD fell", output)) == 2
    for valid in re.findall(r"first data valid (\d+\.\d+) ns after PD fell", output):
        assert float(valid) <= 60.0


@pytest.mark.parametrize("cycles, message", [
    (1, "access at edge 1 after PD fell, before edge 2"),
    (3, "a request waits at edge 2 after PD fell but is not taken"),
])
def test_other_wake_counts_fail(tmp_path, cycles, message):
    # the bench holds the sequencer to the macro's second edge, not to its own count
    code, output, figures = bench(tmp_path, "--source", CASES / f"wake_cycles_{cycles}.sv")
    assert code == 0, output
    assert figures["failures"] > 0, output
    assert message in output
    if cycles == 3:
        assert "60.0 ns after PD fell" in output


def test_fault_is_caught(tmp_path):
    # the planted one-edge-long count fails the bench
    copy = tmp_path / "copy"
    (copy / "logic").mkdir(parents=True)
    shutil.copy(SEQUENCER, copy / "logic")
    print("applying the planted fault to a copy")
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(FAULT)], check=True, timeout=60)
    code, output, figures = bench(tmp_path, "--sequencer", copy / "logic" / "zam_wake_seq.sv")
    assert code == 0, output
    assert figures["failures"] > 0
    assert "a request waits at edge 2 after PD fell but is not taken" in output


def test_reset_test_counts_unknown_outputs(tmp_path):
    # BUSY without a reset value is unknown until the first edge
    text = SEQUENCER.read_text()
    broken = text.replace("            pd    <= 1'b0;\n            busy  <= 1'b1;\n", "            pd    <= 1'b0;\n", 1)
    assert broken != text
    design = tmp_path / "zam_wake_seq.sv"
    design.write_text(broken)
    code, output, figures = bench(tmp_path, "--sequencer", design)
    assert code == 0, output
    assert figures["unknown_outputs"] == 1, output


def test_missing_params_fails(tmp_path):
    code, output, figures = bench(tmp_path, "--params", tmp_path / "absent.params")
    assert code != 0
    assert "absent.params" in output
    assert not figures


def test_garbled_params_fails(tmp_path):
    # the model stops on a line that is not a name and a number
    params = tmp_path / "garbled.params"
    params.write_text((ROOT / "model" / "zam_sram16x16_ss.params").read_text().replace("hold_release_ns = 7.76785", "hold_release_ns = seven"))
    code, output, figures = bench(tmp_path, "--params", params)
    assert code != 0
    assert not figures


def test_compile_failure_fails(tmp_path):
    code, output, figures = bench(tmp_path, "--source", CASES / "garbled.sv")
    assert code != 0
    assert "compile failed" in output
    assert not figures


def test_missing_simulator_fails(tmp_path):
    # with no Icarus on the path the bench stops with a clear error
    result = subprocess.run([sys.executable, "-m", "zamsense.sequencer", "--folder", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60, env={"PATH": str(tmp_path)})
    assert result.returncode != 0
    assert "iverilog is not installed" in result.stderr
    assert " = " not in result.stdout


# Flow figures

def route_folder(tmp_path, listed, counted):
    """A flow work folder with a routing DRC report of some violations and the router's metrics."""
    reports = tmp_path / "reports" / "sky130hd" / "zam_wake_seq" / "base"
    logs = tmp_path / "logs" / "sky130hd" / "zam_wake_seq" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    entry = "violation type: Short\n\tsrouted: {1 2}\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
    (reports / "5_route_drc.rpt").write_text(entry * listed)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": counted}))
    return tmp_path


def test_route_violations_counted(tmp_path):
    assert sequencer_flow.route_violations(route_folder(tmp_path, 2, 2)) == 2


def test_route_violations_none(tmp_path):
    assert sequencer_flow.route_violations(route_folder(tmp_path, 0, 0)) == 0


def test_route_violations_disagree(tmp_path):
    with pytest.raises(sequencer_flow.FlowError, match="metrics give 3"):
        sequencer_flow.route_violations(route_folder(tmp_path, 2, 3))


def test_route_report_missing(tmp_path):
    folder = route_folder(tmp_path, 0, 0)
    (folder / "reports" / "sky130hd" / "zam_wake_seq" / "base" / "5_route_drc.rpt").unlink()
    with pytest.raises(sequencer_flow.FlowError, match="no routing DRC report"):
        sequencer_flow.route_violations(folder)


# Wake trace

def test_wake_sequence_is_the_trace(tmp_path):
    # the committed wake sequence is what the script writes from the sequencer's trace
    output = tmp_path / "wake.seq"
    print("tracing the sequencer's wake")
    result = subprocess.run([sys.executable, "scripts/wake_trace.py", "--output", str(output),
                             "--folder", str(tmp_path / "trace")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert output.read_text() == (ROOT / "benches" / "sequences" / "wake.seq").read_text()


def test_wake_trace_refuses_garbled_lines():
    sys.path.insert(0, str(ROOT / "scripts"))
    import wake_trace
    good = "timing period 20.000 hold 2.000 pd_delay 0.300\ntrace 0 ce 0 we 0 a 0 d 0000 pd 0 1 q 0000\ntrace done\n"
    with pytest.raises(wake_trace.sequencer.BenchError, match="does not parse"):
        wake_trace.cycles_from_trace(good.replace("pd 0 1", "pd 0 x"))
    with pytest.raises(wake_trace.sequencer.BenchError, match="does not start asleep and wake"):
        wake_trace.cycles_from_trace(good)
    awake = good.replace("trace done", "trace 1 ce 0 we 0 a 0 d 0000 pd 1 0 q 0000\ntrace done")
    with pytest.raises(wake_trace.sequencer.BenchError, match="reads words"):
        wake_trace.cycles_from_trace(awake)
