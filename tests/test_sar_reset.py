"""Reset and sequence test of rtl/sar_cal.sv in Icarus."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sar_cal.sv", ROOT / "tests" / "sar_reset_tb.sv"]


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    image = tmp_path_factory.mktemp("sar") / "sar_reset.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return image


def run(image, threshold, offset_ps):
    done = subprocess.run(["vvp", "-n", str(image), f"+threshold={threshold}", f"+offset_ps={offset_ps}"],
                          capture_output=True, text=True, timeout=60)
    return done.stdout + done.stderr


# Line early above the threshold: a fast line ends low, a slow one high, and both ends of the range.
@pytest.mark.parametrize("threshold", [0, 5, 13, 26, 31])
def test_code_and_sequence(simulation, threshold):
    log = run(simulation, threshold, 5000)
    assert "PASS" in log.splitlines(), log
    assert f"code {threshold}" in log, log


# en rising just after a falling clk edge, just before a rising one, and while clk is high
@pytest.mark.parametrize("offset_ps", [100, 15900, 16100, 31900])
def test_enable_phase(simulation, offset_ps):
    log = run(simulation, 13, offset_ps)
    assert "PASS" in log.splitlines(), log


def test_unknown_outputs_fail(simulation, tmp_path):
    # The deliberate test bug in tests/cases removes the reset of the code, applied to a copy.
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "sar_cal.sv").write_text((ROOT / "rtl" / "sar_cal.sv").read_text())
    patched = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i",
                              str(ROOT / "tests" / "cases" / "sar_no_code_reset.patch")],
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    image = tmp_path / "broken.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(tmp_path / "rtl" / "sar_cal.sv"),
                            str(SOURCES[1])], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    log = run(image, 13, 5000)
    assert "unknown output" in log
    assert "PASS" not in log.splitlines()
