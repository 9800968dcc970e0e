import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "ragnegrail_ctrl.sv"
RESET_TEST = ROOT / "benches" / "ctrl_reset.sv"

# RST_N falls at 215 ns and rises at 412.5 ns, and the next rising edge of CLK
# is at 450 ns. Samples every 5 ns from 217 ns to 447 ns fall in between.
SAMPLES_UNTIL_FIRST_EDGE = 47


def run_reset_test(tmp_path, rtl_text):
    rtl = tmp_path / "ragnegrail_ctrl.sv"
    rtl.write_text(rtl_text)
    image = tmp_path / "ctrl_reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "ctrl_reset", "-o", str(image), str(RESET_TEST), str(rtl)],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)


def unknown_outputs(done):
    figures = re.findall(r"(?m)^unknown_outputs = (\d+)$", done.stdout)
    assert done.returncode == 0 and len(figures) == 1, done.stdout + done.stderr
    return int(figures[0])


def without_reset_of(register, text):
    line = re.compile(rf"(?m)^\s*{register}\s*<= 1'b0;\n")
    assert len(line.findall(text)) == 1
    return line.sub("", text)


@pytest.fixture(autouse=True)
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")


def test_clean_logic_has_no_unknown_output(tmp_path):
    assert unknown_outputs(run_reset_test(tmp_path, RTL.read_text())) == 0


@pytest.mark.parametrize("register", ["bias_en", "run", "ready"])
def test_unreset_output_is_counted_until_the_first_edge(tmp_path, register):
    text = without_reset_of(register, RTL.read_text())
    assert unknown_outputs(run_reset_test(tmp_path, text)) == SAMPLES_UNTIL_FIRST_EDGE


def test_missing_logic_fails_the_build(tmp_path):
    image = tmp_path / "ctrl_reset.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "ctrl_reset", "-o", str(image), str(RESET_TEST)],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_failed_sampling_exits_non_zero(tmp_path):
    text = RESET_TEST.read_text().replace("#1 checking = 1;", "#1 checking = 0;")
    assert text != RESET_TEST.read_text()
    bench = tmp_path / "ctrl_reset.sv"
    bench.write_text(text)
    image = tmp_path / "ctrl_reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "ctrl_reset", "-o", str(image), str(bench), str(RTL)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout
