"""Icarus testbenches of the control logic."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
LOGIC = ROOT / "tests/logic"
RTL = ["rovmep_clock_gate", "rovmep_sync", "rovmep_window", "rovmep_cycle_counter", "rovmep_energy_table",
       "rovmep_search", "rovmep_test", "rovmep_power_switch", "rovmep_core", "rovmep_ctrl"]
BENCHES = ["lock_rule", "count_exact", "capture_hold", "ring_window", "clock_gating", "energy_weight",
           "power_gating"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


@pytest.mark.parametrize("bench", BENCHES)
def test_logic_bench(bench, tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")
    image = tmp_path / f"{bench}.vvp"
    sources = [LOGIC / f"{bench}_tb.sv"] + [ROOT / f"rtl/{name}.sv" for name in RTL]
    subprocess.run(["iverilog", "-g2012", "-I", str(LOGIC), "-o", str(image), *map(str, sources)], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    print(done.stdout)
    assert done.returncode == 0
    found = SUMMARY.findall(done.stdout)
    assert len(found) == 1, "the bench printed no single summary line"
    passed, failed = map(int, found[0])
    assert passed > 0 and failed == 0
