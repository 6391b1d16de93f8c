"""CPU table tests."""

import os

import pytest

from rovmep import cputable
from rovmep.waves import MeasureError


def make_run(folder, bench, point, seconds, name="run.log"):
    place = folder / "spec" / bench / point
    place.mkdir(parents=True)
    start, log = place / f"{name}.cmd", place / name
    start.write_text("cd x && ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(start, (1000, 1000))
    os.utime(log, (1000 + seconds, 1000 + seconds))


def test_known_answer(tmp_path):
    make_run(tmp_path, "regulation", "typical_code_0", 100)
    make_run(tmp_path, "regulation", "typical_code_4", 300)
    make_run(tmp_path, "regulation", "slow_code_4", 50)
    make_run(tmp_path, "offset", "fast_vcm_0.44_seed_3", 20, name="command.log")
    rows, total = cputable.table(cputable.runs(tmp_path))
    assert ("regulation", "typical", 2, 400, 300) in rows
    assert ("regulation", "slow", 1, 50, 50) in rows
    assert ("offset", "fast", 1, 20, 20) in rows
    assert total == 470


@pytest.mark.parametrize("order", [(10, 90), (90, 10)])
def test_longest_in_both_orders(tmp_path, order):
    make_run(tmp_path, "load", "typical_a", order[0])
    make_run(tmp_path, "load", "typical_b", order[1])
    rows, _ = cputable.table(cputable.runs(tmp_path))
    assert rows == [("load", "typical", 2, 100, 90)]


def test_empty_and_broken_folders_fail(tmp_path):
    with pytest.raises(MeasureError):
        cputable.runs(tmp_path)
    place = tmp_path / "spec" / "ring" / "slow"
    place.mkdir(parents=True)
    (place / "run.log.cmd").write_text("x\n")
    with pytest.raises(MeasureError):
        cputable.runs(tmp_path)
