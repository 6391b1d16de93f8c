"""Logic power bench tests."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rovmep import logic_power
from rovmep.waves import MeasureError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
REPORT = CASES / "logic_power_idle.log"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)

LIBERTY = """\
library (small) {
  cell (flop_1) {
    pin (CLK) { clock : true; }
    ff (IQ,IQN) {
      next_state : "D";
    }
  }
  cell (latch_1) {
    latch (IQ,IQN) {
      enable : "GATE";
    }
  }
  cell ("gate_1") {
    clock_gating_integrated_cell : "latch_posedge";
    statetable ("CLK GATE", "int_GATE") {
    }
  }
  cell (nand_1) {
    pin (Y) { function : "!(A*B)"; }
  }
}
"""


def report():
    return REPORT.read_text()


def test_total_in_nanowatts():
    power = logic_power.parse_power(report())
    assert power.total == pytest.approx(73.5, rel=1e-6)
    assert power.internal == pytest.approx(52.5, rel=1e-6)
    assert power.switching == pytest.approx(15.0, rel=1e-6)
    assert power.leakage == pytest.approx(6.0, rel=1e-6)


def test_annotation_from_the_vcd():
    assert logic_power.parse_annotation(report()) == 1210


@pytest.mark.parametrize("old, new", [
    ("Total                5.250000e-08", "Total                5.25000Xe-08"),
    ("1.500000e-08 6.000000e-09 7.350000e-08 100.0%", "1.500000e-08 6.000000e-09 100.0%"),
    ("7.350000e-08 100.0%", "7.350000e-05 100.0%"),
    ("Power (Watts)", "Power (mW)"),
    ("Power (Watts)", "Power"),
])
def test_garbled_power_report_fails(old, new):
    assert old in report()
    with pytest.raises(MeasureError):
        logic_power.parse_power(report().replace(old, new))


def test_second_total_row_fails():
    text = report()
    with pytest.raises(MeasureError):
        logic_power.parse_power(text + text)


@pytest.mark.parametrize("old, new", [
    ("unannotated     0", "unannotated    14"),
    ("unannotated     0\n", ""),
    ("activity origin constant 12", "activity origin clock 12"),
    ("activity origin switch 1", "activity origin switch 2"),
    ("activity origin switch 1\n", ""),
    ("activity port CLK_BUCK 2.00000e+06", "activity port CLK_BUCK 2.00000e+03"),
    ("0.500 vcd", "0.500 clock"),
])
def test_activity_not_from_the_vcd_fails(old, new):
    assert old in report()
    with pytest.raises(MeasureError):
        logic_power.parse_annotation(report().replace(old, new))


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError):
        logic_power.read_log(tmp_path / "power_idle.log")
    (tmp_path / "power_idle.log").write_text("\n")
    with pytest.raises(MeasureError):
        logic_power.read_log(tmp_path / "power_idle.log")
    with pytest.raises(MeasureError):
        logic_power.parse_power("")
    with pytest.raises(MeasureError):
        logic_power.parse_annotation("")


def test_liberty_classes():
    classes = logic_power.liberty_classes(LIBERTY)
    assert classes == {"flop_1": "flip-flop", "latch_1": "latch", "gate_1": "clock gate"}
    with pytest.raises(MeasureError):
        logic_power.liberty_classes(LIBERTY.replace("ff (IQ,IQN)", "ffx (IQ,IQN)"))


def test_cell_counts():
    classes = {"flop_1": "flip-flop", "gate_1": "clock gate"}
    stat = '{"design": {"num_cells": 9, "num_cells_by_type": {"sg13g2_x": 4, "flop_1": 3, "gate_1": 2}}}'
    with pytest.raises(MeasureError):
        logic_power.cell_counts(stat, classes)
    stat = stat.replace("flop_1", "sg13g2_flop").replace("gate_1", "sg13g2_gate")
    classes = {"sg13g2_flop": "flip-flop", "sg13g2_gate": "clock gate"}
    counts = logic_power.cell_counts(stat, classes)
    assert counts == {"cells": 9, "flip-flop": 3, "latch": 0, "clock gate": 2, "switch": 0}
    stat = stat.replace('"sg13g2_x": 4', '"sg13g2_x": 3, "rovmep_power_switch": 1, "rovmep_core": 1')
    counts = logic_power.cell_counts(stat, classes)
    assert counts == {"cells": 9, "flip-flop": 3, "latch": 0, "clock gate": 2, "switch": 1}
    with pytest.raises(MeasureError):
        logic_power.cell_counts("{", classes)


@pytest.mark.parametrize("vdd, name", [(1.08, "slow_1p08V_125C"), (1.2, "typ_1p20V_25C"), (1.32, "fast_1p32V_m40C")])
def test_liberty_of_each_corner(vdd, name):
    assert logic_power.corner_liberty(vdd).name == f"sg13g2_stdcell_{name}.lib"


@pytest.mark.parametrize("vdd", [1.5, 1.25, float("nan")])
def test_supply_without_liberty_fails(vdd):
    with pytest.raises(MeasureError, match="no Liberty"):
        logic_power.corner_liberty(vdd)


def test_repeat_interval_from_the_rtl(tmp_path):
    assert logic_power.repeat_pulses() == 65536
    path = tmp_path / "ctrl.sv"
    path.write_text("module m #(parameter int REPEAT = 256) ();\nendmodule\n")
    assert logic_power.repeat_pulses(path) == 256
    path.write_text("module m #(parameter int REPEATS = 256) ();\nendmodule\n")
    with pytest.raises(MeasureError):
        logic_power.repeat_pulses(path)
    with pytest.raises(MeasureError):
        logic_power.repeat_pulses(tmp_path / "none.sv")


def test_average_over_a_repeat_interval():
    # 1000 cycles of search at 10 uW, then 9000 cycles locked at 100 nW
    power = logic_power.CornerPower(idle_dynamic=20.0, idle_leakage=80.0, search_dynamic=9000.0,
                                    search_leakage=1000.0, search_cycles=1000, repeat=900, pulse_every=10)
    assert power.idle == pytest.approx(100.0)
    assert power.search == pytest.approx(10000.0)
    assert power.average == pytest.approx((10000.0 * 1000 + 100.0 * 9000) / 10000)
    longer = logic_power.CornerPower(20.0, 80.0, 9000.0, 1000.0, 1000, 900, 20)
    assert longer.average < power.average


def test_pulse_spacing_must_be_whole(tmp_path):
    with pytest.raises(MeasureError, match="whole number"):
        logic_power.simulate(tmp_path, tmp_path / "none.v", [], pulse_every=0)
    with pytest.raises(MeasureError, match="whole number"):
        logic_power.simulate(tmp_path, tmp_path / "none.v", [], pulse_every=2.5)


def test_bench_fails_without_lock(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    image = tmp_path / "never.vvp"
    subprocess.run(["iverilog", "-g2012", "-P", "logic_activity.LOCK_LIMIT=50", "-o", image,
                    "-s", "logic_activity", ROOT / "benches/logic_activity.sv",
                    CASES / "logic_never_locks.sv"], check=True)
    done = subprocess.run(["vvp", "-n", image, "+state=search", "+vcd=never.vcd"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    print(done.stdout)
    assert done.returncode != 0
    assert "LOCK still low 50 cycles after reset release" in done.stdout


def test_bench_on_the_present_rtl(tmp_path):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text(f"* typical\n.lib {models}/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_VDD="1.2")
    done = subprocess.run([sys.executable, "-m", "rovmep.logic_power"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=1200)
    print(done.stderr)
    print(done.stdout)
    assert done.returncode == 0
    figures = {name: float(value) for name, value in FIGURE_LINE.findall(done.stdout)}
    assert set(figures) == {"idle_power_nw", "idle_dynamic_nw", "idle_leakage_nw", "search_power_nw",
                            "average_power_nw"}
    assert figures["idle_power_nw"] == pytest.approx(figures["idle_dynamic_nw"] + figures["idle_leakage_nw"], rel=1e-4)
    assert 1 < figures["idle_leakage_nw"] < figures["idle_power_nw"]
    assert figures["idle_power_nw"] < figures["average_power_nw"] < figures["search_power_nw"]


def test_bench_without_the_corner_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_HEADER"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, "-m", "rovmep.logic_power"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
