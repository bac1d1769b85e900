import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))

sys.path.insert(0, str(ROOT / "benches"))
import reset  # noqa: E402

LATCH = re.compile(r"\$_?(?:DLATCH|dlatch|adlatch)\w*")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH")
    return path


def synthesise(sources, top, folder):
    """Yosys synthesis through read_slang; returns (exit code, the cell statistics, the log)."""
    report = folder / "stat.txt"
    files = " ".join(str(source) for source in sources)
    result = subprocess.run([tool("yosys"), "-q", "-p",
                             f"read_slang {files}; synth -top {top}; check -assert; tee -q -o {report} stat"],
                            capture_output=True, text=True)
    text = report.read_text() if report.exists() else ""
    return result.returncode, text, result.stdout + result.stderr


def test_rtl_synthesises_without_latches(tmp_path):
    code, statistics, log = synthesise(RTL, "ammolite_ctrl", tmp_path)
    assert code == 0, log
    assert not LATCH.findall(statistics)
    flops = sum(int(count) for count in re.findall(r"(\d+)\s+\$_DFF\w*", statistics))
    assert flops > 100


def test_a_latch_is_found(tmp_path):
    source = tmp_path / "leaky.sv"
    source.write_text("module leaky(input logic enable, input logic d, output logic q);\n"
                      "    always_latch if (enable) q = d;\nendmodule\n")
    code, statistics, log = synthesise([source], "leaky", tmp_path)
    assert code == 0, log
    assert LATCH.findall(statistics)


def test_broken_rtl_fails_synthesis(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text((ROOT / "rtl" / "ctrl_sequencer.sv").read_text().replace("endmodule", ""))
    code, statistics, log = synthesise([source], "ctrl_sequencer", tmp_path)
    assert code != 0


def test_icarus_reads_the_rtl_without_warnings(tmp_path):
    result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(tmp_path / "rtl.vvp"), *map(str, RTL)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout + result.stderr == ""


def test_reset_bench_finds_no_unknown_output(tmp_path):
    lines = reset.run(tmp_path)
    assert lines[-1] == "unknown_outputs = 0"


def test_reset_bench_finds_a_flop_without_reset(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    top = copy / "ammolite_ctrl.sv"
    text = top.read_text()
    assert "            inj_en <= 1'b0;" in text
    top.write_text(text.replace("            inj_en <= 1'b0;", "            inj_en <= inj_en;"))
    lines = reset.run(tmp_path / "run", copy)
    assert lines[-1] == "unknown_outputs = 1"


def test_reset_bench_fails_without_rtl(tmp_path):
    with pytest.raises(reset.BenchError):
        reset.run(tmp_path / "run", tmp_path / "nothing")


def test_reset_bench_fails_on_rtl_that_does_not_compile(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    (copy / "ring_counter.sv").write_text("module ring_counter(\n")
    with pytest.raises(reset.BenchError):
        reset.run(tmp_path / "run", copy)
