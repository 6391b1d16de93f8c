"""Minimum energy point tests."""

import subprocess
import sys
from pathlib import Path

import pytest

from rovmep import mep
from rovmep.waves import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def write_points(folder, rows, header="code_v period_s power_w"):
    path = folder / mep.POINTS_FILE
    path.write_text(header + "\n" + "".join(f"{code} {period} {power}\n" for code, period, power in rows))
    return path


def rows_from_energy(energies_pj, period_s=200e-9):
    """Rows whose energy per cycle is the given list, lowest code first, with a fixed period."""
    return [(f"{0.44 + 0.02 * index:.2f}", period_s, energy * 1e-12 / period_s) for index, energy in enumerate(energies_pj)]


def run_module(folder):
    return subprocess.run([sys.executable, "-m", "rovmep.mep"], cwd=ROOT, env={"SIGNOFF_DIR": str(folder), "PATH": ""},
                          capture_output=True, text=True)


def test_recorded_run():
    # typical corner run of the load bench
    points = mep.read_points(CASES / "mep_typical.txt")
    code, period, power, energy = mep.minimum_energy(points)
    assert code == 500
    assert power == pytest.approx(11.3719e-6)
    assert period == pytest.approx(197.006e-9)
    assert energy == pytest.approx(2.2403e-12, rel=1e-4)


def test_energy_is_power_times_period(tmp_path):
    # power alone is least at 440 mV and the period at 580 mV; only their product is least at 520 mV
    periods = [400e-9, 300e-9, 230e-9, 180e-9, 150e-9, 125e-9, 105e-9, 90e-9]
    energies = [2.8, 2.5, 2.3, 2.2, 2.1, 2.2, 2.3, 2.45]
    rows = [(f"{0.44 + 0.02 * index:.2f}", period, energy * 1e-12 / period)
            for index, (period, energy) in enumerate(zip(periods, energies))]
    write_points(tmp_path, rows)
    result = run_module(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["mep_mv"]) == 520
    assert float(figures["period_ns"]) == pytest.approx(150)
    assert float(figures["power_uw"]) == pytest.approx(2.1e-12 / 150e-9 * 1e6)


@pytest.mark.parametrize("energies, expected", [
    ([1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7], 440),
    ([1.7, 1.6, 1.5, 1.4, 1.3, 1.2, 1.1, 1.0], 580),
    ([2.0, 1.9, 1.81, 1.8, 1.82, 1.9, 2.0, 2.1], 500),
    ([2.0, 1.9, 1.8, 1.81, 1.82, 1.9, 2.0, 2.1], 480),
])
def test_least_energy_in_both_orders(tmp_path, energies, expected):
    rows = rows_from_energy(energies)
    assert mep.minimum_energy(mep.read_points(write_points(tmp_path, rows)))[0] == expected
    # the deck writes from the top code down, so the file order must not matter
    assert mep.minimum_energy(mep.read_points(write_points(tmp_path, rows[::-1])))[0] == expected


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        mep.read_points(tmp_path / mep.POINTS_FILE)
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:-1], "no point at 580"),
    (lambda rows: rows + [rows[0]], "appears twice"),
    (lambda rows: rows[:3] + [("0.50", "nan", "1e-5")] + rows[4:], "three numbers"),
    (lambda rows: rows[:3] + [("0.50", "2E-07")] + rows[4:], "three numbers"),
    (lambda rows: rows[:3] + [("0.505", 2e-7, 1e-5)] + rows[4:], "not a code voltage"),
    (lambda rows: rows[:3] + [("0.50", -2e-7, 1e-5)] + rows[4:], "must be positive"),
])
def test_garbled_points_fail(tmp_path, change, message):
    rows = change(rows_from_energy([2.0, 1.9, 1.8, 1.81, 1.82, 1.9, 2.0, 2.1]))
    path = tmp_path / mep.POINTS_FILE
    path.write_text("code_v period_s power_w\n" + "".join(" ".join(str(word) for word in row) + "\n" for row in rows))
    with pytest.raises(MeasureError, match=message):
        mep.read_points(path)
    assert run_module(tmp_path).returncode != 0


def test_missing_header_fails(tmp_path):
    write_points(tmp_path, rows_from_energy([1.0] * 8), header="0.44 2E-07 1E-05")
    with pytest.raises(MeasureError, match="first line"):
        mep.read_points(tmp_path / mep.POINTS_FILE)
