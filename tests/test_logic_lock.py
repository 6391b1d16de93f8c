"""LOCK rule of the test mode, in Icarus."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
RTL = ["rovmep_sync", "rovmep_window", "rovmep_cycle_counter", "rovmep_search", "rovmep_test", "rovmep_ctrl"]


def test_lock_rule(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")
    image = tmp_path / "lock.vvp"
    sources = [ROOT / "tests/logic/lock_rule_tb.sv"] + [ROOT / f"rtl/{name}.sv" for name in RTL]
    subprocess.run(["iverilog", "-g2012", "-o", image, *sources], check=True)
    done = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=120)
    print(done.stdout)
    assert done.returncode == 0
    assert "12 passed, 0 failed" in done.stdout
